* ----------------------------------------------------------------------------
* power.sp  whole channel, supply power over one frame
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/power_record.inc
.include channel_bench.inc
.include channel_replay.inc
.include channel_static.inc

* The chain bench's frame on A from periodic_schedule.sv, whose record gives the IRST rises
* start0 and start1 that bound it and the SAFT rise track0.
.param vtest_step=0
.csparam start0={start0} start1={start1}

* One pC in the frame, 0.5 us after the after caps start to track, so the integrator and the
* followers swing as in use
vpixel PIXEL 0 PWL(0 0 {track0+0.5u} 0 {track0+0.7u} -1)

.tran 10n {stop}

.control
set num_threads=1
save v(AVDD) v(DVDD) i(vavdd_ripple) i(vdvdd_ripple)
run

* ----------------------------------------------------------------------------
* Average over the frame
* ----------------------------------------------------------------------------

* The frame holds one readout slot of the other set.
let supply = v(AVDD) * (-i(vavdd_ripple)) + v(DVDD) * (-i(vdvdd_ripple))
let analog = v(AVDD) * (-i(vavdd_ripple))
let logic = v(DVDD) * (-i(vdvdd_ripple))
meas tran supply_w avg supply from=$&start0 to=$&start1
meas tran analog_w avg analog from=$&start0 to=$&start1
meas tran logic_w avg logic from=$&start0 to=$&start1
let supply_mw = 1000 * supply_w
let avdd_mw = 1000 * analog_w
let dvdd_mw = 1000 * logic_w
echo "supply_power_mw = $&supply_mw"
echo "avdd_power_mw = $&avdd_mw"
echo "dvdd_power_mw = $&dvdd_mw"

* The sequencer's model draws nothing, so its power is an estimate from its synthesised
* netlist, which the post script adds to this supply power to make power_mw.
echo "supply_w $&supply_w" > power.txt
rusage time
.endc
.end
