* ----------------------------------------------------------------------------
* chain.sp  whole channel, pipelined frames on A and B
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../netlist/channel.spice
.include channel_bench.inc
.include channel_pins.inc
.include channel_frames.inc
.include channel_static.inc

* ----------------------------------------------------------------------------
* Frame timing
* ----------------------------------------------------------------------------

.param t0=0.5u tf=8.5u
.param t_sbef=3u t_saft=3.1u t_read=1.2u t_charge=3.6u t_cds=5u
.param cf_code=15 bw_code=0 test_code=0 vtest_step=0

* ----------------------------------------------------------------------------
* Pixel charge
* ----------------------------------------------------------------------------

* Frames 0 to 7 carry 1, 1, 3, 0, 0, 0, 0, 0 pC. The pixel source returns to zero while the
* next frame's integrator is in reset.
vpixel PIXEL 0 PWL(0 0
+ {t0+0*tf+t_charge} 0 {t0+0*tf+t_charge+0.2u} -1 {t0+1*tf+0.2u} -1 {t0+1*tf+0.4u} 0
+ {t0+1*tf+t_charge} 0 {t0+1*tf+t_charge+0.2u} -1 {t0+2*tf+0.2u} -1 {t0+2*tf+0.4u} 0
+ {t0+2*tf+t_charge} 0 {t0+2*tf+t_charge+0.2u} -3 {t0+3*tf+0.2u} -3 {t0+3*tf+0.4u} 0)

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b) i(vref_pin)
tran 1n 62u
let cds = v(busp) - v(busn)

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* Each read is taken 3 ns before its capacitor leaves the bus.
meas tran end_a1 when v(xdut.cap_bus_a)=1.5 fall=1
meas tran end_b2 when v(xdut.cap_bus_b)=1.5 fall=2
meas tran end_a2 when v(xdut.cap_bus_a)=1.5 fall=2
meas tran end_a3 when v(xdut.cap_bus_a)=1.5 fall=3
meas tran end_a4 when v(xdut.cap_bus_a)=1.5 fall=4
let at_a1 = end_a1 - 3n
let at_b2 = end_b2 - 3n
let at_a2 = end_a2 - 3n
let at_a3 = end_a3 - 3n
let at_a4 = end_a4 - 3n
meas tran read_a1 find cds at=$&at_a1
meas tran read_b2 find cds at=$&at_b2
meas tran read_a2 find cds at=$&at_a2
meas tran read_a3 find cds at=$&at_a3
meas tran read_a4 find cds at=$&at_a4

* Charge into VREF over the slot that reads full scale
let slot_start = end_a2 - 260n
meas tran vref_charge integ i(vref_pin) from=$&slot_start to=$&end_a2

echo "cds_out_v = $&read_a1  (set A)"
echo "cds_out_v = $&read_b2  (set B)"
let full_scale = read_a2
echo "full_scale_v = $&full_scale"
let lag = 1000 * (read_a3 - read_a4)
echo "lag_mv = $&lag"
let vref_fc = 1e15 * vref_charge
echo "vref_charge_fc = $&vref_fc"
rusage time
.endc
.end
