* ----------------------------------------------------------------------------
* startup.sp  AVDD ramp with DVDD absent, then DVDD
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/startup_record.inc
.include channel_bench.inc
.include channel_replay.inc

* No frame starts in the run. The record of startup_schedule.sv releases RST_N after DVDD is
* up, and every other sequencer pin stays low.
vpixel    PIXEL     0 0
vvtest    VTEST_SRC 0 2.8

* ----------------------------------------------------------------------------
* Supply ramps
* ----------------------------------------------------------------------------

* AVDD ramps over 0.1 to 1.1 us, DVDD stays at 0 V until 6 us and ramps to 7 us.
vavdd_ramp AVDD_PIN AVDD_DEC PWL(0 {-vdd} 0.1u {-vdd} 1.1u 0)
vdvdd_ramp DVDD_PIN DVDD_DEC PWL(0 {-dvdd} 6u {-dvdd} 7u 0)

* ----------------------------------------------------------------------------
* Bias generator with mirror loads
* ----------------------------------------------------------------------------

* A second bias generator on the same AVDD, each output loaded by a diode PMOS as in the
* blocks that take it, gives the bias current through an ammeter.
xbias_alone AVDD 0 SINK_INT SINK_CAS SINK_FOLN SINK_FOLP bias_generator
vsink_int   LOAD_INT  SINK_INT  0
vsink_cas   LOAD_CAS  SINK_CAS  0
vsink_foln  LOAD_FOLN SINK_FOLN 0
vsink_folp  LOAD_FOLP SINK_FOLP 0
xload_int LOAD_INT  LOAD_INT  AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas LOAD_CAS  LOAD_CAS  AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_foln LOAD_FOLN LOAD_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp LOAD_FOLP LOAD_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u

* ----------------------------------------------------------------------------
* Bias generator started from zero current
* ----------------------------------------------------------------------------

* A third bias generator has AVDD up from the start and leaves the operating point with both
* mirror rails held at their zero-current levels, so only its start-up circuit can bring it up.
vavdd_up   AVDD_UP_SRC 0 {vdd}
ravdd_up   AVDD_UP_SRC AVDD_UP 0.5
xbias_zero AVDD_UP 0 ZERO_INT ZERO_CAS ZERO_FOLN ZERO_FOLP bias_generator
vzero_int  ZLOAD_INT ZERO_INT 0
xzload_int  ZLOAD_INT  ZLOAD_INT  AVDD_UP AVDD_UP sg13_hv_pmos w=10u l=2u
xzload_cas  ZERO_CAS   ZERO_CAS   AVDD_UP AVDD_UP sg13_hv_pmos w=10u l=2u
xzload_foln ZERO_FOLN  ZERO_FOLN  AVDD_UP AVDD_UP sg13_hv_pmos w=10u l=2u
xzload_folp ZERO_FOLP  ZERO_FOLP  AVDD_UP AVDD_UP sg13_hv_pmos w=10u l=2u
.ic v(xbias_zero.vn)=0 v(xbias_zero.vp)={vdd}

* Trapezoidal integration with a 2 ns step limit and a tight truncation error. With the filter's
* C1 the ramp stopped on "timestep too small" at a buffer input under gear integration at every
* corner, and without the step limit at ff, 0 C. With the default trtol it stopped there again at
* fast_hot once the bias generator had no start-up path, which voided the planted fault's run.
.options method=trap trtol=1
.tran 10n {stop} 0 2n

.control
set num_threads=1
save i(vzero_int) i(vsink_int) i(vsink_foln) i(vtest_pin) i(vref_pin) i(vbusn_pin) i(vbusp_pin) i(vavdd_ramp) v(AVDD)
run

* ----------------------------------------------------------------------------
* Final bias currents
* ----------------------------------------------------------------------------

* Each copy's final current is its mean over the last 0.5 us of the run, 7.4 us after the AVDD
* ramp ends. An operating point of this deck put the zero-current copy 1.7 % below the same
* copy's steady transient current at typical, with equal node voltages, so it is not used.
meas tran final_int  avg i(vsink_int) from=8.5u to=9u
meas tran final_zero avg i(vzero_int) from=8.5u to=9u
let final = abs(final_int)
let final_ua = 1e6 * final
echo "bias_current_ua = $&final_ua  (AVDD ramp, end of run)"

* ----------------------------------------------------------------------------
* Bias settling after the AVDD ramp and from zero current
* ----------------------------------------------------------------------------

* The last time outside 2 % of the final current, up to the start of its mean, sets settle_us,
* and the error is also printed at the limit, 5 us after the ramp ends. The final current must lie
* within 5 to 15 uA of the 10 uA design, or the bias has not started and settle_us prints 1000 us.
let started = (final gt 5e-6) & (final lt 15e-6)
let last_time = 8.5u

let error_int = abs(abs(i(vsink_int)) - final) / final - 0.02
let last_int = vecmax(time * (error_int gt 0) * (time le last_time))
let settle = 1e6 * (last_int - 1.1u)
let settle_us = (settle * (settle gt 0)) * started + 1000 * (1 - started)
echo "settle_us = $&settle_us  (AVDD ramp)"
meas tran limit_int find i(vsink_int) at=6.1u
let limit_error = 100 * abs(abs(limit_int) - final) / final
echo "limit_error_pct = $&limit_error  (AVDD ramp, 5 us after the ramp)"

let final_alone = abs(final_zero)
let started_zero = (final_alone gt 5e-6) & (final_alone lt 15e-6)
let error_zero = abs(abs(i(vzero_int)) - final_alone) / final_alone - 0.02
let last_zero = vecmax(time * (error_zero gt 0) * (time le last_time))
let settle_zero = 1e6 * last_zero
let settle_zero_us = settle_zero * started_zero + 1000 * (1 - started_zero)
echo "settle_us = $&settle_zero_us  (from zero current, AVDD up)"
meas tran limit_zero find i(vzero_int) at=5u
let limit_zero_error = 100 * abs(abs(limit_zero) - final_alone) / final_alone
let zero_ua = 1e6 * final_alone
echo "bias_current_ua = $&zero_ua  (from zero current, end of run)"
echo "limit_error_pct = $&limit_zero_error  (from zero current, at 5 us)"

* ----------------------------------------------------------------------------
* Currents while DVDD is absent
* ----------------------------------------------------------------------------

* VTEST sits 2 V above VREF, so a closed pair of plate switches would show here. The currents are
* means over the window, because trapezoidal integration rings by a few nA from step to step in the
* current of the 5 pF bus loads while their mean stays at a few pA.
meas tran test_mean avg i(vtest_pin) from=2u to=5.9u
meas tran busn_mean avg i(vbusn_pin) from=2u to=5.9u
meas tran busp_mean avg i(vbusp_pin) from=2u to=5.9u
meas tran avdd_idle avg i(vavdd_ramp) from=4u to=5.9u
let test_na = 1e9 * abs(test_mean)
let bus_na = 1e9 * (abs(busn_mean) + abs(busp_mean))
let idle_ua = -1e6 * avdd_idle
echo "vtest_current_na = $&test_na  (DVDD absent)"
echo "bus_current_na = $&bus_na  (DVDD absent)"
echo "avdd_current_ua = $&idle_ua  (DVDD absent)"
rusage time
.endc
.end
