* ----------------------------------------------------------------------------
* chain.sp  whole channel, pipelined frames on A and B
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/chain_record.inc
.include channel_bench.inc
.include channel_replay.inc
.include channel_static.inc

* Three frames of periodic_schedule.sv, whose record gives the times startN of each IRST rise
* and trackN of each SAFT rise.
.param vtest_step=0

* ----------------------------------------------------------------------------
* Pixel charge
* ----------------------------------------------------------------------------

* Frames 0 and 1 carry 1 pC each, on A and then on B, 0.5 us after the after caps start to
* track. The pixel source returns to zero while the next frame's integrator is in reset.
.param arrival=0.5u
vpixel PIXEL 0 PWL(0 0
+ {track0+arrival} 0 {track0+arrival+0.2u} -1 {start1+0.2u} -1 {start1+0.4u} 0
+ {track1+arrival} 0 {track1+arrival+0.2u} -1 {start2+0.2u} -1 {start2+0.4u} 0)

.tran 10n {stop}

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b) i(vref_pin)
run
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
