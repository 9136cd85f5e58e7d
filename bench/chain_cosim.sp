* ----------------------------------------------------------------------------
* chain_cosim.sp  chain frames with the sequencer co-simulated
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

* The times of periodic_schedule.sv, which the chain bench replays: IRST rises every 9.4 us,
* SBEF falls 3.9 us after it, SAFT rises 0.1 us later and the pixel charge comes 0.5 us after that.
.param t0=0.5u tf=9.4u
.param t_sbef=3.9u t_saft=4.0u t_read=1.2u t_charge=4.5u t_cds=5u
.param cf_code=15 bw_code=0 test_code=0 vtest_step=0

* ----------------------------------------------------------------------------
* Pixel charge
* ----------------------------------------------------------------------------

* Frames 0 and 1 carry 1 pC each, on A and then on B, and frame 2 only reads B. The pixel
* source returns to zero while the next frame's integrator is in reset. The lag after a
* full-scale frame is read in the linearity bench, whose frames are replayed.
vpixel PIXEL 0 PWL(0 0
+ {t0+0*tf+t_charge} 0 {t0+0*tf+t_charge+0.2u} -1 {t0+1*tf+0.2u} -1 {t0+1*tf+0.4u} 0
+ {t0+1*tf+t_charge} 0 {t0+1*tf+t_charge+0.2u} -1 {t0+2*tf+0.2u} -1 {t0+2*tf+0.4u} 0)

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b) i(vref_pin)
tran 1n 21.3u
let cds = v(busp) - v(busn)

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* Each read is taken 3 ns before its capacitor leaves the bus.
meas tran end_a1 when v(xdut.cap_bus_a)=1.5 fall=1
meas tran end_b2 when v(xdut.cap_bus_b)=1.5 fall=2
let at_a1 = end_a1 - 3n
let at_b2 = end_b2 - 3n
meas tran read_a1 find cds at=$&at_a1
meas tran read_b2 find cds at=$&at_b2

* Charge into VREF over the slot that reads set A
let slot_start = end_a1 - 260n
meas tran vref_charge integ i(vref_pin) from=$&slot_start to=$&end_a1

echo "cds_out_v = $&read_a1  (set A)"
echo "cds_out_v = $&read_b2  (set B)"
let vref_fc = 1e15 * vref_charge
echo "vref_charge_fc = $&vref_fc"
rusage time
.endc
.end
