* ----------------------------------------------------------------------------
* linearity.sp  whole channel, 0 to 3 pC at the 2 pF setting
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/linearity_record.inc
.include channel_bench.inc
.include channel_replay.inc
.include channel_static.inc

* Eleven frames of periodic_schedule.sv, whose record gives the times startN of each IRST
* rise and trackN of each SAFT rise.
.param vtest_step=0

* ----------------------------------------------------------------------------
* Pixel charge
* ----------------------------------------------------------------------------

* Frames 0 to 9 run on A and B in turn and carry 1.5, 0.5, 3, 0, 0, 0, 0, 2.5, 2 and 1 pC. The
* order is shuffled so that what a set keeps of its previous frame is no straight line in the
* charge, and each set has zero frames for its pedestal. Frame 4 follows the full-scale frame
* on A, and frame 6, the next on A, is its baseline for the lag. Both are acquired while an
* empty B frame is read, since a read of the other set moves the acquiring one slightly. Each charge arrives 0.5 us after the
* after caps start to track, and the pixel source returns to zero while the next frame's
* integrator is in reset.
.param arrival=0.5u
vpixel PIXEL 0 PWL(0 0
+ {track0+arrival} 0 {track0+arrival+0.2u} -1.5 {start1+0.2u} -1.5 {start1+0.4u} 0
+ {track1+arrival} 0 {track1+arrival+0.2u} -0.5 {start2+0.2u} -0.5 {start2+0.4u} 0
+ {track2+arrival} 0 {track2+arrival+0.2u} -3 {start3+0.2u} -3 {start3+0.4u} 0
+ {track7+arrival} 0 {track7+arrival+0.2u} -2.5 {start8+0.2u} -2.5 {start8+0.4u} 0
+ {track8+arrival} 0 {track8+arrival+0.2u} -2 {start9+0.2u} -2 {start9+0.4u} 0
+ {track9+arrival} 0 {track9+arrival+0.2u} -1 {start10+0.2u} -1 {start10+0.4u} 0)

.tran 10n {stop}

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b)
run
let cds = v(busp) - v(busn)

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* The read of frame k is taken 3 ns before its capacitor leaves the bus in frame k + 1.
meas tran end0 when v(xdut.cap_bus_a)=1.5 fall=1
let at0 = end0 - 3n
meas tran read0 find cds at=$&at0
meas tran end1 when v(xdut.cap_bus_b)=1.5 fall=2
let at1 = end1 - 3n
meas tran read1 find cds at=$&at1
meas tran end2 when v(xdut.cap_bus_a)=1.5 fall=2
let at2 = end2 - 3n
meas tran read2 find cds at=$&at2
meas tran end3 when v(xdut.cap_bus_b)=1.5 fall=3
let at3 = end3 - 3n
meas tran read3 find cds at=$&at3
meas tran end4 when v(xdut.cap_bus_a)=1.5 fall=3
let at4 = end4 - 3n
meas tran read4 find cds at=$&at4
meas tran end5 when v(xdut.cap_bus_b)=1.5 fall=4
let at5 = end5 - 3n
meas tran read5 find cds at=$&at5
meas tran end6 when v(xdut.cap_bus_a)=1.5 fall=4
let at6 = end6 - 3n
meas tran read6 find cds at=$&at6
meas tran end7 when v(xdut.cap_bus_b)=1.5 fall=5
let at7 = end7 - 3n
meas tran read7 find cds at=$&at7
meas tran end8 when v(xdut.cap_bus_a)=1.5 fall=5
let at8 = end8 - 3n
meas tran read8 find cds at=$&at8
meas tran end9 when v(xdut.cap_bus_b)=1.5 fall=6
let at9 = end9 - 3n
meas tran read9 find cds at=$&at9

* What set A keeps two frames after full scale
let lag = 1000 * (read4 - read6)
echo "lag_mv = $&lag"

echo "charge set cds" > linearity.txt
echo "1.5e-12 0 $&read0" >> linearity.txt
echo "5e-13 1 $&read1" >> linearity.txt
echo "3e-12 0 $&read2" >> linearity.txt
echo "0 1 $&read3" >> linearity.txt
echo "0 0 $&read4" >> linearity.txt
echo "0 1 $&read5" >> linearity.txt
echo "0 0 $&read6" >> linearity.txt
echo "2.5e-12 1 $&read7" >> linearity.txt
echo "2e-12 0 $&read8" >> linearity.txt
echo "1e-12 1 $&read9" >> linearity.txt
rusage time
.endc
.end
