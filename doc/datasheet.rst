.. ----------------------------------------------------------------------------
.. datasheet.rst  readout channel datasheet
.. ----------------------------------------------------------------------------

================================
ilmcolumnreadout channel
================================

ilmcolumnreadout is one channel of a charge readout IP for X-ray flat-panel detectors, on IHP
SG13G2. It integrates the charge of one amorphous-silicon pixel column, whose data line is
30 pF, band-limits the integrator output and stores correlated double samples on one of two
sample sets (A and B) while the other set is read out. Each set holds a before sample, taken
after the integrator reset, and an after sample, taken once the pixel charge has arrived. The
CDS result is V(BUSP) - V(BUSN) on a bus shared by 16 channels.

Readout uses bus precharge. During a readout slot a precharge follower drives each bus line to
its sample capacitor's voltage and is then cut off, and the capacitor itself is connected to the
line, so nothing of the previous channel's level remains on the bus. The analog blocks are
sg13_hv MOS on AVDD (3.0 to 3.6 V). The sequencer is synthesisable SystemVerilog on DVDD
(1.2 V), and every switch control passes a kit buffer and a level shifter.

::

              VREF  VTEST                         VPRE        AVDD 3.3 V  DVDD 1.2 V  VSS
     IN          |     |                            |
   30 pF -->[charge_integrator]-->[bandwidth_filter]-->[readout_core]--> BUSN, BUSP
    line     amplifier, Cf bank    rppd, BW 0 to 3,     sample_bank A/B (before, after), 10 pF
             133 fF to 2 pF,       2 pF second pole,    precharge_follower x2
             reset, 1.5 pF test    reset bypass         bus switches
                   ^                                          ^
             [bias_generator] --- IB_INT, IB_CAS ---> integrator;  IB_FOLN, IB_FOLP ---> followers
             [sequencer] (1.2 V) --> 21 kit buffers --> 21 x [level_shifter] --> every switch

The signal charge is negative (electrons into IN), so the integrator output rises from VREF.
Input charge in every table is its magnitude. Full scale is 3 pC at the 2 pF setting.

1. Pins
=======

The channel's pins are listed in the following table. Source impedances are those that the
benches use, within the limits of the channel's plan where it gives one.

.. list-table::
   :header-rows: 1
   :widths: 13 10 20 27 30

   * - Pin
     - Type
     - Level
     - Source or load
     - Function
   * - IN
     - analog in
     - virtual ground at VREF
     - data line of 30 pF through 1 kOhm
     - column input, 0 to 3 pC at the 2 pF setting
   * - VREF
     - reference
     - 0.8 V (0.75 to 0.85 V)
     - below 1 kOhm with 100 nF (benches 500 Ohm, 100 nF)
     - integrator reference and reset level
   * - VPRE
     - reference
     - equal to VREF
     - own source, 500 Ohm with 100 nF in the benches
     - follower input reset level, kept off VREF because its charge kicks follow the signal
   * - VTEST
     - analog in
     - VREF to VREF + 2.0 V
     - 50 Ohm with 10 nF in the benches
     - test step level (section 4)
   * - BUSN, BUSP
     - analog out
     - VREF to 2.52 V
     - 3 pF (fifteen idle channels) and 2 pF (digitizer) each
     - bus lines, before sample on BUSN and after sample on BUSP
   * - AVDD
     - supply
     - 3.0 to 3.6 V
     - 100 nF decoupling, 0.5 Ohm of package and bond wire
     - analog blocks and level shifter outputs
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - as AVDD
     - sequencer and kit buffers
   * - VSS
     - supply
     - 0 V
     - one ground for both supplies
     - ground, bottom plate of the sample caps
   * - CLK
     - digital in
     - DVDD CMOS
     - 100 MHz
     - sequencer clock
   * - RST_N
     - digital in
     - DVDD CMOS
     - 100 Ohm in the benches, as every digital input
     - asynchronous reset, released through a two-stage synchronizer
   * - AB_SEL
     - digital in
     - DVDD CMOS
     -
     - taken at IRST rise, high makes B acquire while A is read
   * - IRST, SBEF, SAFT
     - digital in
     - DVDD CMOS
     -
     - acquisition phases (section 2)
   * - RD_EN
     - digital in
     - DVDD CMOS
     -
     - a rising edge starts this channel's readout slot
   * - TEST_EN
     - digital in
     - DVDD CMOS
     -
     - taken at IRST rise, test step in that frame (section 4)
   * - CF[3:0]
     - digital in
     - DVDD CMOS
     -
     - feedback code, Cf = code x 133 fF, code 0 acts as code 1
   * - BW[1:0]
     - digital in
     - DVDD CMOS
     -
     - filter setting, R x 10 pF = 0.25, 0.5, 1 or 2 us for BW 0 to 3, with a second pole
       inside the fixed 25 kOhm (section 2.2)

Every digital input but RST_N is sampled on the rising edge of CLK and passes one register
before the sequencer acts on it. All times in section 2 count from an input edge placed half a clock
cycle before a CLK edge, as in the benches.

2. Timing
=========

2.1 Frame
---------

A frame acquires on one set while the other set is read. Its steps and the sequencer's
responses are given in the following table, with t0 the IRST rise and t1 the IRST fall. The
switch times are those of the sequencer's recorded outputs (``sequencer_record.sv``), to which
the kit buffer and the level shifter add their delay (0.5 to 2.5 ns for the shifter at the
crossings of the corners in ``doc/crossings.rst``).

.. list-table::
   :header-rows: 1
   :widths: 22 22 56

   * - Input
     - Switch action
     - Note
   * - AB_SEL, CF, BW, TEST_EN steady
     -
     - from one clock cycle before t0 to one cycle after. The test-gain bench sets CF 1 us and
       AB_SEL 0.5 us ahead, the periodic benches change AB_SEL 2 us ahead with CF fixed, and the
       ripple bench changes AB_SEL 0.1 us ahead.
   * - IRST and SBEF rise (t0)
     - t0 + 26 ns
     - integrator reset closes and the filter's reset bypass lets the integrator drive both caps
       of the acquiring set to its reset level. New CF and BW settings take effect here.
   * - IRST falls (t1)
     - t1 + 26 ns
     - bypass and after-cap switch open, the before cap tracks through the filter
   * -
     - t1 + 326 ns
     - integrator reset opens, thirty cycles (300 ns) after the bypass
   * - SBEF falls
     - SBEF fall + 26 ns
     - before sample taken. SBEF must fall no sooner than the delay of section 2.2.
   * - SAFT rises
     - SAFT rise + 26 ns
     - after cap tracks again. SAFT must rise at least one clock cycle after SBEF falls
       (100 ns in the benches). In test mode the plate leaves VTEST at SAFT rise + 26 ns and
       is on VREF at + 36 ns.
   * - SAFT falls
     - SAFT fall + 26 ns
     - after sample taken. SAFT high is the CDS interval (20 us for the noise figure, 5 us in
       the transient benches).

The integrator reset is held for 300 ns after the bypass opens, so that the data line keeps
the summing node's level while the sample caps are already off the amplifier output. Ground
ripple on the VSS-referred caps is then not carried onto Cf. IRST is high for 1 us in every
channel bench, and no shorter reset was simulated. SBEF rises with IRST in the benches. An SBEF
fall while IRST is still high ends the before window during the reset, so the before cap opens
together with the bypass, before the integrator reset opens, and the sample holds the reset
level rather than the settled level.

2.2 Before-sample wait
----------------------

The before sample must wait for the reset transient to settle through the integrator's closed
loop, the filter and the 10 pF sample cap. The filter's fixed 25 kOhm is split into two
12.5 kOhm halves with a 2 pF cap_cmim (C1) from their middle to VSS. This second pole cuts the
10 MHz residue of VSS ripple across the tracked cap, and it raises tau_total at 133 fF and BW 0
from 1.55 to 1.80 us at slow_cold. The wait is five times tau_total, the sum of the path's time
constants, at slow_cold (ss, 3.0 V, 0 C, passives wcs), where it is longest. tau_total was
taken from the timing bench (``bench/timing.sp``) as the area above the normalized response of
the tracked after cap to a charge step at IN, with the 30 pF line. The shortest delay from the
IRST fall to the SBEF fall is then 5 tau_total plus the 300 ns by which the integrator reset
outlasts the bypass, rounded up to the 10 ns clock.

The delay for every CF code and BW setting is given in the following table. It comes from
``make datasheet-plots`` (``scripts/plot_timing.py``) at commit 23770a7, schematic with the
readout core extracted.

.. list-table::
   :header-rows: 1
   :widths: 12 12 19 19 19 19

   * - CF code
     - Cf (fF)
     - BW 0 (us)
     - BW 1 (us)
     - BW 2 (us)
     - BW 3 (us)
   * - 1
     - 133
     - 9.32
     - 10.87
     - 13.98
     - 20.16
   * - 2
     - 267
     - 5.83
     - 7.39
     - 10.51
     - 16.71
   * - 3
     - 400
     - 4.68
     - 6.25
     - 9.37
     - 15.57
   * - 4
     - 533
     - 4.10
     - 5.67
     - 8.79
     - 14.99
   * - 5
     - 667
     - 3.75
     - 5.32
     - 8.45
     - 14.65
   * - 6
     - 800
     - 3.52
     - 5.09
     - 8.22
     - 14.42
   * - 7
     - 933
     - 3.36
     - 4.93
     - 8.06
     - 14.26
   * - 8
     - 1067
     - 3.23
     - 4.80
     - 7.93
     - 14.13
   * - 9
     - 1200
     - 3.13
     - 4.70
     - 7.83
     - 14.03
   * - 10
     - 1333
     - 3.05
     - 4.63
     - 7.76
     - 13.96
   * - 11
     - 1467
     - 2.99
     - 4.57
     - 7.69
     - 13.90
   * - 12
     - 1600
     - 2.94
     - 4.51
     - 7.64
     - 13.84
   * - 13
     - 1733
     - 2.90
     - 4.47
     - 7.60
     - 13.80
   * - 14
     - 1867
     - 2.86
     - 4.43
     - 7.56
     - 13.76
   * - 15
     - 2000
     - 2.83
     - 4.40
     - 7.53
     - 13.73

tau_total ranges from 0.504 us (code 15, BW 0) to 3.968 us (code 1, BW 3). At every setting
the response came within exp(-5) of its final value no later than 5 tau_total, and 0.10 to
0.82 us earlier. At least the same wait is needed between the arrival of the pixel charge and
the SAFT fall.

Every bench that replays sequencer frames runs at BW 0 and waits at least the delay above for
its CF code. The periodic frames of the chain, linearity and power benches (code 15, 9.4 us
period) take the before sample 2.9 us after IRST falls, against 2.82 us in the table. The
test-mode frames take it 9.4, 5.9, 4.1, 3.3 and 2.9 us after IRST falls at codes 1, 2, 4, 8 and
15, against 9.31, 5.83, 4.10, 3.22 and 2.82 us, and the ripple frames (code 1) 9.4 us after.

.. image:: before_sample_wait.png
   :alt: IRST fall to SBEF fall against CF code for each BW setting, slow_cold

2.3 Readout slot
----------------

A rising edge of RD_EN starts the slot, which reads the set that is not acquiring in the
present frame. Its phases are given in the following table, with r the RD_EN rise.

.. list-table::
   :header-rows: 1
   :widths: 25 20 55

   * - Phase
     - Time from r
     - Action
   * - release
     - 26 to 36 ns
     - follower inputs leave VPRE
   * - precharge
     - 36 to 206 ns (17 cycles)
     - each follower is on its sample cap and drives its bus line
   * - break
     - 206 to 216 ns
     - follower off the bus
   * - cap on bus
     - 216 to 276 ns (6 cycles)
     - sample caps on the bus lines. The digitizer samples V(BUSP) - V(BUSN) before 276 ns
       (3 ns before in the benches).
   * - end
     - 286 ns
     - follower inputs back on VPRE
   * - park
     - 296 to 396 ns (10 cycles)
     - each follower drives its bus line to VPRE

The acquisition switches of the read set stay open for the whole slot. RD_EN may fall at any
time before its next rise, and a rise during a slot is ignored. The slots of successive
channels on one bus must start at least 37 cycles (370 ns) apart, which leaves one cycle
between one channel's park and the next channel's follower joining the bus. The benches put
each slot 1.2 us after the IRST rise of the frame that acquires on the other set.

Each held sample cap couples to its bus line (5.3 fF for a B cap, 8.0 fF for an A cap,
extracted), so a cap's read moves by that share of the line's swing between the cap's sample
and its read. The park leaves the lines at VPRE after every slot. No slot may therefore be
active at an SBEF or SAFT fall, so that every sample is taken with both lines at VPRE. The
coupling then adds a fixed gain, about 0.05 % on B and 0.08 % on A from the extracted
capacitances over the 10.15 pF of a cap with its wiring, which the two-point calibration removes.
No level of the other set or of another channel reaches the sample.
The memory and settle benches drive the core's switches from their own sources, without the
park, so the bus starts each of their slots at the previous channel's level.

The bus lines through a previous channel's slot and the slot that follows are shown below,
from the settle bench at typical. The lower plot gives each line's distance from the final
value that it reaches in the pair whose bus already started at that level. Both steps settle
within 1 mV in 193.5 and 193.8 ns from the release.

.. image:: readout_slot.png
   :alt: BUSP and BUSN through two readout slots, settle bench, typical

3. Supplies and power-up
========================

AVDD may come up before DVDD. While DVDD is absent the level shifters fall to the reset state
of the switches, with the integrator in reset, the sample and bus switches open, the follower
inputs on VPRE and the test plate on VREF. The bias generator starts on its own once AVDD is up.

The start-up bench (``bench/startup.sp``) runs the sequence in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Time
     - Step
   * - 0.1 to 1.1 us
     - AVDD ramps up, DVDD at 0 V, RST_N low
   * - 6 to 7 us
     - DVDD ramps up
   * - 8 us
     - RST_N rises. The sequencer's outputs leave reset on the third rising clock edge after it
       (8.026 us in the start-up record), with CF code 1 and BW 0 until the first IRST rise.

RST_N clears every register at once and holds the switches in the reset state above. CLK must
run before RST_N rises, and the first IRST rise should follow at least three cycles after
(300 ns in the benches). The figures of the start-up bench are given in the following table.
They come from the start-up runs of the clean-clone CI of commit 23770a7.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - typical
     - slow_cold
     - fast_hot
   * - Bias within 2 % after the AVDD ramp ends
     - 0 us
     - 0.024 us
     - 0 us
   * - Bias within 2 % from zero current, AVDD up
     - 0.158 us
     - 0.160 us
     - 0.157 us
   * - Bias current
     - 10.02 uA
     - 8.18 uA
     - 13.62 uA
   * - AVDD current, DVDD absent
     - 0.890 mA
     - 0.725 mA
     - 1.213 mA
   * - VTEST current, DVDD absent, VTEST at 2.8 V, mean over 2 to 5.9 us
     - 19 pA
     - 22 pA
     - 18 pA
   * - Bus current, DVDD absent, mean over 2 to 5.9 us
     - 6.2 pA
     - 1.8 pA
     - 271 pA

The VTEST and bus currents show that the plate switches and bus switches stay open without
DVDD. Each is held to at most 1 nA by a row of the project's own. The level shifters were also run at the crossings of the corners (``doc/crossings.rst``).

4. Test mode and two-point calibration
======================================

A frame whose IRST rise finds TEST_EN high is a test frame. The 1.5 pF test cap's plate sits
on VTEST from the start of the reset and steps to VREF when SAFT rises, which puts a charge of
1.5 pF x (VTEST - VREF) into IN within the CDS interval. The ideal CDS output is then
dV x 1.5 pF / Cf, with dV = VTEST - VREF, which is 11.25 x dV / code. VTEST may change only
while the plate is on VREF, from 40 ns after the SAFT rise of one test frame to the IRST rise
of the next, and must have settled before that IRST rise. The testgain bench changes it 0.5 us
after the SAFT rise.

Each channel's gain and offset are taken from test frames at two levels, dV1 and dV2, at the
CF code and BW setting in use. Levels of code x 26.7 mV and code x 106.7 mV give outputs near
0.3 and 1.2 V at every code (0.4 and 1.6 V at code 15). With D1 and D2 the CDS outputs, each
averaged over N frames, the gain G in volts per volt of test step and the offset O are

::

   G = (D2 - D1) / (dV2 - dV1)
   O = (D1 x dV2 - D2 x dV1) / (dV2 - dV1)

and a frame's CDS output D corresponds to the input charge

::

   Q = 1.5 pF x (D - O) / G

The accuracy of the two figures is limited as follows.

- The test cap and the Cf bank are both cap_cmim, so G measures their ratio. The absolute value
  of cap_cmim moves by 0.9 to 1.1 times over the kit's corners, and this error is common to
  the channels of a die. The procedure therefore equalizes the channels, and an absolute charge
  gain needs one reference such as a flat field. Before calibration the ratio is within 3 % of
  1.5 pF / Cf by specification, -0.80 % at worst (testgain bench, slow_cold, clean-clone CI of
  commit 23770a7).
- dV enters G directly, so VTEST - VREF must be measured at the pins with one meter, and
  VREF must not drift between the frames of the two levels.
- The after sample's shortfall enters G directly. With the CDS interval equal to the wait of
  section 2.2 (5 tau_total) the shortfall is exp(-5), 0.67 %, and it is exp(-7), 0.09 %, at
  7 tau_total. The testgain bench prints the shortfall of each code as ``residue_mv``.
- Noise adds 1.4 x sigma / sqrt(N) to D2 - D1, with sigma = 600 e x q / 133 fF = 0.72 mV at
  code 1, BW 3 and a 20 us interval (section 6). It is about 0.12 % / sqrt(N) of G for the
  levels above.
- Nonlinearity bends the line between the two points by at most 0.034 % of full scale at
  2 pF (section 5).
- O includes the reset pedestal and the plate switch charge that reaches IN. Since the plate is
  driven to VREF at the end of its step, its switches' charge should go to the VREF and VTEST
  sources. The difference between O and a dark frame with TEST_EN low was not simulated, so a
  dark frame is the direct offset measure.

5. Electrical characteristics
=============================

The following table gives each row of the specification with its worst figure over the
corners typical (tt, 3.3 V, 27 C), slow_cold (ss, 3.0 V, 0 C, passives wcs, DVDD 1.08 V) and
fast_hot (ff, 3.6 V, 85 C, passives bcs, DVDD 1.32 V). The figures come from the clean-clone CI
of commit 23770a7 (``make check`` on 8 cores). Every channel bench simulates the extracted
readout core with the other blocks from their schematics. The stability bench takes the
follower from its schematic, and the model row compares the model with a whole-channel frame
of the same netlist. The sequencer's bench and flow run once, with no analog corner, so their
rows are listed at typical, and the flow's own slow and fast Liberty corners are named where
they matter. The last row is judged on the drawn core alone (``signoff/core.toml``).

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 8 11 11 13

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Corner
     - Bench
     - Netlist
   * - CDS output for 1 pC at 2 pF, both sets
     - 0.485 to 0.515
     - 0.49864
     - V
     - typical
     - chain
     - schematic, core extracted
   * - Same, every corner
     - 0.42 to 0.58
     - 0.5537
     - V
     - fast_hot
     - chain
     - schematic, core extracted
   * - Charge-gain nonlinearity, 0 to 3 pC at 2 pF
     - at most 0.2
     - 0.033349
     - % FS
     - fast_hot
     - linearity
     - schematic, core extracted
   * - Memory error, read after a previous 1.5 V minus after 0 V
     - -1 to 1
     - 0.0254
     - mV
     - fast_hot
     - memory
     - schematic, core extracted
   * - Bus within 1 mV after a 1.5 V step
     - at most 250
     - 194.94
     - ns
     - slow_cold
     - settle
     - schematic, core extracted
   * - Input noise at 133 fF, BW 3, 20 us CDS (.noise estimate with CDS weighting)
     - at most 700
     - 599.98
     - e rms
     - typical
     - noise
     - schematic, core extracted
   * - Power, both supplies, with the sequencer from its gate-level power frame
     - at most 3.6
     - 3.1224
     - mW
     - typical
     - power
     - schematic, core extracted
   * - CDS shift under 20 mV, 10 MHz square ripple on each supply, at the ripple bench's four frames
     - -2 to 2
     - 1.0885
     - mV
     - fast_hot
     - ripple
     - schematic, core extracted
   * - Test-mode gain against 1.5 pF / Cf, every code, before calibration
     - -3 to 3
     - -0.79876
     - %
     - slow_cold
     - testgain
     - schematic, core extracted
   * - A-to-B pedestal difference, 20 mismatch samples, before calibration (stretch)
     - -3 to 3
     - -0.2252
     - mV
     - typical, sample 14
     - pedestal
     - schematic, core extracted
   * - Integrator phase margin, every Cf and in reset
     - at least 60
     - 73.735
     - deg
     - fast_hot
     - stability
     - schematic
   * - Follower phase margin, with and without the bus
     - at least 60
     - 74.857
     - deg
     - fast_hot
     - stability
     - schematic
   * - Bias within 2 % after the supply ramp
     - at most 5
     - 0.15969
     - us
     - slow_cold
     - startup
     - schematic, core extracted
   * - Model against transistors, CDS output for 1 pC at 2 pF
     - -1 to 1
     - 0.16888
     - %
     - fast_hot
     - model
     - model against schematic, core extracted
   * - Sequencer bench failures against its model
     - at most 0
     - 0
     - failures
     - typical
     - logic
     - RTL
   * - Sequencer outputs unknown after reset, in Icarus
     - at most 0
     - 0
     - outputs
     - typical
     - logic
     - RTL
   * - Sequencer setup slack, slow and fast corners, 5 % derate
     - at least 0
     - 6.713
     - ns
     - slow Liberty corner
     - flow
     - routed sequencer
   * - Sequencer hold slack, slow and fast corners, 5 % derate
     - at least 0
     - 0.102
     - ns
     - fast Liberty corner
     - flow
     - routed sequencer
   * - Sequencer routing violations, kit's stock OpenROAD flow
     - at most 0
     - 0
     - violations
     - typical
     - flow
     - routed sequencer
   * - Memory error on the drawn core alone
     - -1 to 1
     - 0.0255
     - mV
     - fast_hot
     - core_memory
     - extracted layout

Both configurations ended in SIGNOFF PASS, and the four planted faults were caught. The power
figure holds 2.7488 mW drawn from the supplies by the deck and 0.3737 mW for the sequencer from
OpenSTA's report on its gate-level run of the same frame, without a clock tree. The CI run took
1,108 s of wall time, with ``make datasheet-plots`` sharing the machine, and 110.2 minutes of
CPU for all that ``make check`` ran.

The ripple figures are those of the ripple bench's four frames. In each of them the IRST rise
and fall and the SBEF fall sit at one phase of the square (20, 30, 40 and 10 ns of its 100 ns
period), the SAFT fall half a period later, and the frame is read in the next frame's slot. In
these frames VSS moved the CDS output by at most 1.09 mV (fast_hot), AVDD by at most 0.68 mV and
DVDD by at most 0.23 mV in the same run. Supply ripple is not synchronous with the clock, and the
frame rules of sections 2.1 to 2.3 allow any placement of the frame against the square. Other
placements move the output further: the delay scan of the design notes, section 7.2, which moved
the square against the bench's frames on VSS at fast_hot, found 1.14 mV. The worst placement is
therefore not known. The model's CDS output was 0.499472 V at typical against 0.498690 V from
the transistors.

The rows of the project's own, which hold the plan's block figures, the couplings between the
sample sets and the model's parts against transistor figures, are given in the following table
from the same run.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 8 11 11 13

   * - Parameter
     - Limit
     - Worst
     - Unit
     - Corner
     - Bench
     - Netlist
   * - CDS of a zero-charge frame at 133 fF acquired while the other set reads full scale, minus while it reads zero
     - -0.12 to 0.12
     - 0.0067028
     - mV
     - fast_hot
     - read_coupling
     - schematic, core extracted
   * - Integrator amplifier open-loop gain at outputs from 0.75 to 2.52 V
     - at least 90
     - 92.5
     - dB
     - slow_cold
     - amplifier
     - schematic
   * - Precharge follower slew on the bus, rising and falling
     - at least 15
     - 16.438
     - V/us
     - slow_cold
     - settle
     - schematic, core extracted
   * - Precharge follower input capacitance change from 0.75 to 2.52 V
     - at most 15
     - 9.3804
     - fF
     - fast_hot
     - stability
     - schematic
   * - Read of a zero frame after a full-scale frame minus after a zero frame
     - -0.1 to 0.1
     - 0.0017476
     - mV
     - fast_hot
     - linearity
     - schematic, core extracted
   * - Mean VTEST current with AVDD up and DVDD absent
     - at most 1
     - 0.021562
     - nA
     - slow_cold
     - startup
     - schematic, core extracted
   * - Mean current into both bus lines with AVDD up and DVDD absent
     - at most 1
     - 0.27134
     - nA
     - fast_hot
     - startup
     - schematic, core extracted
   * - Model's departure from Q / Cf less the transistor frame's, 1 pC at 2 pF
     - -0.2 to 0.2
     - 0.16845
     - %
     - fast_hot
     - model
     - model against schematic, core extracted
   * - Model's input noise against the noise bench's deck at the same corner, 133 fF, BW 3, 20 us
     - -5 to 5
     - -0.39994
     - %
     - slow_cold
     - model
     - model against schematic, core extracted
   * - Model's supply coupling over the ripple bench's worst shift on the same supply, AVDD and VSS
     - 0.5 to 2
     - 1.495
     - ratio
     - typical
     - ripple
     - model against schematic, core extracted
   * - Held set's CDS change for a 1.67 V swing of either cap of the other set, followers in reset
     - -50 to 50
     - 6.0841
     - ppm
     - fast_hot
     - coupling
     - extracted layout

Runs of ``make datasheet-plots`` at commit 23770a7 repeat three of the figures at typical
outside CI. The noise bench gave 600.0 e, the settle bench 193.5 and 193.8 ns, and the
linearity bench 0.0286 % FS, with a gain of 0.4987 V/pC and set B 0.009 mV above set A.

.. image:: linearity_residual.png
   :alt: deviation of each linearity frame from the fitted line, typical

6. Noise
========

Noise is a .noise estimate with CDS weighting, since ngspice has no periodic noise analysis.
The noise bench holds the acquisition path in its after-tracking state, weights the tracked
cap's spectrum for the CDS interval and adds the readout term 2kT / 15 pF. Charge gain is taken
from the transfer at 1 kHz. All figures below are at typical, BW 3 and a 20 us CDS interval,
schematic with the readout core extracted, from ``make datasheet-plots``
(``scripts/plot_noise.py``) at commit 23770a7. Only the point at 30 pF and code 1 is a row of
the specification.

The input noise against the line capacitance, for five CF codes, is given in the following
table in e rms.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - Line (pF)
     - 133 fF
     - 267 fF
     - 533 fF
     - 1067 fF
     - 2000 fF
   * - 10
     - 312
     - 328
     - 350
     - 412
     - 567
   * - 20
     - 456
     - 487
     - 514
     - 564
     - 687
   * - 30
     - 600
     - 650
     - 688
     - 736
     - 838
   * - 40
     - 737
     - 811
     - 863
     - 915
     - 1005
   * - 50
     - 867
     - 966
     - 1036
     - 1095
     - 1180
   * - 60
     - 990
     - 1116
     - 1206
     - 1275
     - 1358

The noise for every CF code on the 30 pF line is given in the following table. The acquisition
part is the CDS-weighted spectrum alone, and the total adds the readout term, which grows with
Cf because it is referred through a smaller charge gain.

.. list-table::
   :header-rows: 1
   :widths: 16 16 22 23 23

   * - CF code
     - Cf (fF)
     - Total (e rms)
     - Acquisition (e rms)
     - Readout (e rms)
   * - 1
     - 133
     - 600.0
     - 599.7
     - 19.6
   * - 2
     - 267
     - 650.4
     - 649.2
     - 39.2
   * - 3
     - 400
     - 673.6
     - 671.1
     - 58.8
   * - 4
     - 533
     - 688.1
     - 683.6
     - 78.3
   * - 5
     - 667
     - 700.5
     - 693.7
     - 97.8
   * - 6
     - 800
     - 714.6
     - 704.9
     - 117.4
   * - 7
     - 933
     - 723.7
     - 710.6
     - 137.0
   * - 8
     - 1067
     - 735.7
     - 718.9
     - 156.7
   * - 9
     - 1200
     - 748.2
     - 727.1
     - 176.2
   * - 10
     - 1333
     - 761.4
     - 735.8
     - 195.8
   * - 11
     - 1467
     - 775.3
     - 744.8
     - 215.4
   * - 12
     - 1600
     - 790.3
     - 754.6
     - 234.8
   * - 13
     - 1733
     - 805.3
     - 764.0
     - 254.4
   * - 14
     - 1867
     - 821.5
     - 774.5
     - 274.0
   * - 15
     - 2000
     - 838.4
     - 785.3
     - 293.6

.. image:: noise.png
   :alt: input noise against line capacitance and against CF code, typical

7. Plots
========

Each plot in this datasheet is written by the script in the following table, which runs its
own bench through ``signoff sim`` and reads that run's output. ``make datasheet-plots`` runs
them all outside CI. At commit 23770a7 the four scripts ran with two jobs in 13.0 minutes of
wall time and 11.6 CPU minutes (``/usr/bin/time``, user and system time of the scripts and their
children, netlists and records already built), while a CI run shared the machine.

.. list-table::
   :header-rows: 1
   :widths: 28 28 44

   * - Plot
     - Script
     - Runs
   * - ``before_sample_wait.png``
     - ``scripts/plot_timing.py``
     - timing bench, slow_cold, BW 0 to 3 and CF codes 1 to 15 (60 runs)
   * - ``readout_slot.png``
     - ``scripts/plot_slot.py``
     - settle bench, typical
   * - ``linearity_residual.png``
     - ``scripts/plot_linearity.py``
     - linearity bench, typical
   * - ``noise.png``
     - ``scripts/plot_noise.py``
     - noise bench, typical, six line capacitances by five codes and ten more codes (40 runs)
   * - ``readout_core.png``
     - ``layout/plot_layout.py``
     - the drawn readout core's GDS (``make plot``)

.. image:: readout_core.png
   :alt: layout of the readout core
   :width: 60 %
