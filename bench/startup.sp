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

* Trapezoidal integration with a 2 ns step limit. With the filter's C1 the ramp stopped on
* "timestep too small" at a buffer input under gear integration at every corner, and without
* the step limit at ff, 0 C.
.options method=trap
.tran 10n {stop} 0 2n

.control
set num_threads=1
save i(vzero_int) i(vsink_int) i(vsink_foln) i(vtest_pin) i(vref_pin) i(vbusn_pin) i(vbusp_pin) i(vavdd_ramp) v(AVDD)
run

* ----------------------------------------------------------------------------
* Bias settling after the AVDD ramp and from zero current
* ----------------------------------------------------------------------------

* The last time outside 2 % of the final current sets settle_us. The final current must lie
* within 5 to 15 uA of the 10 uA design, or the bias has not started and settle_us prints 1000 us.
meas tran final_int find i(vsink_int) at=5.9u
let error_int = abs(i(vsink_int) - final_int) / abs(final_int) - 0.02
let last_int = vecmax(time * (error_int gt 0) * (time le 5.9u))
let settle = 1e6 * (last_int - 1.1u)
let started = (abs(final_int) gt 5e-6) & (abs(final_int) lt 15e-6)
let settle_us = (settle * (settle gt 0)) * started + 1000 * (1 - started)
echo "settle_us = $&settle_us  (AVDD ramp)"
let bias_ua = 1e6 * abs(final_int)
echo "bias_current_ua = $&bias_ua  (AVDD ramp)"

meas tran final_zero find i(vzero_int) at=5.9u
let error_zero = abs(i(vzero_int) - final_zero) / abs(final_zero) - 0.02
let last_zero = vecmax(time * (error_zero gt 0) * (time le 5.9u))
let settle_zero = 1e6 * last_zero
let started_zero = (abs(final_zero) gt 5e-6) & (abs(final_zero) lt 15e-6)
let settle_zero_us = settle_zero * started_zero + 1000 * (1 - started_zero)
echo "settle_us = $&settle_zero_us  (from zero current, AVDD up)"
let zero_ua = 1e6 * abs(final_zero)
echo "bias_current_ua = $&zero_ua  (from zero current, AVDD up)"

* ----------------------------------------------------------------------------
* Currents while DVDD is absent
* ----------------------------------------------------------------------------

* VTEST sits 2 V above VREF, so a closed pair of plate switches would show here.
let test_current = abs(i(vtest_pin))
let bus_current = abs(i(vbusn_pin)) + abs(i(vbusp_pin))
meas tran test_peak max test_current from=2u to=5.9u
meas tran bus_peak  max bus_current  from=2u to=5.9u
meas tran avdd_idle avg i(vavdd_ramp) from=4u to=5.9u
let test_ua = 1e6 * test_peak
let bus_ua = 1e6 * bus_peak
let idle_ua = -1e6 * avdd_idle
echo "vtest_current_ua = $&test_ua  (DVDD absent)"
echo "bus_current_ua = $&bus_ua  (DVDD absent)"
echo "avdd_current_ua = $&idle_ua  (DVDD absent)"
rusage time
.endc
.end
