* ----------------------------------------------------------------------------
* settle.sp  bus settling after 1.5 V steps up and down
* ----------------------------------------------------------------------------

.include ../netlist/readout_core.spice
.include control.inc
.include pair_drive_channel.inc
.include readout_pair.inc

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
* Two pairs
* ----------------------------------------------------------------------------

* A 1.5 V step up on BUSP of pair 1 and down on BUSN of pair 2
xpair1 AVDD DVDD BUSN1 BUSP1 readout_pair previous=0.8 before=0.8  after=2.3
xpair2 AVDD DVDD BUSN2 BUSP2 readout_pair previous=2.3 before=0.8  after=2.3

* The extracted cores' parasitic network makes the matrix factor most of the run's time with the
* default solver. KLU factors it about thirty times faster.
.options klu

.control
set num_threads=1
save v(busn1) v(busp1) v(busn2) v(busp2) v(xpair1.xdevice.xbank_cap_a_aft) v(xpair2.xdevice.xbank_cap_a_bef)
tran 1n 600n

* ----------------------------------------------------------------------------
* Waveforms for the settling figure
* ----------------------------------------------------------------------------

* settle_ns comes from these waveforms, with the slot start at 330 ns and the read at 577 ns. The
* final value of each step is the read of the same cap level where the bus already started at
* that level, in the other pair.
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(busp1) v(busn2) v(busp2) v(busn1)

* ----------------------------------------------------------------------------
* Slew and residue of the precharge
* ----------------------------------------------------------------------------

meas tran up_start   when v(busp1)=1.1 rise=1 from=330n
meas tran up_end     when v(busp1)=2.0 rise=1 from=330n
meas tran down_start when v(busn2)=2.0 fall=1 from=330n
meas tran down_end   when v(busn2)=1.1 fall=1 from=330n
let slew_up   = 0.9e-6 / (up_end - up_start)
let slew_down = 0.9e-6 / (down_end - down_start)
echo "slew_v_per_us = $&slew_up  (rising)"
echo "slew_v_per_us = $&slew_down  (falling)"

meas tran bus_up     find v(busp1) at=508n
meas tran cap_up     find v(xpair1.xdevice.xbank_cap_a_aft) at=508n
meas tran bus_down   find v(busn2) at=508n
meas tran cap_down   find v(xpair2.xdevice.xbank_cap_a_bef) at=508n
let residue_up   = 1000 * (bus_up - cap_up)
let residue_down = 1000 * (bus_down - cap_down)
echo "residue_mv = $&residue_up  (end of precharge, rising)"
echo "residue_mv = $&residue_down  (end of precharge, falling)"
rusage time
.endc
.end
