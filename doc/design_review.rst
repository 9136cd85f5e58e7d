.. ----------------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------------

=============================
Readout channel design review
=============================

1. Scope
========

The channel plan was reviewed before design work by reviewers who had only the specification and
the plan. A second reading of the plan raised four more cases after the first cut was under way. Each
finding below gives its failing case, its severity, the fix now in the design and the bench or run
that covers it. A finding whose cover is not built yet says so and stands on the pending list
(``signoff/pending``).

2. First review
===============

The ten findings of the first review are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At BW = 3 the sample caps were reset through 200 kOhm, so a full-scale frame left
       about 0.26 % of its signal two frames later.
     - Blocks nonlinearity and test gain
     - A reset bypass across the filter lets the integrator, held in reset, drive both caps of
       the acquiring set to its reset level. The caps never reset onto VREF.
     - ``linearity`` bench, its lag frame, in the project's row ``image_lag`` (within 0.1 mV)
   * - R2
     - With cap bcs and VREF at its old pin limit the output reached 2.77 V, too close to AVDD
       at 3.0 V.
     - Blocks nonlinearity at a crossing
     - VREF is 0.8 V (0.75 to 0.85 V), so the top of the range is 2.52 V.
     - Integrator gain against output level in the ``amplifier`` bench, in the project's row
       ``integrator_gain`` (at least 90 dB), and the ``linearity`` bench at the crossing ss,
       0 C, 3.0 V, passives bcs, VREF 0.85 V in ``make crossings``.
   * - R3
     - Follower current too small for slew and bandwidth at slow_cold, so the precharge could
       end short.
     - Margin, may block memory error
     - Slew at least 15 V/us and unity-gain bandwidth at least 15 MHz at slow_cold, 200 uA per
       follower.
     - ``settle`` bench prints slew and residue at the end of precharge, with the slew in the
       project's row ``follower_slew`` (at least 15 V/us), and the ``startup`` bench prints the
       bias current at each corner
   * - R4
     - The bias currents had no path into the integrator and the readout core.
     - Blocks the chain bench
     - IB_INT and IB_CAS on charge_integrator, IB_FOLN and IB_FOLP on readout_core.
     - ``chain`` bench elaborates the whole channel, and LVS of the drawn core in
       ``signoff/core.toml`` matches its ports.
   * - R5
     - SBEF timing ignored the integrator's closed-loop output resistance, so the before sample
       caught part of the reset noise.
     - Margin, noise and test gain
     - SBEF falls five tau_total after IRST at slow_cold. Test-mode gain is measured at BW = 0.
     - ``testgain`` bench waits five time constants of each code at slow_cold and prints the
       residue at SAFT fall. ``noise`` bench states its before-sample assumption.
   * - R6
     - Readout and mode inputs were not held to frame boundaries.
     - Wrong data with no flag
     - Mode inputs are taken at IRST rise, the read set is latched for the slot, and a set's
       acquisition switches stay open while it is read.
     - ``logic`` bench (``logic.failures``): the sequencer against a model of its rules, with the
       R6 (a), (b) and (c) cases, every break-before-make pair and fixed-seed random runs.
   * - R7
     - Level shifters powered up at random with AVDD first, closing both test plate switches.
     - Power-up shorts
     - Each shifter falls to its reset state while DVDD is absent.
     - ``startup`` bench, the project's rows ``vtest_current_unpowered`` and
       ``bus_current_unpowered`` (at most 1 nA each, mean currents while DVDD is absent). The
       shifter's block bench started its latch both ways.
   * - R8
     - The CPU estimate was about three times too small.
     - CI over its time aim
     - CLK reaches only the sequencer model, and every control passes a kit buffer at DVDD.
     - Every bench prints its CPU time, and the CI log gives the wall time.
   * - R9
     - The nonlinearity budget had no margin, and the crossover step of the follower hides
       from the corners.
     - Margin
     - Only the change of OTA gain is counted, and the follower's input capacitance change is
       held within 15 fF.
     - ``linearity`` bench prints the deviation at the top of the range, and the ``stability``
       bench the follower's input capacitance change, in the project's row
       ``follower_input_change`` (at most 15 fF). The model's 2,000-frame linearity record draws the crossover
       step from 20 mismatch samples ("Model records", section 3).
   * - R10
     - Follower input reset onto VREF coupled one channel's signal into the others.
     - Crosstalk
     - The follower inputs reset to their own pin, VPRE.
     - ``chain`` bench prints the charge drawn from VREF during a slot.

3. Second review
================

The four cases of the second reading are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A memory bench that reads only a 0 V cap never sees a short precharge on a rising step,
       and a settling figure taken against the end value hides a wrong end value.
     - Could pass a 47 mV read error
     - The ``memory`` bench reads 0 V, 0.75 V and 1.5 V, each after a previous channel at 0 V
       and at 1.5 V. The ``settle`` bench measures against the read of the same level where the
       bus already started there.
     - ``memory`` and ``settle`` benches
   * - S2
     - With a CDS interval of exactly 50 ripple periods both samples see the same ripple phase,
       so the error cancels.
     - Ripple row too easy
     - The ``ripple`` bench uses a 5.05 us interval, so the two samples sit on opposite ripple
       levels, and steps the phase by a tenth of a period from frame to frame.
     - ``ripple`` bench
   * - S3
     - IRST and RD_EN rising on the same clock read the set that is about to acquire.
     - Wrong data with no flag
     - The read set follows the AB_SEL taken on that same edge.
     - ``logic`` bench, its S3 cases with IRST one clock before, on and after RD_EN, each with the
       set changed both ways.
   * - S4
     - An early SBEF rise routed by level reconnects the stored before sample.
     - Wrong data with no flag
     - The before switch closes only from IRST rise to the first SBEF fall, and later SBEF
       pulses are ignored until the next IRST rise.
     - ``logic`` bench, its S4 case with SBEF pulses in the track, the after window and before the
       next IRST.

4. Review of the first landing
==============================

The first whole channel was read and rerun as a whole, and nine more findings came of it. They
are listed in the following table. Figures are from ``signoff sim`` runs of the named bench at
the typical corner unless a corner is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R11
     - With the start-up device cut, the bias stayed at 24 pA and the start-up row still passed,
       since settling was taken against whatever final value the bias reached.
     - The ``startup`` bench judges the final current against a window of 5 to 15 uA around the
       10 uA design and prints 1000 us outside it. A third bias generator starts from zero current
       with AVDD already up.
     - The planted fault ``tests/faults/startup_kick_gate.patch`` (start-up device gate on VSS)
       must fail the bias_startup row in the ``faults`` check of ``signoff run``.
   * - R12
     - Each set had its own offset in the linearity fit, which absorbed part of a bow, and the
       charges rose in order, so lag hid in the gain.
     - One straight line through every point after each set's pedestal, taken from its own
       zero-charge frames in the same run. The ``linearity`` bench runs 1.5, 0.5, 3, 0, 0, 0, 0,
       2.5, 2 and 1 pC on A and B in turn.
     - ``tests/test_measure.py``: a known bow over interleaved sets in both orders, a set pedestal
       that is no nonlinearity, a set without a zero frame that fails.
   * - R13
     - The ripple bench stepped the supply's mean when a window opened, saw two sampling phases,
       took the before sample after 1.2 tau and never rippled VSS. AVDD moved the CDS output by
       2.47 mV at slow_cold.
     - A zero-mean 20 mV square, opened a frame before the first judged sample, with four
       sampling phases (0, 10, 20 and 30 ns, after sample half a period later), on AVDD, DVDD and
       VSS in turn, with the opening frame's step part and the sampled part printed apart and
       SBEF 7.5 us after IRST falls. The AVDD path was the PMOS halves of the switches that sit at
       VREF (the reset switch, the bank's and test plate's VREF switches), whose wells and gates on
       AVDD coupled into the summing node and plates. They are gone. One AVDD path came back with
       the reset dummy of R16, whose gate sits on RSTB at AVDD through the whole integration and
       couples 2.47 fF into the summing node (an AC run of the dummy alone at 0.8 V, tt, 27 C,
       outside CI), within the 5 fF that the plan allows from AVDD. AVDD and DVDD meet the row. VSS missed it through the ripple that the line keeps on the summing node when
       the reset opens and through the filter's 10 MHz residue on the VSS-referred sample caps.
       The sequencer now opens the integrator reset 300 ns after the bypass, and the filter has
       a second pole (2 pF between the halves of its fixed resistor). A filter on the input
       pair's cascode gates cut a smaller path at 10 MHz but left the row missed and stopped the
       start-up transient at two crossings, so it was taken out.
     - ``ripple`` bench, one run per rippled supply at each corner (design notes, section 2).
   * - R14
     - A bus that crossed into the 1 mV band during precharge and left it at the connect passed
       the settling row.
     - ``measure/figures.py settle`` takes the settling time from the waveform, checks the error at
       the read and finds the last exit from the band from both sides.
     - ``tests/test_settle.py``: a made waveform with the bus off at the read must fail.
   * - R15
     - The notes quoted block figures that no bench made, and the R5 residue was read on the
       integrator output.
     - Block benches ``amplifier`` (gain against output level at 3.0 V), ``filter`` (filter and
       bypass resistances), ``shifter`` (edges, idle current, both latch starts with DVDD absent,
       DVDD 1.08 V against AVDD 3.6 V). The follower's bandwidth and input capacitance are in
       ``stability`` and its slew in ``settle``. The residue is v(after cap) - v(integrator
       output) at SAFT fall.
     - The block benches run in ``make crossings`` (``doc/crossings.rst``), since sign-off runs
       only the benches that a row reads. ``testgain`` prints the residue in CI (-0.83 to
       -0.31 mV at typical).
   * - R16
     - The PMOS halves of several T-gates are off at 0.8 V, so the comments were wrong and the
       reset switch's whole charge landed on the summing node.
     - The switches at VREF are NMOS alone, the comments say what each half does, and a half-size
       dummy on the summing node takes back the reset switch's charge (reset pedestal at 2 pF
       from 4.06 to 0.56 mV at fast_hot, which keeps the top of the range under 2.52 V).
     - ``injection`` bench in ``make crossings``: reset pedestal at 133 fF and 2 pF, acquisition
       switch step against level and its bow (0.025 to 0.032 % over the corners, against 0.04 %
       budgeted).
   * - R17
     - The memory and settle benches drove the core with ideal complements, the bridge drove
       1.2 V at every corner, the power figure left out the sequencer and the noise bench's choke
       was not declared.
     - Every core control in ``memory`` and ``settle`` passes a kit buffer and a level shifter.
       The bridge drives {dvdd}. ``power`` adds the synthesised sequencer's power (OpenSTA,
       100 MHz), with the switching activity of a gate-level run of the bench's own frame, whose
       record must equal the one the deck replays. Its clock tree and wires are left out.
       ``noise`` prints the choke's share of the CDS variance.
     - ``power`` (3.104 mW in ``signoff sim`` at typical, 0.358 mW of it the sequencer),
       ``noise`` (choke share 0.003 %).
   * - R18
     - The 100 GOhm shunt drew about 8 pA from each undriven node near VREF, and a 0 pC frame at
       133 fF read 4.9 mV over 10 us.
     - The shunt is 1 POhm, 0.8 fA at VREF against the reset switch junction's 6.1 fA at 85 C.
       The channel benches hold the sample caps and bus lines for the operating point alone.
     - ``leakage`` bench (junction and shunt currents) and ``injection`` bench (0 pC frame at
       133 fF over 10 us: 0.025 mV at typical), both outside CI, the second in ``make
       crossings``.
   * - R19
     - CI took 196 CPU minutes.
     - Replayed sequencer outputs in every channel bench (the co-simulated chain frames agree
       within 4 uV in ``make replay-check`` at commit 0b6b78e), two frames in chain, the
       pedestal on the readout core, a leaner level shifter, 10 ns step limits where no figure needs 1 ns, the ripple
       squares only inside their windows, one ripple run per supply side by side, KLU in every
       transient bench.
     - The CI log prints each ngspice run's analysis time (elapsed) and their sum, and the CPU
       time of all that ``make check`` ran. The clean-clone run of commit 99f0f00 took 70.7 CPU
       minutes and 612 s of wall time, with the model, the logic bench and flow and the four
       planted faults in, and no run over 454 s (design notes, section 8).

5. Review of the signed-off channel
===================================

The signed-off channel was read as a whole and probed with cases that no bench ran. Every case
kept its limit, and the eight findings below are what the rows did not see. Each plan figure
and coupling that they name is now a row of the project's own (``signoff/own/channel.toml`` and
``signoff/own/core.toml``), judged at every corner, and each such row was once shown to fail on
a broken circuit or a made input (design notes, sections 5 to 7).

.. list-table::
   :header-rows: 1
   :widths: 5 30 30 35

   * - No.
     - Failing case
     - Fix
     - Covered by
   * - R20
     - The array put A-after beside B-before and A-before beside B-after across the 3.6 um row
       gap (8.05 fF each, extracted), so an A-after step of 1.67 V moved B's CDS by -346 ppm of
       the swing at typical.
     - Set A in the outer columns and set B in the inner ones, a ring of grounded cap_cmim
       strips, tracks on their own set's side of each channel and crossing every distribution
       line, and shield gaps that balance the follower halves' same-role couplings.
     - ``coupling`` bench of the core's configuration, row ``set_coupling`` (at most 50 ppm):
       384, 349 and 435 ppm on the old array, 3.5 to 11.3 ppm on the new one (design notes,
       section 6.1).
   * - R21
     - A zero-charge frame on B read about 0.5 mV per volt lower when A had read full scale.
       The path was not the reset release but the held cap's 5.3 fF to its own bus line, which
       still held A's read level at B's after sample.
     - Each readout slot ends by parking both bus lines at VPRE for 10 cycles, so every sample
       is taken with the lines at VPRE. Slots of successive channels now start 370 ns apart
       (datasheet, section 2.3).
     - ``read_coupling`` bench, row ``read_coupling`` (within 0.12 mV): -0.777 mV without the
       park, -0.0045 to 0.0064 mV with it (design notes, section 6.2).
   * - R22
     - The amplifier gave 76.4 dB at the reset level at fast_hot, since the fold node sat at
       0.59 V and left the NMOS cascodes 0.16 to 0.21 V. Several plan figures were printed but
       judged by nothing, and the notes gave the fold node and the gain wrongly.
     - The fold nodes are biased from a replica of the NMOS cascodes on an rppd resistor, with
       wider and longer sinks, so the fold node sits at about twice the sinks' saturation
       voltage at every corner. The comments and notes give the new levels.
     - Rows ``integrator_gain`` (at least 90 dB), ``follower_slew`` (at least 15 V/us),
       ``follower_input_change`` (at most 15 fF), ``image_lag`` (within 0.1 mV),
       ``vtest_current_unpowered`` and ``bus_current_unpowered`` (at most 1 nA each), in the
       ``amplifier``, ``settle``, ``stability``, ``linearity`` and ``startup`` benches (design
       notes, section 5).
   * - R23
     - (a) The start-up figure could not exceed 4.8 us, so a bias creeping over 10 us passed.
       (b) A logic stimulus that dropped a coverage case passed. (c) The model's agreement
       passed with Q / Cf alone.
     - (a) The final current is each bias copy's mean at the end of a 9 us run, and the error
       5 us after the ramp is printed. (b) An empty coverage count fails the logic bench. (c)
       Rows of the model against transistor figures of the same command: its departure from
       Q / Cf against the frame's, its noise against the noise bench's deck, and its supply
       coupling against the ripple bench's worst shift.
     - (a) ``startup`` bench: a made creep from 1 to 10 uA over 10 us gave 7.40 us and fails.
       (b) ``tests/test_logic_bench.py`` runs the stimulus without its resets, which fails on
       the reset count. It also found the VTEST switch closing a cycle early after a one-cycle
       gap in the plate request, now mended (design notes, section 10). (c) Rows
       ``model_departure`` (within 0.2 %), ``model_noise`` (within 5 %) and
       ``model_supply_coupling`` (ratio 0.5 to 2), each failed once with one model term taken
       three times over (design notes, section 7.4). The model accounts for about -0.11 % of
       the frame's -0.23 to -0.26 % departure, and the rest is not found.
   * - R24
     - The pedestal bench drove the core from a 0.8 V source through 100 Ohm, and the drawn
       core's memory bench switched both halves of each T-gate at one instant from an ideal
       7.5 uA bias.
     - The pedestal bench drives the core from the charge integrator at 2 pF and the filter at
       BW 0, from their schematics, with every control through the channel's buffers and
       shifters. The drawn core's memory bench is the channel's memory deck, with the bias
       generator and shifters listed as schematic cells of the core's configuration.
     - Rows ``ab_pedestal`` (20 samples, all converged, -0.25 to 0.24 mV over the three
       corners) and the core's ``memory_error`` (-0.003 to 0.025 mV), which failed at 2.06 mV
       with the bias generator of the core under test left unpowered (design notes, section
       7.4).
   * - R25
     - The ripple bench sampled the square at 0 to 30 ns of its period only, and its runner put
       the header's parameters before the deck's own, so ``--at`` had no effect.
     - The judged frames take 20, 30, 40 and 10 ns, which with the half-period sign flip covers
       the period in 10 ns steps, the ripple window opens later, and the runner puts the
       header after the deck's parameters. A 21-phase scan of VSS at fast_hot found at most
       0.10 mV above the grid (1.14 mV at 22 ns). The read phase was not scanned apart from
       the sample's, so the bound is not shown, and the item stands on the pending list.
     - ``supply_ripple`` row, worst 1.046 mV on VSS at fast_hot, and a test that runs ngspice
       on a deck whose header sets a parameter (design notes, section 7.2).
   * - R25a
     - The documents gave the ripple figures for any frame placement against the square; they
       hold at the bench's four frames only.
     - The datasheet and README name the four frames; other placements stand on the pending list.
     - Reading only.
   * - R26
     - The model left out the acquisition switches' injection, the main part of the linearity
       bench's nonlinearity.
     - The model takes each acquisition switch's level-dependent step from a block deck like the
       injection bench's, at the corner.
     - The model's nonlinearity is 0.0101 % FS at typical against the linearity bench's
       0.0239 % FS (design notes, section 7.3). The rest of the difference is not found, and CI
       does not compare the two, so the item stands on the pending list. The linearity record
       was run again with the step (document "Model records").
   * - R27
     - Comments, figures and claims that no longer held.
     - The reset dummy's AVDD path of 2.47 fF is named in R13 above. The filter bypass is given
       as 115 to 367 Ohm, from a six-level sweep of the ``filter`` bench. ``make replay-check``
       runs today's schedule (design notes, section 3). The datasheet gives each bench's lead
       times and the third clock edge after RST_N. ``make sim`` says about one CPU minute, and
       the README counts five targets. The model document, design notes and this table name the
       run behind each figure they quote.
     - Reading only.
