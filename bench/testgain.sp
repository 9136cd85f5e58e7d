* ----------------------------------------------------------------------------
* testgain.sp  whole channel, test-mode gain at five feedback codes
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../netlist/channel.spice
.include channel_bench.inc

.param bw_code=0 test_code=1

vpixel PIXEL 0 0
vavdd_ripple AVDD_PIN AVDD_DEC 0
vdvdd_ripple DVDD_PIN DVDD_DEC 0

* ----------------------------------------------------------------------------
* Frames
* ----------------------------------------------------------------------------

* Frames 0 to 4 run codes 1, 2, 4, 8 and 15 on A and B in turn, and frame 5 only reads. Each
* sample waits about five closed-loop time constants of its code at slow_cold, which is 6 us
* before the before sample and 10 us before the after sample at 133 fF.
virst     IRST_SRC    0 PWL(0 0
+ 0.5u 0 0.501u {dvdd} 1.5u {dvdd} 1.501u 0
+ 17.9u 0 17.901u {dvdd} 18.9u {dvdd} 18.901u 0
+ 29.3u 0 29.301u {dvdd} 30.3u {dvdd} 30.301u 0
+ 37.2u 0 37.201u {dvdd} 38.2u {dvdd} 38.201u 0
+ 43.6u 0 43.601u {dvdd} 44.6u {dvdd} 44.601u 0
+ 50u 0 50.001u {dvdd} 51u {dvdd} 51.001u 0)
vsbef     SBEF_SRC    0 PWL(0 0
+ 0.5u 0 0.501u {dvdd} 7.5u {dvdd} 7.501u 0
+ 17.9u 0 17.901u {dvdd} 22.9u {dvdd} 22.901u 0
+ 29.3u 0 29.301u {dvdd} 32.8u {dvdd} 32.801u 0
+ 37.2u 0 37.201u {dvdd} 40.2u {dvdd} 40.201u 0
+ 43.6u 0 43.601u {dvdd} 46.6u {dvdd} 46.601u 0)
vsaft     SAFT_SRC    0 PWL(0 0
+ 7.6u 0 7.601u {dvdd} 17.5u {dvdd} 17.501u 0
+ 23u 0 23.001u {dvdd} 28.9u {dvdd} 28.901u 0
+ 32.9u 0 32.901u {dvdd} 36.8u {dvdd} 36.801u 0
+ 40.3u 0 40.301u {dvdd} 43.2u {dvdd} 43.201u 0
+ 46.7u 0 46.701u {dvdd} 49.6u {dvdd} 49.601u 0)
vrd_en    RD_EN_SRC   0 PWL(0 0
+ 1.7u 0 1.701u {dvdd} 1.8u {dvdd} 1.801u 0
+ 19.1u 0 19.101u {dvdd} 19.2u {dvdd} 19.201u 0
+ 30.5u 0 30.501u {dvdd} 30.6u {dvdd} 30.601u 0
+ 38.4u 0 38.401u {dvdd} 38.5u {dvdd} 38.501u 0
+ 44.8u 0 44.801u {dvdd} 44.9u {dvdd} 44.901u 0
+ 51.2u 0 51.201u {dvdd} 51.3u {dvdd} 51.301u 0)
vab_sel   AB_SEL_SRC  0 PWL(0 0
+ 17.4u 0 17.401u {dvdd} 28.8u {dvdd} 28.801u 0
+ 36.7u 0 36.701u {dvdd} 43.1u {dvdd} 43.101u 0
+ 49.5u 0 49.501u {dvdd})

* ----------------------------------------------------------------------------
* Feedback code and test level for each frame
* ----------------------------------------------------------------------------

* Each step gives about 1 V. The code changes 1 us before its frame and the level 0.5 us after
* the previous plate step, once the plate has left VTEST.
vcf3      CF3_SRC     0 PWL(0 {dvdd*0} 16.9u {dvdd*0} 16.902u {dvdd*0} 28.3u {dvdd*0} 28.302u {dvdd*0} 36.2u {dvdd*0} 36.202u {dvdd*1} 42.6u {dvdd*1} 42.602u {dvdd*1})
vcf2      CF2_SRC     0 PWL(0 {dvdd*0} 16.9u {dvdd*0} 16.902u {dvdd*0} 28.3u {dvdd*0} 28.302u {dvdd*1} 36.2u {dvdd*1} 36.202u {dvdd*0} 42.6u {dvdd*0} 42.602u {dvdd*1})
vcf1      CF1_SRC     0 PWL(0 {dvdd*0} 16.9u {dvdd*0} 16.902u {dvdd*1} 28.3u {dvdd*1} 28.302u {dvdd*0} 36.2u {dvdd*0} 36.202u {dvdd*0} 42.6u {dvdd*0} 42.602u {dvdd*1})
vcf0      CF0_SRC     0 PWL(0 {dvdd*1} 16.9u {dvdd*1} 16.902u {dvdd*0} 28.3u {dvdd*0} 28.302u {dvdd*0} 36.2u {dvdd*0} 36.202u {dvdd*0} 42.6u {dvdd*0} 42.602u {dvdd*1})

vvtest    VTEST_SRC   0 PWL(0 {0.8+0.08889}
+ 8.1u {0.8+0.08889} 8.2u {0.8+0.17778}
+ 23.5u {0.8+0.17778} 23.6u {0.8+0.35556}
+ 33.4u {0.8+0.35556} 33.5u {0.8+0.71111}
+ 40.8u {0.8+0.71111} 40.9u {0.8+1.33333})

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b) v(SAFT) v(VTEST) v(VREF) v(xdut.int_out)
+ v(xdut.xcore.xbank_cap_a_aft) v(xdut.xcore.xbank_cap_b_aft)
tran 1n 51.6u
let cds = v(busp) - v(busn)
let test_step = v(VTEST) - v(VREF)

* ----------------------------------------------------------------------------
* Gain and residue of each code
* ----------------------------------------------------------------------------

* The residue is the after cap's shortfall against the integrator output at SAFT fall.

meas tran step_time0 when v(SAFT)=0.6 rise=1
let before_step0 = step_time0 - 10n
meas tran step0 find test_step at=$&before_step0
meas tran end0 when v(xdut.cap_bus_a)=1.5 fall=1
let at0 = end0 - 3n
meas tran read0 find cds at=$&at0
meas tran sample_time0 when v(SAFT)=0.6 fall=1
meas tran held0 find v(xdut.xcore.xbank_cap_a_aft) at=$&sample_time0
meas tran source0 find v(xdut.int_out) at=$&sample_time0
let error0 = 100 * (read0 / step0 / 11.250000 - 1)
let residue0 = 1000 * (held0 - source0)
echo "gain_error_pct = $&error0  (code 1)"
echo "residue_mv = $&residue0  (code 1)"

meas tran step_time1 when v(SAFT)=0.6 rise=2
let before_step1 = step_time1 - 10n
meas tran step1 find test_step at=$&before_step1
meas tran end1 when v(xdut.cap_bus_b)=1.5 fall=2
let at1 = end1 - 3n
meas tran read1 find cds at=$&at1
meas tran sample_time1 when v(SAFT)=0.6 fall=2
meas tran held1 find v(xdut.xcore.xbank_cap_b_aft) at=$&sample_time1
meas tran source1 find v(xdut.int_out) at=$&sample_time1
let error1 = 100 * (read1 / step1 / 5.625000 - 1)
let residue1 = 1000 * (held1 - source1)
echo "gain_error_pct = $&error1  (code 2)"
echo "residue_mv = $&residue1  (code 2)"

meas tran step_time2 when v(SAFT)=0.6 rise=3
let before_step2 = step_time2 - 10n
meas tran step2 find test_step at=$&before_step2
meas tran end2 when v(xdut.cap_bus_a)=1.5 fall=2
let at2 = end2 - 3n
meas tran read2 find cds at=$&at2
meas tran sample_time2 when v(SAFT)=0.6 fall=3
meas tran held2 find v(xdut.xcore.xbank_cap_a_aft) at=$&sample_time2
meas tran source2 find v(xdut.int_out) at=$&sample_time2
let error2 = 100 * (read2 / step2 / 2.812500 - 1)
let residue2 = 1000 * (held2 - source2)
echo "gain_error_pct = $&error2  (code 4)"
echo "residue_mv = $&residue2  (code 4)"

meas tran step_time3 when v(SAFT)=0.6 rise=4
let before_step3 = step_time3 - 10n
meas tran step3 find test_step at=$&before_step3
meas tran end3 when v(xdut.cap_bus_b)=1.5 fall=3
let at3 = end3 - 3n
meas tran read3 find cds at=$&at3
meas tran sample_time3 when v(SAFT)=0.6 fall=4
meas tran held3 find v(xdut.xcore.xbank_cap_b_aft) at=$&sample_time3
meas tran source3 find v(xdut.int_out) at=$&sample_time3
let error3 = 100 * (read3 / step3 / 1.406250 - 1)
let residue3 = 1000 * (held3 - source3)
echo "gain_error_pct = $&error3  (code 8)"
echo "residue_mv = $&residue3  (code 8)"

meas tran step_time4 when v(SAFT)=0.6 rise=5
let before_step4 = step_time4 - 10n
meas tran step4 find test_step at=$&before_step4
meas tran end4 when v(xdut.cap_bus_a)=1.5 fall=3
let at4 = end4 - 3n
meas tran read4 find cds at=$&at4
meas tran sample_time4 when v(SAFT)=0.6 fall=5
meas tran held4 find v(xdut.xcore.xbank_cap_a_aft) at=$&sample_time4
meas tran source4 find v(xdut.int_out) at=$&sample_time4
let error4 = 100 * (read4 / step4 / 0.750000 - 1)
let residue4 = 1000 * (held4 - source4)
echo "gain_error_pct = $&error4  (code 15)"
echo "residue_mv = $&residue4  (code 15)"

rusage time
.endc
.end
