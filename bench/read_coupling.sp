* ----------------------------------------------------------------------------
* read_coupling.sp  acquisition of one set while the other reads full scale
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/coupling_record.inc
.include channel_bench.inc
.include channel_replay.inc
.include channel_static.inc

* Three frames of coupling_schedule.sv at code 1 (133 fF). Set A of xdut takes full scale in
* frame 0, set A of xzero takes none, and both channels acquire a zero-charge frame on B in
* frame 1 while A is read. Frame 2 reads B.
.param vtest_step=0

* ----------------------------------------------------------------------------
* Second channel
* ----------------------------------------------------------------------------

xzero AVDD DVDD 0 IN_ZERO VREF VPRE VTEST BUSN_ZERO BUSP_ZERO
+ L_INT_RESET_N L_FILT_RESET_N L_CF_SEL3 L_CF_SEL2 L_CF_SEL1 L_CF_SEL0
+ L_BW_BYPASS2 L_BW_BYPASS1 L_BW_BYPASS0 L_ACQ_A_BEF L_ACQ_A_AFT L_ACQ_B_BEF
+ L_ACQ_B_AFT L_FOL_RESET_N L_FOL_SEL_A L_FOL_SEL_B L_FOL_BUS L_CAP_BUS_A
+ L_CAP_BUS_B L_PLATE_TEST L_PLATE_REF_N channel_driven

cpixel_zero     IN_ZERO_LINE 0 1p
cline_zero      IN_ZERO_LINE 0 30p
rline_zero      IN_ZERO_LINE IN_ZERO 1k
cbusn_zero_idle BUSN_ZERO 0 3p
cbusn_zero_adc  BUSN_ZERO 0 2p
cbusp_zero_idle BUSP_ZERO 0 3p
cbusp_zero_adc  BUSP_ZERO 0 2p

.ic v(BUSN_ZERO)=0 v(BUSP_ZERO)=0
+ v(xzero.xcore.xbank_cap_a_bef)=0 v(xzero.xcore.xbank_cap_a_aft)=0
+ v(xzero.xcore.xbank_cap_b_bef)=0 v(xzero.xcore.xbank_cap_b_aft)=0

* ----------------------------------------------------------------------------
* Pixel charge and the other channels on the bus
* ----------------------------------------------------------------------------

* 0.22 pC into xdut in frame 0, which A reads as 1.4 to 1.5 V at 133 fF (1.36 V at slow_cold)
.param arrival=0.5u charge=0.22
vpixel PIXEL 0 PWL(0 0
+ {track0+arrival} 0 {track0+arrival+0.2u} {-charge} {start1+0.2u} {-charge} {start1+0.4u} 0)

* Fifteen channels share each bus, so the B read follows another channel's read, not the A
* read of frame 1. A bench drive stands in for that channel and sets both buses to 0.8 V
* before the B read, so the two channels' B reads start from one bus level.
.param settle_start={start2+600n}
vequal EQUAL 0 PWL(0 0 {settle_start} 0 {settle_start+1n} 1 {settle_start+100n} 1 {settle_start+101n} 0)
bequal_n      BUSN      0 I = (v(BUSN) - 0.8) / 100 * v(EQUAL)
bequal_p      BUSP      0 I = (v(BUSP) - 0.8) / 100 * v(EQUAL)
bequal_zero_n BUSN_ZERO 0 I = (v(BUSN_ZERO) - 0.8) / 100 * v(EQUAL)
bequal_zero_p BUSP_ZERO 0 I = (v(BUSP_ZERO) - 0.8) / 100 * v(EQUAL)

.tran 10n {stop}

.control
set num_threads=1
save v(busp) v(busn) v(busp_zero) v(busn_zero) v(xdut.cap_bus_a) v(xdut.cap_bus_b)
run
let cds = v(busp) - v(busn)
let cds_zero = v(busp_zero) - v(busn_zero)

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* Each read is taken 3 ns before its capacitor leaves the bus.
meas tran end_a1 when v(xdut.cap_bus_a)=1.5 fall=1
meas tran end_b2 when v(xdut.cap_bus_b)=1.5 fall=2
let at_a1 = end_a1 - 3n
let at_b2 = end_b2 - 3n
meas tran full_a1 find cds at=$&at_a1
meas tran zero_a1 find cds_zero at=$&at_a1
meas tran full_b2 find cds at=$&at_b2
meas tran zero_b2 find cds_zero at=$&at_b2

let shift = 1000 * (full_b2 - zero_b2)
echo "read_full_v = $&full_a1  (set A, frame 0)"
echo "read_zero_v = $&zero_a1  (set A, frame 0)"
echo "acquisition_shift_mv = $&shift  (set B, frame 1)"
rusage time
.endc
.end
