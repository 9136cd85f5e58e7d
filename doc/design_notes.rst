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
     - Cascodes on the input pair, wider sinks and NMOS cascodes. The gain is now 91.6 dB or more
       from 0.75 to 2.52 V at AVDD 3.0 V.
   * - integrator_amplifier
     - The cascode bias diodes put the fold nodes at 0.22 to 0.58 V and the top mirror at 0.14 V.
     - The cascode bias diodes were resized, so the fold nodes sit near 0.4 V and the top mirror
       near 0.25 V.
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
     - Widened to 16 um and 32 um, they give 120 to 240 Ohm each.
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
       (section 5.1).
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
On the present two frames at typical the co-simulated reads were 0.498676 V on A and 0.498552 V
on B, and the replayed reads 4 uV lower on each set.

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

5. Benches without stand-ins, ripple phases and the model's rows
================================================================

5.1 Pedestal and drawn-core memory benches
------------------------------------------

The pedestal bench now drives the sample caps from the charge integrator at the 2 pF setting and
the filter at BW 0, both from their schematics, with the 30 pF line and 1 kOhm at the input and
the bias generator feeding the integrator. The integrator reset and the filter bypass pass the
channel's buffers and shifters like every other control. The filter bypass opens at 300 ns and
the integrator reset 300 ns later, and both sets take their before sample at 1.6 us and track
their after sample from 1.7 to 2.2 us, so the settling tail of the release is common to both.
The frame grew from 2.1 to 2.9 us. All 20 mismatch samples converged at typical (``signoff sim
signoff/channel.toml pedestal --corner typical -j 1``, this branch at commit 22d7c5d), and the
row's figure is given in the table of section 5.4.

The drawn core's memory bench (``core_memory.sp``) now uses the channel's own pair drive: each
core of a pair has its own bias generator, and each control passes a kit buffer and a level
shifter, so the two halves of every T-gate switch with the shifter's skew. The bias generator
and level shifter are listed as cells of ``signoff/core.toml`` with no layout, so signoff notes
them in the layout checks and simulates their schematics beside the extracted core. The deck is
now the channel's memory deck on the core configuration.

5.2 Ripple phases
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
``python3 -m measure.ripple_bench --supplies VSS`` on the fast_hot header, this branch at commit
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
and 0.59 mV read at 40 ns (section 5.5). The fine scan was run at fast_hot on VSS alone, and the
-1.37 mV of the design review, R25, found by delaying the square, was not met in it.

The judged frames now take 20, 30, 40 and 10 ns in that order, so the frame at 20 ns is read at
30 ns as before, and 40 ns is run. The ripple window opens 2 us before the first judged frame's
IRST rise instead of 1 us before the opening frame's before sample, which takes about 4 us of
rippled time out of each run. The runner now puts the header after the deck's own .param lines,
so that ``--at`` takes effect (a test runs ngspice on a deck whose include and header both set a
parameter), and prints the model's coupling beside the bench's worst shift.

The row's worst figure is 1.046 mV on VSS at fast_hot (section 5.4), 0.95 mV inside its limit,
and the scan found at most 0.10 mV more between grid phases. That the four frames bound every
pairing of sample and read phase is not shown, since the read phase was not scanned apart from
the sample's. The longest single run took 355 s of analysis time (VSS, at slow_cold and at
fast_hot), under the 10 minutes allowed to one run.

5.3 The model's rows
--------------------

The model now carries the step that each opening acquisition switch leaves on its cap, taken
from a block deck like the injection bench's (the A before cap tracking a source through the
filter at BW 0 and opened through the channel's buffer and shifter, one instance swept over
seven levels). At typical the step runs from -0.06 mV at 0.75 V to 2.16 mV at 2.52 V, against
-0.03 to 2.12 mV of the injection bench from 0.8 to 2.5 V. Its straight part raises the model's
CDS output by about 0.037 %, half the change seen when the step was taken three times over
(section 5.4). The model's nonlinearity is 0.0101 % FS at typical, against 0.0089 % FS in the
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

5.4 Figures and failing cases
-----------------------------

The figures of the changed and new rows are given in the following table, each from ``signoff
sim`` of its bench on this branch (pedestal at commit 22d7c5d, the drawn core's memory at commit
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
not comparable with the figures of section 6, which were taken alone.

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

5.5 Failures met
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
       30 ns (``signoff sim signoff/channel.toml ripple --corner typical``, this branch).
     - The frames run at 20, 30, 40 and 10 ns, so the frame at 20 ns is read at 30 ns. The
       typical run then gave 0.80 mV again.
   * - ripple
     - The square offset by 2 ns from the 10 ns grid (frames at 12 to 42 ns) took 794 s of user
       time for the three runs at typical, against 757 s on the grid.
     - The square stays on the grid.

6. CPU of CI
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

7. Model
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
