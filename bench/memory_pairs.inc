* ----------------------------------------------------------------------------
* memory_pairs.inc  supplies, four readout pairs and the memory reads
* ----------------------------------------------------------------------------

* Shared by the channel's memory bench and the drawn core's.

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

* Decoupled supplies, then package and bond wire at the pins
vavdd     AVDD_SRC 0 {vdd}
ravdd     AVDD_SRC AVDD_DEC 0.5
cavdd     AVDD_DEC 0 100n
rpin_avdd AVDD_DEC AVDD 0.5
vdvdd     DVDD_SRC 0 {dvdd}
rdvdd     DVDD_SRC DVDD_DEC 0.5
cdvdd     DVDD_DEC 0 100n
rpin_dvdd DVDD_DEC DVDD 0.5

* ----------------------------------------------------------------------------
* Four pairs
* ----------------------------------------------------------------------------

* Low and high previous levels, each under a read of 0 V and 1.5 V and of 0.75 V
xpair1 AVDD DVDD BUSN1 BUSP1 readout_pair previous=0.8 before=0.8  after=2.3
xpair2 AVDD DVDD BUSN2 BUSP2 readout_pair previous=2.3 before=0.8  after=2.3
xpair3 AVDD DVDD BUSN3 BUSP3 readout_pair previous=0.8 before=1.55 after=1.55
xpair4 AVDD DVDD BUSN4 BUSP4 readout_pair previous=2.3 before=1.55 after=1.55

* The extracted cores' parasitic network makes the matrix factor most of the run's time with the
* default solver. KLU factors it about thirty times faster.
.options klu

.control
set num_threads=1
save v(busn1) v(busp1) v(busn2) v(busp2) v(busn3) v(busp3) v(busn4) v(busp4)
tran 1n 600n

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* Read 3 ns before the tested caps leave the bus. Pairs 1 and 3 follow a previous channel at
* 0 V of signal, pairs 2 and 4 one at 1.5 V.
meas tran low_after_low   find v(busn1) at=577n
meas tran low_after_high  find v(busn2) at=577n
meas tran high_after_low  find v(busp1) at=577n
meas tran high_after_high find v(busp2) at=577n
meas tran mid_n_after_low  find v(busn3) at=577n
meas tran mid_n_after_high find v(busn4) at=577n
meas tran mid_p_after_low  find v(busp3) at=577n
meas tran mid_p_after_high find v(busp4) at=577n

let error_low  = 1000 * (low_after_high - low_after_low)
let error_high = 1000 * (high_after_high - high_after_low)
let error_mid_n = 1000 * (mid_n_after_high - mid_n_after_low)
let error_mid_p = 1000 * (mid_p_after_high - mid_p_after_low)
echo "error_mv = $&error_low  (read 0 V, BUSN)"
echo "error_mv = $&error_mid_n  (read 0.75 V, BUSN)"
echo "error_mv = $&error_mid_p  (read 0.75 V, BUSP)"
echo "error_mv = $&error_high  (read 1.5 V, BUSP)"
rusage time
.endc
.end
