.. ----------------------------------------------------------------------------
.. design_notes.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------------

======================
Readout channel notes
======================

1. Blocks
=========

Each failure below was met in a block bench of the first cut, at the typical corner unless a corner
is named.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Block
     - Failure and cause
     - Fix
   * - integrator_amplifier
     - The first folded cascode gave 66 to 86 dB over the output range, because the fold node was
       loaded by the input pair's output conductance.
     - Cascodes on the input pair, wider sinks and NMOS cascodes.
   * - integrator_amplifier
     - The cascode bias diodes put the fold nodes at 0.22 to 0.58 V and the top mirror at 0.14 V.
     - The cascode bias diodes were resized, which put the fold nodes at 0.43 V (slow_cold),
       0.48 V (typical) and 0.59 V (fast_hot) and the top mirror near 0.25 V.
   * - integrator_amplifier
     - At fast_hot the gain at a 0.75 V output was 76.4 dB (amplifier bench, commit 4c6ca09),
       against 90 dB in the plan. The fold-node bias was a small NMOS diode at 22 times the
       cascodes' current density, whose overdrive rises with temperature, so the fold node rose
       to 0.59 V and left the cascode M8 0.16 V.
     - First a replica of the cascodes at their current density on 10 uA through an rppd
       resistor. Swept over 80 to 195 um of resistor, the gain at 0.75 V at fast_hot peaked near
       87 dB with the fold node near 0.45 V, because the 180 um / 4 um sinks then had 0.31 V of
       Vdsat and a small output resistance. The sinks are now 540 um / 6 um and the cascodes
       360 um / 2 um, with the replica a third of one cascode on 160 um of rppd. The fold node
       sits at about twice the sinks' Vdsat (0.37, 0.41 and 0.51 V at slow_cold, typical and
       fast_hot), and the gain from 0.75 to 2.52 V is 92.5 dB or more (section 5).
   * - integrator_amplifier
     - The pair cascodes had their gates on VSS, so the pair's drains followed VSS and the
       summing-node device's gate-drain capacitance carried VSS into the summing node. Out of
       reset at 133 fF, with a 1 GH choke across the feedback and no filter, the output moved
       1.40 V per volt of VSS at 1 kHz and 0.92 at 10 MHz.
     - Not mended. Gates on VSS through 1 MOhm of rhigh and on the reference input through 2 pF
       followed VREF above about 80 kHz, and the same run gave 0.14 at 10 MHz and still 1.40 at
       1 kHz, with gain and phase margin unchanged and 50 e rms added in quadrature to the noise.
       The ripple bench's VSS figures did not improve, since the main VSS path lies elsewhere
       (see the ripple rows below), and the channel's start-up transient then stopped on
       "timestep too small" at ff, 0 C and at ss, 0 C with passives bcs, so the gates are on VSS
       again.
   * - bias_generator
     - The first rppd length gave 10.7 uA.
     - A 73 um body gives 10.0 uA.
   * - precharge_follower
     - With a 1 pF Miller cap the unity-gain bandwidth was 12.5 MHz, short of 15 MHz. A wider PMOS
       pair raised the input capacitance change to 14.8 fF instead.
     - Miller cap 0.5 pF with the 10 um pair.
   * - precharge_follower
     - Phase margin 56 deg with the bus at fast_hot, with a 3 kOhm zero resistor.
     - Zero resistor 6.5 kOhm, which gives 67.5 deg with the bus and 102 deg without.
   * - sample_bank
     - The cell had no supply pin, so its PMOS switches had no well tie.
     - AVDD was added as a port of sample_bank.
   * - level_shifter
     - A PMOS pull with its gate on DVDD cannot alone set the reset state, since it stays on at any
       DVDD and leaves the other latch node floating high.
     - A long, weak pull on one latch node and an NMOS on the other node, gated by the first.
   * - level_shifter
     - The plain long pull drew 245 nA with A high.
     - A series diode and a 40 um length bring it to 33 nA (85 nA at DVDD 1.08 V, AVDD 3.6 V).
   * - level_shifter
     - Two series diodes held the pulled node near 1.4 V at slow_cold, so the latch stayed in the
       wrong state after DVDD was lost, with 2 to 3.7 uA flowing.
     - One diode and a stronger NMOS on the second node.
   * - bandwidth_filter
     - Bypass T-gates of 4 um and 8 um gave 460 to 930 Ohm each, an 11 % error of tau at BW = 0.
     - Widened to 16 um and 32 um, they give 115 to 367 Ohm each from 0.8 to 2.5 V, the most at
       2.0 V at slow_cold, where both halves of a T-gate are weakest (``filter`` bench with six
       levels, at the three corners), so tau at BW = 0 is within 1.5 %.
   * - sequencer
     - An IRST rise that changed AB_SEL while a before or after window was still open opened the
       old set's acquisition switches and closed the new set's on the same clock edge, so both
       sets' caps met on the filter output while the shifters switched. The sequencer's bench
       (``logic/bench.sh``) gave 352 failures on that RTL, all of them in its open-window case and
       its random pins.
     - A set acquires only once the other set's acquisition switches are open, which gives one
       cycle of break. The same bench now gives 0 failures, and the records of the channel benches
       are unchanged.

2. Simulation
=============

The failures below were met in the channel benches.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Failure and cause
     - Fix
   * - whole channel
     - The operating point failed to converge (NaN on every node), since the sample caps of the
       idle set and the switch nodes between open switches have no DC path.
     - At first a 100 GOhm ``rshunt`` in the configuration's options. It drew about 8 pA from
       each node near VREF, over a thousand times the reset switch's drain junction at 85 C, and
       a 0 pC frame at 133 fF read 4.9 mV over a 10 us CDS interval. The channel benches now hold
       the sample caps and the bus lines at 0 V for the operating point alone (``.ic``), and the
       shunt is 1 POhm (section 4).
   * - whole channel
     - The co-simulation shim reported time reversals, since the analog solver rejected steps of
       up to 5 ns after the sequencer had already advanced.
     - The sequencer runs with a 1 ns precision and the co-simulated transient with a 1 ns step
       limit, so a rejected step stays inside one tick. Only ``chain_cosim``, run by ``make
       replay-check`` outside CI, still co-simulates. The channel benches replay a record of the
       sequencer's outputs and need no such limit.
   * - whole channel
     - With gear and reltol 1e-4 the transient stopped on "timestep too small" inside a level
       shifter's latch at its first switching.
     - ``itl4 = 50``, ``abstol = 1e-11`` and ``vntol = 1e-5``, keeping reltol at 1e-4.
   * - linearity, chain
     - At fast_hot each integration method stopped on "timestep too small" at some shifter
       switching. Gear stopped where a readout slot ended, trapezoidal where the first frame
       started, and the node named was a supply node each time.
     - Trapezoidal integration with gmin = 1e-11, and 0.5 Ohm of package and bond wire between the
       decoupled supply and each supply pin. Both failing decks ran past their failing events.
   * - pedestal
     - With the settings above, mismatch sample 5 still stopped on "timestep too small" at the
       sequencer's reset release (226 ns), with a supply node named.
     - Not mended yet. The row is a stretch row, so the run goes on without its figure.
   * - ripple
     - The ripple's 10 mV mean steps the supply when a ripple window opens or closes, and a frame
       whose before sample follows within about one tau_total caught the settling as a shift.
     - The frame in which the AVDD window closes is not judged. The first frame of each window
       still sees the window open 0.9 us before its before sample.
   * - ripple
     - The window-gated square kept its breakpoints over the whole run, and the run took 1,292 s
       of CPU at typical.
     - Each square is two pulse trains with a count, so it exists only inside its window, and the
       step limit is 40 ns. At typical the run takes 1,244 s and moves no figure by more than
       0.002 mV against a 10 ns limit. The ripple's edges cost about 30 time points a period at
       any step limit, and the channel about 4.6 ms a Newton iteration, so the bench stays far
       over its 8 CPU minutes.
   * - ripple
     - VSS ripple moves the CDS output by -7.0 to 5.9 mV at typical and -9.0 to 9.4 mV at
       slow_cold. In reset the integrator drives both caps of its set through the filter's
       bypass, and their bottom plates sit on VSS, so the output and the summing node carry the
       ripple (0.2 V per volt at 10 MHz). When the reset opens, the 30 pF line keeps the summing
       node's ripple of that instant, and the loop moves that charge onto Cf. The output then
       carries a pedestal of up to about 0.4 V at 133 fF, which is still settling at the before
       sample.
     - The sequencer holds the integrator reset after the bypass opens, so the line keeps the
       summing node's level with the sample caps already off the output. With a 100 ns hold
       (10 cycles) VSS gave at most 1.97 mV at typical, 1.77 mV at slow_cold and 2.18 mV at
       fast_hot, and with 300 ns 1.72, 1.25 and 2.09 mV (``ripple`` bench, one corner each). A
       longer wait before the before sample (10 us in place of 7.5 us) moved fast_hot only from
       2.09 to 2.08 mV, so what was left is no settling tail. See the next row.
   * - ripple
     - With the reset held, the rest of the VSS shift is the filter's residue. The output is
       held against VREF while the sample caps sit on VSS, and at BW = 0 the one-pole filter
       leaves 0.069 (typical) to 0.083 (fast_hot) of the 10 MHz VSS ripple across the tracked
       cap (``.ac`` of the acquisition path out of reset), which two samples on opposite ripple
       levels turn into up to 1.7 mV.
     - 2 pF from the integrator output to VSS cut that residue to 0.031 at fast_hot, but it
       loads the summing node while the reset is held. It gave 1.84 mV at fast_hot and -3.33 and
       -5.08 mV at typical and slow_cold at one phase, and was taken out. A second pole inside
       the filter instead, its fixed 25 kOhm split into two halves with 2 pF to VSS between
       them (C1 of bandwidth_filter), leaves 0.040 at fast_hot and adds 0.25 us to tau_total at
       133 fF and BW = 0 (1.55 to 1.80 us at slow_cold, ``bench/timing.sp``). With the 300 ns
       hold, VSS gave 0.80 mV at typical, -0.66 mV at slow_cold and 1.04 mV at fast_hot.
   * - memory (drawn core)
     - On the drawn core alone the memory row failed, although met, because its deck held the
       bias generators and level shifters, which have no layout.
     - The core's own deck, ``core_memory.sp``, feeds the followers 7.5 uA each, 0.75 of the
       design current as at slow_cold, and drives the switches from AVDD-level bench edges through
       100 Ohm. The channel's ``memory`` deck keeps the bias generators and shifters. Those
       blocks are now listed as cells of the core's configuration and the bench sources are gone
       (section 7.1).
   * - settle, testgain, noise
     - The extracted core is flat, so probes of the schematic's inner nets
       (``xbank.cap_a_aft``) found no vector and the runs were void.
     - The probes name the extracted nets (``xbank_cap_a_aft``).
   * - chain
     - Eight co-simulated frames with a 1 ns step limit took 693 s of CPU at typical, over the
       10 minutes allowed to one run.
     - Chain runs the two frames that give the CDS output on each set, replayed with a 10 ns step
       limit (96 s at typical, against 318 s co-simulated). The lag after full scale is read in
       the replayed ``linearity`` frames (280 s at typical).
   * - linearity
     - With the lag baseline on A acquired while B read out 1.25 V, the lag read 0.52 mV at
       typical. A read of one set moves the other set's acquisition by about -0.4 mV per volt
       read, which the nonlinearity figure carries.
     - The lag frame and its baseline are both acquired while an empty B frame is read, and the
       lag reads 0.0003 mV.
   * - startup
     - With the replayed sequencer and trapezoidal integration, the supply ramp stopped on
       "timestep too small" at a buffer input at slow_cold (and at two crossings), at a 10 ns and
       at a 1 ns step limit alike.
     - Gear integration in the start-up deck. The row then gave 0.147 to 0.151 us at the three
       corners, and the planted start-up fault still printed 1000 us at typical and slow_cold.
   * - startup
     - With the filter's C1 in, the gear-integrated ramp stopped on "timestep too small" at a
       buffer input near 0.92 us at every corner. Trapezoidal integration alone ran at the three
       corners but stopped at ff, 0 C.
     - Trapezoidal integration with a 2 ns step limit. It ran at the three corners and at the
       four crossings of ``make crossings`` (0.125 to 0.159 us, ``signoff sim`` one run each).
   * - ripple
     - The full-channel ripple run took 1,539 s of CPU at typical and 2,062 s at slow_cold in CI,
       over the 10 minutes allowed to one run.
     - A frame whose two samples sat at the same ripple level, whose interval was no odd multiple
       of half the period, was dropped from each supply. Loosening the charge tolerance (chgtol
       1e-13) saved 20 % but moved figures by up to 0.11 mV and a square from a B-source with no
       breakpoints stepped over its edges, so neither was kept. KLU saved 9 % on a short copy
       of the deck and is kept (below). The run was still over 10 minutes.
   * - ripple
     - After those levers the single run still took 696 s of analysis time at typical, and
       1,381 s at slow_cold in CI, which also set the CI's wall time.
     - Each supply is rippled in a run of its own (``measure/ripple_bench.py`` runs
       ``ripple.sp`` three times side by side), with its two reference frames, the opening frame
       and the four judged frames, and KLU factors the matrix. At typical the three runs took
       191, 154 and 236 s of analysis time and 4 minutes of wall time, with every figure within
       0.01 mV of the single run.
   * - testgain, chain, linearity, ripple
     - The timing bench (``bench/timing.sp``) gave tau_total at slow_cold of 1.55 us at 133 fF
       and 0.454 us at 2 pF, both at BW = 0, above the plan's estimates. The benches took the
       before sample 6 us (testgain, 133 fF), 2 us (chain, linearity, 2 pF) and 7.5 us
       (ripple) after IRST fell, less than the integrator reset's hold and five tau_total.
     - Every schedule now waits the hold and five tau_total of its code at slow_cold, with the
       filter's C1, from the table in the datasheet (9.4 us at 133 fF, 2.9 us at 2 pF).
   * - pedestal
     - Five of twenty mismatch samples still stopped on "timestep too small" at a shifter's
       switching, since the shifter's latch and driver nodes had no capacitance but the devices'.
     - 2 fF of estimated wire load on each of those six nodes in the level_shifter schematic.
   * - testgain
     - With a 5 us CDS interval the code 1 after sample was 21 mV short of its final value, and
       the gain error was -2.95 % at typical. At 133 fF the closed-loop output resistance puts
       tau_total near 1.25 us, so 4.9 us is under four time constants.
     - Each test frame waits about five time constants of its code at slow_cold, 6 us before the
       before sample and 10 us before the after sample at code 1.
   * - testgain
     - Once the drawn core was simulated extracted, the residue probes named the after caps as in
       the schematic, which the flat extracted netlist does not have, so every run was void.
     - The probes name the extracted nets, xbank_cap_a_aft and xbank_cap_b_aft.
   * - noise
     - A 1 TOhm DC path across the feedback could not hold the summing node against the junction
       leakage, and the amplifier sat on its rail.
     - A 1 GH choke across the feedback, which has no noise of its own.
   * - stability
     - The injected signal moved a shared VREF through its 500 Ohm and 100 nF, so every loop copy saw
       the others.
     - Each copy has its own reference.
   * - stability
     - A 1 GH choke across 133 fF resonated near 14 Hz and gave a false unity crossing.
     - A 1 PH choke puts the resonance far below the sweep.
   * - stability
     - With the 1 POhm shunt the operating point failed out of reset, since the second sample cap
       sits behind the open join switches.
     - 1 GOhm from that cap to VREF, which reaches the loop only through the open switches.
   * - noise
     - With the 1 POhm shunt the operating point failed, since in the tracking state the held
       caps and the bus lines have no DC path, and the core's ports give none without loading the
       tracked cap.
     - The deck puts the 100 GOhm shunt back for itself. An AC analysis integrates no leakage,
       and the shunt is noiseless.
   * - injection
     - The integrator started out of reset, so the summing node had no DC path at the operating
       point.
     - The bench starts in reset, as the sequencer does, with the A caps on the filter and the B
       caps on it until 0.2 us.

3. Replayed sequencer
=====================

The sequencer has no analog input, so its outputs follow from its pins and its clock alone. Every
channel bench therefore drives the channel's kit buffers from a record of those outputs, and its
transient needs neither the co-simulation nor its 1 ns step limit. Each bench's schedule drives
the sequencer's pins in Icarus through sequencer_record.sv, which writes the 21 outputs as PWL
sources, each edge 1 ns after its clock edge and 1 ns long as through the bridges, together with
the frame times that the deck reads. ``make replay-check`` runs the
chain frames both ways, replayed (``chain``, 10 ns step limit) and with the sequencer
co-simulated (``chain_cosim``, 1 ns), as the check that the record stands in for the sequencer.
The co-simulated frames follow the same periodic schedule as the replayed ones (9.4 us period,
before sample 3.9 us after IRST rises). At typical, in ``make replay-check`` at commit 0b6b78e,
the co-simulated reads were 0.4986922 V on A and 0.4986436 V on B, and the replayed reads 2.1 uV and
3.9 uV lower.

An earlier comparison ran the eight frames that chain then had, both at a 1 ns step limit. At
typical the reads agreed as below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Read
     - Co-simulated
     - Replayed
     - Replayed less co-simulated
   * - Set A, 1 pC
     - 0.4988693 V
     - 0.4988663 V
     - -3.0 uV
   * - Set B, 1 pC
     - 0.4987294 V
     - 0.4987258 V
     - -3.6 uV
   * - Set A, 3 pC
     - 1.495595 V
     - 1.495580 V
     - -15 uV
   * - Set A, empty frame after 3 pC
     - 176.07 uV
     - 176.19 uV
     - 0.12 uV
   * - Set A, second empty frame
     - 176.75 uV
     - 176.98 uV
     - 0.24 uV

From the second frame on, the co-simulated slots ended about 1 ns later than the replayed ones.
The VREF charge over the full-scale slot read -0.02 fC co-simulated and -0.70 fC replayed, and
0.10 fC replayed with a 10 ns step limit. It is no fit measure of the replay, since the VREF pin
current alternates in sign from one time point to the next, by 80 to 500 nA, as trapezoidal
integration rings, and its integral follows the time points.

The replayed benches run with a 10 ns step limit. Start-up reads its settling time from the
time points, and at 10 ns it gave 0.158 us against 0.1595 us at 1 ns at typical, for 21 s of
CPU instead of 101 s, so it runs at 10 ns too. Limits of 20 and 50 ns cut the linearity bench's CPU by 8 and
18 % only and moved its reads by up to 40 uV. Even at 50 ns, about 7,900 of its 9,300 time
points lie beyond the 1,400 that the limit alone would give, at the switching events where the
limit does not bind.

4. Leakage and switch charge
============================

The ``leakage`` bench gives the drain junction leakage of the reset switch at VREF, and the
current that the simulator's shunt draws from a node at VREF. At 85 C the junction leaks 6.08 fA
at typical, 6.16 fA at slow_cold and 6.08 fA at fast_hot. The shunt of 1 POhm draws 0.8 fA, so
the summing node and the line behind it lose 1.6 fA to it, a quarter of the junction's own
leakage. The ``injection`` bench integrates a 0 pC frame over its 10 us CDS interval, with the
results in the following table (typical corner).

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Set-up
     - Offset at 133 fF
     - Offset at 2 pF
   * - 100 GOhm shunt
     - 4.92 mV
     - 0.356 mV
   * - 1 POhm shunt
     - 0.100 mV
     - -0.003 mV
   * - 1 POhm shunt, reset dummy
     - 0.025 mV
     - -0.001 mV

The remaining offset follows the pedestal, as the tail of the reset transient would.

At reset release the charge of the reset switch is integrated as the reset pedestal. At 2 pF the
output must stay within 0.75 to 2.52 V, and the top of the range is VREF at 0.85 V plus 1.667 V
for 3 pC on a bank at 0.9 of nominal (cap bcs). That leaves 3.3 mV for the pedestal. Without
compensation the pedestal at 2 pF was 4.06 mV at fast_hot, the corner with cap bcs, so the output
reached 2.521 V. A half-size dummy on the summing node, gated by RSTB, now takes the charge back.
The pedestals are given in the following table. The figures without the dummy at slow_cold and
fast_hot come from a copy of the bench's deck that holds the two integrators alone.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 133 fF, no dummy
     - 133 fF, dummy
     - 2 pF, no dummy
     - 2 pF, dummy
   * - typical
     - 49.3 mV
     - 10.1 mV
     - 2.87 mV
     - 0.25 mV
   * - slow_cold
     - 33.3 mV
     - 4.47 mV
     - 2.05 mV
     - 0.10 mV
   * - fast_hot
     - 71.8 mV
     - 19.6 mV
     - 4.06 mV
     - 0.56 mV

The acquisition switches are T-gates. Near VREF only the NMOS conducts and near 2.5 V only the
PMOS, so the step left on the 10 pF cap changes with the level. Its straight part is a gain error
of about 0.13 %, which the two-point calibration removes. Its bow, taken from the line through
0.8 and 2.5 V in % of the 1.5 V full scale, enters the nonlinearity, whose budget gives 0.04 % to
the switches and the bus. The bow fits at each corner, so the switches carry no compensation.

.. list-table::
   :header-rows: 1
   :widths: 20 40 20

   * - Corner
     - Step from 0.8 to 2.5 V
     - Bow
   * - typical
     - -0.03 to 2.12 mV
     - 0.025 %
   * - slow_cold
     - 0.12 to 2.14 mV
     - 0.032 %
   * - fast_hot
     - -0.25 to 2.28 mV
     - 0.029 %

5. Plan figures as rows
=======================

The plan's block figures that no row of the specification judges are rows of the project's own
in the channel configuration, under "Plan figures", and hold at every corner. The worst figure
of each row at each corner is given in the following table, from ``signoff sim`` of each bench on
commit 430bf4b. The slew row reads the rising and the falling step, and the rising one
is the smaller.

.. list-table::
   :header-rows: 1
   :widths: 26 24 12 12 12 14

   * - Row
     - Figure
     - Limit
     - slow_cold
     - typical
     - fast_hot
   * - integrator_gain
     - ``amplifier.amplifier_gain_db``
     - at least 90 dB
     - 92.50
     - 94.35
     - 94.27
   * - follower_slew
     - ``settle.slew_v_per_us``
     - at least 15 V/us
     - 16.44
     - 20.87
     - 28.68
   * - follower_input_change
     - ``stability.follower_input_change_ff``
     - at most 15 fF
     - 8.12
     - 8.61
     - 9.38
   * - image_lag
     - ``linearity.lag_mv``
     - within 0.1 mV
     - -0.0004
     - -0.0006
     - 0.0004
   * - vtest_current_unpowered
     - ``startup.vtest_current_na``
     - at most 1 nA
     - 0.022
     - 0.019
     - 0.018
   * - bus_current_unpowered
     - ``startup.bus_current_na``
     - at most 1 nA
     - 0.0018
     - 0.0062
     - 0.27

The gain is lowest at 2.52 V at slow_cold and typical, and at 0.75 V at fast_hot. With the new
fold-node bias the same benches at commit 430bf4b also gave an integrator phase margin of
83.5, 78.1 and 73.7 deg (slow_cold, typical, fast_hot), noise of 600.0 e at typical, power of
3.112 mW at typical, a CDS output of 0.4986 and 0.4987 V at typical, a test-mode gain error of
-0.63 % at worst at typical, a nonlinearity of 0.0124, 0.0249 and 0.0309 % FS (slow_cold,
typical, fast_hot) and a model agreement of 0.110 % at typical.

Each row was run once on a copy of the design or bench that was broken on purpose or given a
made input, and each failed. The cases are given in the following table, with the run that made
each figure.

.. list-table::
   :header-rows: 1
   :widths: 22 46 16 16

   * - Row
     - Broken copy
     - Run
     - Figure
   * - integrator_gain
     - The fold-node bias of commit 4c6ca09 (a small NMOS diode for VBNC)
     - amplifier, fast_hot
     - 76.42 dB at 0.75 V
   * - follower_slew
     - The follower bias sinks of the bias generator (M7, M8) at half width, 2 um
     - settle, slow_cold
     - 8.14 V/us rising
   * - follower_input_change
     - 20 fF added on the follower pair's input at 2.52 V in the bench, so 10 fF on each follower
     - stability, typical
     - 18.61 fF
   * - image_lag
     - A made trap release in the bench: 3 fC of pixel charge (0.1 % of full scale) in frame 4,
       the zero frame after the full-scale frame on A
     - linearity, typical
     - 1.496 mV
   * - vtest_current_unpowered
     - 1 GOhm from VTEST to VREF in the bench, as a leaking plate switch pair
     - startup, typical
     - 2.018 nA
   * - bus_current_unpowered
     - 1 GOhm from BUSP to AVDD in the bench, as a leaking bus switch
     - startup, typical
     - 2.948 nA
   * - bias_startup
     - A made creep in the bench: 9 uA injected into the bias output's ammeter node, falling to
       zero from 1.1 to 11.1 us, so the measured current creeps from 1 to 10 uA over 10 us
     - startup, typical
     - 7.40 us, 30.1 % off at the limit

The filter's reset bypass left open (M7 gate on VSS, M8 gate on AVDD) did not fail the lag row:
it gave 0.053 mV (linearity, typical), because the before cap tracks for five tau_total after IRST
falls and the after cap tracks again before its sample, so both settle through the filter alone.
The lag row therefore guards against charge that reaches the next frame, which the made trap
release above stands for.

The start-up bench took the final bias current at 5.9 us, so its settling figure could not pass
about 4.8 us, and a creep like the one above printed 4.7 us there (design review, R23). The
final current of each bias
copy is now its mean over the last 0.5 us of the 9 us run, 7.4 us after the AVDD ramp ends, and the
settling time is the last time outside 2 % of it up to 8.5 us. The bench also prints the error
5 us after the ramp (``limit_error_pct``), below 0.0001 % at the three corners. The planted fault of the
start-up kick's gate still applies and gave 1000 us (startup, typical, on a copy of the project at commit
430bf4b). The run's cost is unchanged, 42 to 53 s of CPU.

The failures below were met while making these rows, at typical.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Bench
     - Failure and cause
     - Fix
   * - startup
     - A final current from the deck's operating point (AVDD_UP up, AVDD down) was 9.856 uA for
       the zero-current copy, 1.7 % below the same copy's steady transient current of
       10.022 uA, with its node voltages equal to five digits in both. A bias generator alone in
       a deck gave 10.022 uA from both. The cause was not found.
     - The final current is taken from the end of the transient instead.
   * - startup
     - The DVDD-absent currents were the peaks of the pin currents, and changed from 1.6 to
       5.5 nA on the bus between runs that differed only in an unrelated source. Trapezoidal
       integration rings by a few nA from step to step in the current of the 5 pF bus loads, while
       the mean over the window is a few pA.
     - The currents are the means over 2 to 5.9 us. A closed plate switch pair or a follower
       on the bus would draw a steady current, which the mean keeps.

6. Couplings between the sample sets
====================================

6.1 Sample-cap array
--------------------

The sixteen 2.5 pF units are placed as in the following table (row 0 on top), with the channels
between columns 0 and 1 and between columns 2 and 3. Each net has one unit in each quadrant,
point-symmetric about the centre. Set A fills the outer columns and set B the inner ones, so every
3.6 um gap lies between units of one set. A ring of 12 um cap_cmim strips with grounded top plates
surrounds the array at the units' own spacing, so every unit meets MIM on three sides and a
channel on the fourth.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Row
     - Column 0
     - Column 1
     - Column 2
     - Column 3
   * - 0
     - A-before
     - B-before
     - B-before
     - A-before
   * - 1
     - A-after
     - B-after
     - B-after
     - A-after
   * - 2
     - A-after
     - B-after
     - B-after
     - A-after
   * - 3
     - A-before
     - B-before
     - B-before
     - A-before

In each channel the tracks of a set lie on the side of that set's column, so no top-plate tab
passes under a track of the other set. Every channel track runs through the whole distribution
and every half's spine up to its last line, so each net crosses every distribution line, and all
four tracks have one length. Each follower's half joins the before caps of both sets (or both
after caps), which couples A-before to B-before and A-after to B-after in the half. The
distribution lines are therefore ordered A-before, B-after, B-before, A-after, and the shields
between A-before and B-after and between B-before and A-after are left open over 60 um midway
between the channels and 30 um at each end. These gaps add the same coupling to the other two
pairs.

The ``coupling`` bench of the core's configuration (``bench/set_coupling.sp``) holds one set with
the followers in reset, and drives one cap of the other set from 0.8 to 2.47 V through its
acquisition switch, as at an IRST rise after a full-scale frame. Five copies of the extracted core
run together, one for each stepped cap and one unstepped, whose change is the droop that the
others subtract. The figure is the held set's CDS change of largest size in ppm of the swing, and
the project's row allows at most 50 ppm at every corner. The cross couplings of the extracted
core and the bench's figures are given in the following table. The first column is the array of
commit 4c6ca09, the second the set columns with the tracks on their sides and no shield gaps, and
the third the layout of commit 75e3e83. The first array fails the row at every corner, which shows
that the row can fail.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Commit 4c6ca09
     - Set columns
     - This branch
   * - A-before to B-before (fF)
     - 3.39
     - 3.13
     - 3.13
   * - A-before to B-after (fF)
     - 8.05
     - 0.78
     - 3.85
   * - A-after to B-before (fF)
     - 8.05
     - 0.80
     - 3.87
   * - A-after to B-after (fF)
     - 3.77
     - 3.15
     - 3.15
   * - B held, A-after stepped, typical (ppm)
     - -346.4
     - 301.6
     - 1.9
   * - B held, A-before stepped, typical (ppm)
     - 383.8
     - -300.6
     - -0.6
   * - Worst, typical (ppm)
     - 383.8
     - 303.0
     - 3.53
   * - Worst, slow_cold (ppm)
     - 349.4
     - not run
     - 3.49
   * - Worst, fast_hot (ppm)
     - 435.4
     - not run
     - 11.31

The gaps were first 60 um long midway alone, which left 153 ppm at typical. With the ends added
the direct couplings of the two kinds differ by 0.72 fF, and the bench's figure is near zero. The
difference is taken up by indirect paths, such as A-after through the after follower's nodes to
B-after, that are of the same kind as the half's own. The gap lengths were therefore set on the
bench's figure rather than on the extracted capacitances. DRC, LVS and the memory row on the new
array pass (``signoff run signoff/core.toml`` at commit 75e3e83), and the memory row's
worst is -0.107 mV at fast_hot.

6.2 A read and the other set's acquisition
------------------------------------------

A held sample cap couples to its own bus line through the wiring of its bus switch, 5.3 fF for a
B cap and 8.0 fF for an A cap (extracted). The cap keeps its charge from its sample to its read,
so its read moves by 5.3 fF / 10.15 pF of the line's swing in between. The slot that reads A
leaves BUSP at A's after level, and the B after cap takes its sample at SAFT fall while BUSP is
still there. B's own read then moves BUSP to B's level, and the B read moved by -0.51 mV for each
volt that A had read. Each slot now ends with a park (datasheet, section 2.3): the followers,
back on VPRE, drive both lines to VPRE for 10 cycles, so every sample is taken with both lines at
VPRE, and the coupling leaves a fixed gain that the calibration removes.

The ``read_coupling`` bench of the channel (``bench/read_coupling.sp``) runs two channels from one
replayed record (``bench/coupling_schedule.sv``) at 133 fF and BW 0, with the datasheet's 9.4 us
before-sample wait. Set A of one channel takes 0.22 pC in frame 0 and that of the other none. Both
then acquire a zero-charge frame on B while A is read, and frame 2 reads B. A bench drive sets
both buses to 0.8 V before the B read, in place of another channel's slot. The figure is the
difference of the two B reads, and the project's row allows 0.12 mV either way at every corner.
The runs that found the path are given in the following table, at typical, each from this
branch's bench or from a copy of its run folder with the one change named.

.. list-table::
   :header-rows: 1
   :widths: 64 18 18

   * - Run
     - A read (V)
     - Shift (mV)
   * - Periodic frames (2.9 us before wait, meant for 2 pF), array of commit 4c6ca09, 0.19 pC
     - 1.329
     - -0.211
   * - As above, B-after's couplings to the after follower, BUSP and the follower's output cut
     - 1.330
     - +0.554
   * - Datasheet wait in frame 1, this array, 0.2 pC
     - 1.398
     - -0.706
   * - As above, the 5.33 fF from BUSP to B-after cut
     - 1.399
     - -0.002
   * - As above, no cut, the slot 2.4 us after IRST rise (1.07 us after the reset release)
     - 1.397
     - -0.705
   * - Datasheet wait, sequencer with the park, 0.2 pC
     - 1.395
     - -0.002

The first row used the periodic frames of the chain bench at code 1, whose 2.9 us wait leaves
the reset transient unsettled at 133 fF, and its figure moved with every change. At the
datasheet's wait the shift is -0.50 mV per volt read, close to the 0.52 mV per volt of the 5.3 fF
alone, and it vanishes when that one capacitance is cut. A slot moved clear of the integrator's reset release
leaves it as it was, so the release plays no part. The figures of the final bench (0.22 pC) with
the sequencer of commit 4c6ca09, which has no park, and with the park are given in the following
table. The first is the broken case, which fails the row.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Run
     - Corner
     - A read (V)
     - Shift (mV)
   * - Sequencer of commit 4c6ca09
     - typical
     - 1.535
     - -0.777
   * - With the park
     - typical
     - 1.535
     - -0.0035
   * - With the park
     - slow_cold
     - 1.362
     - -0.0045
   * - With the park
     - fast_hot
     - 1.739
     - +0.0064

The park lengthens the slot from 27 to 38 cycles, and the slots of successive channels on one bus
must now start 370 ns apart. After the change the sequencer's bench agrees with its model in
logic/ on every case, and the flow routes the sequencer with 6.669 ns of setup slack, 0.106 ns of
hold slack and no violation (``signoff sim signoff/channel.toml logic flow`` at commit
db7084f).

6.3 Cost
--------

The user time of each run of the two benches is given in the following table. The ``coupling``
figures are of ngspice alone on the run folders of ``signoff run signoff/core.toml``, and the
``read_coupling`` figures are of ``signoff sim`` at one corner, each run sharing the machine with
one other simulation.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - typical (s)
     - slow_cold (s)
     - fast_hot (s)
   * - coupling (core)
     - 11.5
     - 12.1
     - 13.6
   * - read_coupling (channel)
     - 157.8
     - 147.5
     - 148.6

7. Benches without stand-ins, ripple phases and the model's rows
================================================================

7.1 Pedestal and drawn-core memory benches
------------------------------------------

The pedestal bench now drives the sample caps from the charge integrator at the 2 pF setting and
the filter at BW 0, both from their schematics, with the 30 pF line and 1 kOhm at the input and
the bias generator feeding the integrator. The integrator reset and the filter bypass pass the
channel's buffers and shifters like every other control. The filter bypass opens at 300 ns and
the integrator reset 300 ns later, and both sets take their before sample at 1.6 us and track
their after sample from 1.7 to 2.2 us, so the settling tail of the release is common to both.
The frame grew from 2.1 to 2.9 us. All 20 mismatch samples converged at typical (``signoff sim
signoff/channel.toml pedestal --corner typical -j 1``, commit 22d7c5d), and the
row's figure is given in the table of section 7.4.

The drawn core's memory bench (``core_memory.sp``) now uses the channel's own pair drive: each
core of a pair has its own bias generator, and each control passes a kit buffer and a level
shifter, so the two halves of every T-gate switch with the shifter's skew. The bias generator
and level shifter are listed as cells of ``signoff/core.toml`` with no layout, so signoff notes
them in the layout checks and simulates their schematics beside the extracted core. The deck is
now the channel's memory deck on the core configuration.

7.2 Ripple phases
-----------------

The ripple bench's four judged frames take their before sample at a phase of the 10 MHz square,
and their after sample half a period later, on the opposite level. For a transfer that is
linear in the 20 mV square (only capacitive coupling is modelled), a square delayed by half a
period is the same square inverted, so a frame's shift changes sign and keeps its size, and
phases from 0 to 50 ns cover the whole period. The sequencer's pins move on the 10 ns clock grid
only (``sequencer_record.sv`` refuses any other instant), so the frames can take 0, 10, 20, 30
or 40 ns. The bench took 0 to 30 ns and never 40 ns. It now takes 10 to 40 ns, with 0 ns standing
for 50 ns, and the order of the frames is chosen below.

Between the grid phases the square was delayed against the frames (``ripple_delay``, VSS alone,
``python3 -m measure.ripple_bench --supplies VSS`` on the fast_hot header, commit
3250240 with the old phases). Each run moves the four frames together, and the readout slot of
a frame sits in the next frame, so the shift of the frames at 0, 10 and 20 ns belongs to a read
10 ns later in phase. Their shifts are given in the following table, in mV.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Square delay
     - Frame at 0 ns
     - Frame at 10 ns
     - Frame at 20 ns
     - Frame at 30 ns
   * - 0
     - 0.020 (0 ns)
     - 0.341 (10 ns)
     - 1.044 (20 ns)
     - 0.237 (30 ns)
   * - 2 ns earlier
     - 0.120 (2 ns)
     - 0.446 (12 ns)
     - 1.142 (22 ns)
     - 0.380 (32 ns)
   * - 3 ns earlier
     - 0.172 (3 ns)
     - 0.498 (13 ns)
     - 1.110 (23 ns)
     - 0.418 (33 ns)
   * - 4 ns earlier
     - 0.250 (4 ns)
     - 0.573 (14 ns)
     - 0.444 (24 ns)
     - 0.428 (34 ns)
   * - 4.5 ns earlier
     - 0.223 (4.5 ns)
     - 0.548 (14.5 ns)
     - 0.659 (24.5 ns)
     - 0.433 (34.5 ns)
   * - 5 ns later
     - -0.214 (95 ns)
     - 0.075 (5 ns)
     - 0.800 (15 ns)
     - 0.100 (25 ns)

Each of these runs took 389 to 412 s of user time. The shift rises from about zero at 0 ns to
1.14 mV at 22 ns and falls within the next 2 ns, where the square's edge reaches the before
switch as it opens. The grid's 20 ns lay 0.10 mV under that peak. The read slot's phase moves the
figure as much as the sample's: at typical the frame sampled at 20 ns gave 0.80 mV read at 30 ns
and 0.59 mV read at 40 ns (section 7.5). The fine scan was run at fast_hot on VSS alone, and the
-1.37 mV of the design review, R25, found by delaying the square, was not met in it.

The judged frames now take 20, 30, 40 and 10 ns in that order, so the frame at 20 ns is read at
30 ns as before, and 40 ns is run. The ripple window opens 2 us before the first judged frame's
IRST rise instead of 1 us before the opening frame's before sample, which takes about 4 us of
rippled time out of each run. The runner now puts the header after the deck's own .param lines,
so that ``--at`` takes effect (a test runs ngspice on a deck whose include and header both set a
parameter), and prints the model's coupling beside the bench's worst shift.

The row's worst figure is 1.046 mV on VSS at fast_hot (section 7.4), 0.95 mV inside its limit,
and the scan found at most 0.10 mV more between grid phases. That the four frames bound every
pairing of sample and read phase is not shown, since the read phase was not scanned apart from
the sample's. The longest single run took 355 s of analysis time (VSS, at slow_cold and at
fast_hot), under the 10 minutes allowed to one run.

7.3 The model's rows
--------------------

The model now carries the step that each opening acquisition switch leaves on its cap, taken
from a block deck like the injection bench's (the A before cap tracking a source through the
filter at BW 0 and opened through the channel's buffer and shifter, one instance swept over
seven levels). At typical the step runs from -0.06 mV at 0.75 V to 2.16 mV at 2.52 V, against
-0.03 to 2.12 mV of the injection bench from 0.8 to 2.5 V. Its straight part raises the model's
CDS output by about 0.037 %, half the change seen when the step was taken three times over
(section 7.4). The model's nonlinearity is 0.0101 % FS at typical, against 0.0089 % FS in the
model's first figures (model of commit 9e3ab7c on the circuits of commit b791d18) and 0.0239 %
FS of the linearity bench. The rest of that difference is not accounted for.

Three rows of the project's own compare the model with a transistor figure that the same command
makes. The model bench runs the noise bench's own deck at the corner beside its transistor
frame, and the ripple bench runs the model's path deck beside its three rippled runs. Their
limits are given in the following table with the reason for each.

.. list-table::
   :header-rows: 1
   :widths: 22 16 62

   * - Row
     - Limit
     - Reason
   * - ``model_departure``
     - -0.2 to 0.2 %
     - The model's departure from Q / Cf at 1 pC and 2 pF, less the transistor frame's, in % of
       Q / Cf. Q / Cf alone departs by 0.23 to 0.26 % and fails it.
   * - ``model_noise``
     - -5 to 5 %
     - The model's input noise at 133 fF, BW 3 and 20 us against the noise deck's. The noise row
       has 12 % of margin at typical, so a model within 5 % stays on the right side of it.
   * - ``model_supply_coupling``
     - 0.5 to 2
     - The model's coupling of a sampled square against the ripple bench's worst shift on the same
       supply, AVDD and VSS, as a ratio. A first-order coupling model is held to a factor of two.

The model's departure is about -0.11 % at every corner and the frame's -0.23 to -0.26 %, so the
model accounts for less than half of it, and the row is as tight as that unexplained part
allows. By the model's sharing equation a threefold follower input capacitance would move the
row's figure by about -0.3 %, to about -0.15 %, and still pass. That case was not run.

7.4 Figures and failing cases
-----------------------------

The figures of the changed and new rows are given in the following table, each from ``signoff
sim`` of its bench (pedestal at commit 22d7c5d, the drawn core's memory at commit
22d7c5d, the model at commit 4cd5670, ripple at commit 25561b7). The pedestal row is judged
at typical over its 20 mismatch samples, and it was run at the other two corners with the same
samples (``--corner slow_cold,fast_hot -j 2``), where every sample converged too.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Row
     - typical
     - slow_cold
     - fast_hot
     - Limit
   * - ``ab_pedestal`` (mV)
     - -0.154 to 0.193
     - -0.246 to 0.236
     - -0.135 to 0.209
     - -3 to 3
   * - ``memory_error``, drawn core (mV)
     - -0.001 to 0.006
     - -0.003 to 0.001
     - -0.001 to 0.025
     - -1 to 1
   * - ``supply_ripple`` (mV)
     - -0.631 to 0.799
     - -0.664 to 0.495
     - -0.690 to 1.046
     - -2 to 2
   * - ``model_departure`` (%)
     - 0.147
     - 0.127
     - 0.153
     - -0.2 to 0.2
   * - ``model_noise`` (%)
     - -0.10
     - -0.42
     - 1.55
     - -5 to 5
   * - ``model_supply_coupling``
     - 1.29 to 1.36
     - 1.24 to 1.31
     - 1.26 to 1.40
     - 0.5 to 2

Each row was shown once to fail on a copy of the project with one deliberate change, applied
from the patches in ``tests/cases/broken_rows/``. The runs were ``signoff sim`` at typical in that
copy, except the ripple case, which ran ``measure.ripple_bench --supplies VSS`` on the typical
header. They are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 24 40 36

   * - Row
     - What was broken
     - Figure printed
   * - ``model_departure``
     - the model's injection step taken three times over
     - 0.222 %, missed (0.147 % before)
   * - ``model_noise``
     - the model's data line noise density taken three times over
     - 73.7 %, missed (model 1073.6 e)
   * - ``model_supply_coupling``
     - the model's supply coupling taken three times over
     - 3.87 on VSS, outside 0.5 to 2 (model 3.09 mV against 0.80 mV)
   * - ``memory_error``, drawn core
     - the bias generator of the core under test left without a supply
     - 2.06 mV, missed (1.60 to 2.06 mV on three of the four reads)

No failing case was run for ``ab_pedestal``. The cases tried on paper (a B cap that stops
tracking early, a B switch that opens late) move the A-to-B difference by the integrator's
release pedestal or its settling tail, about 2 mV or less at 2 pF, which the row's 3 mV would
not catch, and a case sure to fail was not found in the time given. The row is a stretch row of
the specification and gates nothing.

CPU of the changed benches is given in the following table, as user time from ``/usr/bin/time``
on the ``signoff sim`` command. The runs shared the machine with other simulations, so they are
not comparable with the figures of section 8, which were taken alone.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Bench
     - typical
     - slow_cold
     - fast_hot
   * - pedestal, 20 samples
     - 520 s
     - 1141 s for both corners
     -
   * - memory, drawn core
     - 72 s
     - 60 s (ngspice)
     - 66 s (ngspice)
   * - ripple, three runs and the model's path deck
     - 805 s
     - 849 s
     - 847 s
   * - model
     - 79 s
     - 145 s for both corners
     -

7.5 Failures met
----------------

The failures below were met while mending these benches and adding the rows.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - model, noise deck
     - The noise bench's deck, run inside the model bench, stopped on "Transient op failed". The
       header came after the deck's own ``.option rshunt=1e11`` and set the shunt back to 1e15,
       so the held caps had no DC path.
     - The deck's own options are written again after the header, in the model bench and in the
       ripple runner.
   * - ripple schedule
     - Judged phases of 14, 22 and 23 ns were refused by ``sequencer_record.sv``, since the
       sequencer's pins move only on the 10 ns clock grid.
     - Phases between grid points are reached by delaying the square (``ripple_delay``).
   * - ripple
     - With the frames at 10, 20, 30 and 40 ns in that order, the VSS shift at typical fell from
       0.80 to 0.59 mV for the same 20 ns sample, since that frame was read at 40 ns instead of
       30 ns (``signoff sim signoff/channel.toml ripple --corner typical``, commit 3250240 with the frames reordered).
     - The frames run at 20, 30, 40 and 10 ns, so the frame at 20 ns is read at 30 ns. The
       typical run then gave 0.80 mV again.
   * - ripple
     - The square offset by 2 ns from the 10 ns grid (frames at 12 to 42 ns) took 794 s of user
       time for the three runs at typical, against 757 s on the grid.
     - The square stays on the grid.
   * - drawn core's benches
     - In the same CI the drawn core's memory row failed with "bias_generator, level_shifter has
       no layout yet", since the core's configuration had listed those two as cells without a
       layout, and the coupling bench still included the bench drive that the memory bench had
       given up.
     - The two blocks are bench parts of the core's benches, written by make from their
       schematics (``build/netlist/core_bench_parts.spice``) and included by both decks. The
       coupling bench now feeds its cores from the bias generator and through shifters too.
       ``signoff run signoff/core.toml`` then passed.
   * - startup, planted fault
     - In the first CI of the merged design (all three parts of the review repairs), the start-up
       run of the planted fault (kick device gated off) stopped at fast_hot on "timestep too
       small" at the integrator reset's buffer input during the AVDD ramp, so the fault was not
       caught. A 1 ns step limit cured that run but stopped the healthy run at slow_cold the same
       way.
     - A truncation error tolerance of 1 (``trtol=1``) with the 2 ns limit. The healthy runs
       settle in 0.157 to 0.160 us at the three corners as before, and the faulted runs print
       1000 us at all three (``signoff sim ... startup`` on copies of the project).

8. CPU of CI
============

The sign-off's time in the first landing's clean-clone CI, in the clean-clone CI of commit 054a846
and in that of commit 99f0f00 (8 cores) is given in the following table, summed over each bench's
corners and samples from the "Total analysis time" of every run.log. That figure was found to be
elapsed time, not CPU time: a chain run at typical that shared one core with a busy loop printed
77.7 s against 44.8 s of user time, and alone about 41 s against 44 s. While CI runs more
simulations than it has cores, each run's analysis time therefore exceeds its CPU time. Since
commit 99f0f00 CI also prints the CPU time of all that ``make check`` ran, from the rusage of its
children.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 40

   * - Bench
     - First landing
     - Commit 054a846
     - Commit 99f0f00
     - Lever
   * - pedestal
     - about 60 min
     - 8.5 min
     - 8.2 min
     - Readout core alone with its controls through shifters, leaner shifter, KLU
   * - ripple
     - about 53 min
     - 53.9 min
     - 57.7 min
     - One run per rippled supply, three side by side, KLU. The frames now wait 9.4 us for the
       before sample, and the three runs and the other benches share the cores.
   * - linearity
     - about 25 min
     - 17.7 min
     - 12.8 min
     - Replayed sequencer, 10 ns step limit, KLU (frames now 9.4 us)
   * - testgain
     - about 25 min
     - 10.3 min
     - 9.7 min
     - Replayed sequencer, 10 ns step limit, KLU (waits now five tau_total)
   * - chain
     - about 25 min
     - 3.6 min
     - 2.7 min
     - Replayed sequencer, two frames
   * - memory, settle, startup, stability, noise, power
     - the rest, about 8 min
     - 18.2 min
     - 6.2 min
     - KLU in memory and settle (memory at slow_cold 190 to 55 s alone)
   * - model
     - none
     - none
     - 1.9 min
     - Block decks and one short transistor frame
   * - planted faults
     - none
     - none
     - 2.0 min
     - Short rows only (start-up, chain at typical, logic bench, core DRC and LVS)
   * - memory on the drawn core
     - none
     - 2.4 min
     - 1.0 min
     - Bench bias and controls
   * - all ngspice runs
     - 196 min
     - 114.5 min
     - 102.4 min
     -
   * - CPU of ``make check``
     - not printed
     - 116.3 min
     - 70.7 min
     - rusage of the CI script's children, user and system

In the CI of commit 99f0f00 the longest single run took 454 s of analysis time (ripple, VSS, at
slow_cold), and the whole of CI 612 s of wall time. Alone on the machine, the three ripple runs
at typical took 200, 163 and 263 s.

The review repairs of the document "Readout channel design review", section 5, raised the CPU of
``make check`` to 103.1 minutes in the first clean-clone CI of the merged design and to 110.2
minutes in the clean-clone CI of commit 23770a7, which ran while ``make datasheet-plots`` shared
the machine. That is 10 minutes over the plan's line for the signed-off channel and its repairs.
The analysis times of that run, summed over each bench's corners and samples, are given in the
following table. They are inflated by the shared machine (1,108 s of wall time).

.. list-table::
   :header-rows: 1
   :widths: 30 16 54

   * - Bench
     - Commit 23770a7
     - Change
   * - ripple
     - 87.8 min
     - Four phases 10 ns apart, the window opened later, and the model's path deck
   * - linearity
     - 20.8 min
     - None beyond the design
   * - pedestal
     - 15.3 min
     - Integrator and filter from their schematics in place of a source
   * - testgain
     - 15.0 min
     - None beyond the design
   * - memory, channel and drawn core
     - 7.8 min
     - The drawn core's bench with the bias generator and shifters
   * - read_coupling
     - 7.1 min
     - New, two channels over 34 us
   * - chain, model, startup, settle, power, stability, noise, amplifier, coupling
     - 13.2 min
     - The model runs the noise deck, the amplifier and coupling benches are new
   * - planted faults
     - 2.6 min
     -
   * - all ngspice runs
     - 165.8 min
     -
   * - CPU of ``make check``
     - 110.2 min
     - rusage of the CI script's children, user and system

The ripple bench remains the largest part. Its longest run took 662 s of analysis time on the
shared machine and about 355 s alone (VSS, slow_cold and fast_hot).

9. Model
========

The failures below were met while building the model and its command bench, at typical.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - noise
     - The model gave 587 e against the noise bench's 632 e, and 535 e with the amplifier's
       measured spectrum in place of the fit. The 1 kOhm series resistance of the data line adds
       about 3.5 nV/rtHz at the amplifier input, close to the amplifier's own white noise, and the
       fit with a 1/f slope of exactly one missed the spectrum by up to 45 %.
     - The line resistance is a term of its own, sqrt(4kT Rline) x Cline / Cf, and the flicker
       slope is fitted from 100 Hz to 3 MHz (1.11). The model now gives 618 e, 2.2 % under the
       bench.
   * - amplifier, follower
     - One copy of the amplifier and of the follower at each of 13 levels gave each level its own
       mismatch draw, so a sample's gain and offset curves were not those of one device.
     - One instance each, swept in level with ``alter``, with the levels of the amplifier from one
       DC sweep.
   * - amplifier
     - The operating point at each level of the open-loop copy needed gmin stepping, and the deck
       took 16 s.
     - The level errors come from one DC sweep and the input capacitance and gm from a deck of
       their own, so the deck takes 2.4 s.
   * - residue
     - The residue was the difference of two instances, one for each previous level. At a
       mismatch sample it carried their offset difference, up to 3.6 mV of memory.
     - One instance a target, its bus held at the previous level by a switch that opens at 6 ns,
       run at both previous levels in one ngspice run.
   * - bench log
     - ngspice's notes on an operating point interleaved with the echoed values, and the value
       line was refused as garbled.
     - Values are kept in ngspice variables and echoed after the last analysis.

10. Sequencer bench
===================

The sequencer bench counts four cases of its random runs: IRST and RD_EN rising on the same clock,
one clock apart, IRST rising in an open acquisition window, and RST_N pulsed between clock edges.
A count of zero is a failure of the bench, because a stimulus that never reaches a case proves
nothing about it. The failure below was met while that was shown.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Part
     - Failure and cause
     - Fix
   * - test plate
     - The stimulus without its resets (``tests/cases/random_pins_without_resets.patch``) drew a
       new random sequence, in which IRST rose one cycle after a SAFT rise in test mode. The plate
       request then dropped for one cycle and rose again. The RTL closed the VTEST switch on the
       next cycle, since it took the break from its own registered VREF switch, and the model only
       after the request had held two cycles. The bench printed two failures of ``plate_test``.
     - The VTEST switch now closes, as the model says, once the request has held for two
       cycles. The records of every bench schedule are unchanged. With the fix, the patched
       stimulus fails on the reset count alone (``failures = 1``, the test
       ``test_stimulus_without_resets_fails_on_coverage``), and the bench passes with 322, 702,
       397 and 35 in the four counts.
