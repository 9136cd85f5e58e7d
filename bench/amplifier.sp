* ----------------------------------------------------------------------------
* amplifier.sp  integrator amplifier gain against output level
* ----------------------------------------------------------------------------

* Each copy holds its output at LEVEL through a 1 PH choke in series with a level shift, so the
* loop is closed at DC and open from well below the sweep. The inverting input is held at AC
* ground by 1 F, and the AC signal enters at the reference input.
.subckt open_loop AVDD level=0.8

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u

vref   REF 0 DC 0.8 AC 1
xamplifier AVDD 0 REF SUM OUT IB_INT IB_CAS integrator_amplifier

vshift OUT SHIFTED {level-0.8}
lservo SHIFTED SUM 1e15
cground SUM 0 1

* Filter input and one sample cap, as in use
cload  OUT 0 10p

.ends open_loop

* ----------------------------------------------------------------------------
* Output levels over the range
* ----------------------------------------------------------------------------

vavdd  AVDD 0 {vdd}

xlevel_075 AVDD open_loop level=0.75
xlevel_120 AVDD open_loop level=1.2
xlevel_165 AVDD open_loop level=1.65
xlevel_210 AVDD open_loop level=2.1
xlevel_252 AVDD open_loop level=2.52

.control
set num_threads=1
ac dec 10 1 100

* ----------------------------------------------------------------------------
* DC gain at 1 Hz
* ----------------------------------------------------------------------------

let gain_075 = db(v(xlevel_075.out) / v(xlevel_075.ref))
let gain_120 = db(v(xlevel_120.out) / v(xlevel_120.ref))
let gain_165 = db(v(xlevel_165.out) / v(xlevel_165.ref))
let gain_210 = db(v(xlevel_210.out) / v(xlevel_210.ref))
let gain_252 = db(v(xlevel_252.out) / v(xlevel_252.ref))
meas ac a075 find gain_075 at=1
meas ac a120 find gain_120 at=1
meas ac a165 find gain_165 at=1
meas ac a210 find gain_210 at=1
meas ac a252 find gain_252 at=1
echo "amplifier_gain_db = $&a075  (output 0.75 V)"
echo "amplifier_gain_db = $&a120  (output 1.2 V)"
echo "amplifier_gain_db = $&a165  (output 1.65 V)"
echo "amplifier_gain_db = $&a210  (output 2.1 V)"
echo "amplifier_gain_db = $&a252  (output 2.52 V)"

* ----------------------------------------------------------------------------
* Operating point check
* ----------------------------------------------------------------------------

* A copy whose output missed its level would report a gain that belongs to another level.
op
let miss_075 = 1000 * (v(xlevel_075.out) - 0.75)
let miss_252 = 1000 * (v(xlevel_252.out) - 2.52)
echo "level_error_mv = $&miss_075  (output 0.75 V)"
echo "level_error_mv = $&miss_252  (output 2.52 V)"
let offset_mv = 1000 * (v(xlevel_165.sum) - 0.8)
echo "input_offset_mv = $&offset_mv  (output 1.65 V)"
rusage time
.endc
.end
