* ----------------------------------------------------------------------------
* testgain.sp  whole channel, test-mode gain at five feedback codes
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/testgain_record.inc
.include channel_bench.inc
.include channel_replay.inc

* The frames, their feedback codes codeN and the times trackN of each SAFT rise and afterN of
* each SAFT fall come from the record of testgain_schedule.sv.
.csparam track0={track0} track1={track1} track2={track2} track3={track3} track4={track4}
.csparam after0={after0} after1={after1} after2={after2} after3={after3} after4={after4}
.csparam code0={code0} code1={code1} code2={code2} code3={code3} code4={code4}

vpixel PIXEL 0 0
vavdd_ripple AVDD_PIN AVDD_DEC 0
vdvdd_ripple DVDD_PIN DVDD_DEC 0

* ----------------------------------------------------------------------------
* Test level for each frame
* ----------------------------------------------------------------------------

* Each step gives 1 V at the ideal gain of 1.5 pF over Cf, with Cf = code x 2 pF / 15. The
* level changes 0.5 us after the previous frame's after caps start to track, once the plate
* has left VTEST.
.param unit_step=4/45
vvtest    VTEST_SRC   0 PWL(0 {0.8+code0*unit_step}
+ {track0+0.5u} {0.8+code0*unit_step} {track0+0.6u} {0.8+code1*unit_step}
+ {track1+0.5u} {0.8+code1*unit_step} {track1+0.6u} {0.8+code2*unit_step}
+ {track2+0.5u} {0.8+code2*unit_step} {track2+0.6u} {0.8+code3*unit_step}
+ {track3+0.5u} {0.8+code3*unit_step} {track3+0.6u} {0.8+code4*unit_step})

.tran 10n {stop}

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b) v(VTEST) v(VREF) v(xdut.int_out)
+ v(xdut.xcore.xbank_cap_a_aft) v(xdut.xcore.xbank_cap_b_aft)
run
let cds = v(busp) - v(busn)
let test_step = v(VTEST) - v(VREF)

* ----------------------------------------------------------------------------
* Gain and residue of each code
* ----------------------------------------------------------------------------

* The test step is read 10 ns before SAFT rises, and the residue is the after cap's shortfall
* against the integrator output at SAFT fall. The core is simulated extracted, whose flat
* netlist names the after caps xbank_cap_a_aft and xbank_cap_b_aft.

let before_step0 = track0 - 10n
meas tran step0 find test_step at=$&before_step0
meas tran end0 when v(xdut.cap_bus_a)=1.5 fall=1
let at0 = end0 - 3n
meas tran read0 find cds at=$&at0
meas tran held0 find v(xdut.xcore.xbank_cap_a_aft) at=$&after0
meas tran source0 find v(xdut.int_out) at=$&after0
let error0 = 100 * (read0 / step0 / (1.5 / (code0 * 2 / 15)) - 1)
let residue0 = 1000 * (held0 - source0)
echo "gain_error_pct = $&error0  (code $&code0)"
echo "residue_mv = $&residue0  (code $&code0)"

let before_step1 = track1 - 10n
meas tran step1 find test_step at=$&before_step1
meas tran end1 when v(xdut.cap_bus_b)=1.5 fall=2
let at1 = end1 - 3n
meas tran read1 find cds at=$&at1
meas tran held1 find v(xdut.xcore.xbank_cap_b_aft) at=$&after1
meas tran source1 find v(xdut.int_out) at=$&after1
let error1 = 100 * (read1 / step1 / (1.5 / (code1 * 2 / 15)) - 1)
let residue1 = 1000 * (held1 - source1)
echo "gain_error_pct = $&error1  (code $&code1)"
echo "residue_mv = $&residue1  (code $&code1)"

let before_step2 = track2 - 10n
meas tran step2 find test_step at=$&before_step2
meas tran end2 when v(xdut.cap_bus_a)=1.5 fall=2
let at2 = end2 - 3n
meas tran read2 find cds at=$&at2
meas tran held2 find v(xdut.xcore.xbank_cap_a_aft) at=$&after2
meas tran source2 find v(xdut.int_out) at=$&after2
let error2 = 100 * (read2 / step2 / (1.5 / (code2 * 2 / 15)) - 1)
let residue2 = 1000 * (held2 - source2)
echo "gain_error_pct = $&error2  (code $&code2)"
echo "residue_mv = $&residue2  (code $&code2)"

let before_step3 = track3 - 10n
meas tran step3 find test_step at=$&before_step3
meas tran end3 when v(xdut.cap_bus_b)=1.5 fall=3
let at3 = end3 - 3n
meas tran read3 find cds at=$&at3
meas tran held3 find v(xdut.xcore.xbank_cap_b_aft) at=$&after3
meas tran source3 find v(xdut.int_out) at=$&after3
let error3 = 100 * (read3 / step3 / (1.5 / (code3 * 2 / 15)) - 1)
let residue3 = 1000 * (held3 - source3)
echo "gain_error_pct = $&error3  (code $&code3)"
echo "residue_mv = $&residue3  (code $&code3)"

let before_step4 = track4 - 10n
meas tran step4 find test_step at=$&before_step4
meas tran end4 when v(xdut.cap_bus_a)=1.5 fall=3
let at4 = end4 - 3n
meas tran read4 find cds at=$&at4
meas tran held4 find v(xdut.xcore.xbank_cap_a_aft) at=$&after4
meas tran source4 find v(xdut.int_out) at=$&after4
let error4 = 100 * (read4 / step4 / (1.5 / (code4 * 2 / 15)) - 1)
let residue4 = 1000 * (held4 - source4)
echo "gain_error_pct = $&error4  (code $&code4)"
echo "residue_mv = $&residue4  (code $&code4)"

rusage time
.endc
.end
