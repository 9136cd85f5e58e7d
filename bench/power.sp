* ----------------------------------------------------------------------------
* power.sp  whole channel, supply power over one frame
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../netlist/channel.spice
.include channel_bench.inc
.include channel_frames.inc
.include channel_static.inc

* The frame of the chain bench, from the first IRST rise to the next
.param t0=0.5u tf=8.5u
.param t_sbef=3u t_saft=3.1u t_read=1.2u t_charge=3.6u t_cds=5u
.param cf_code=15 bw_code=0 test_code=0 vtest_step=0

* One pC in the frame, so the integrator and the followers swing as in use
vpixel PIXEL 0 PWL(0 0 {t0+t_charge} 0 {t0+t_charge+0.2u} -1)

.control
set num_threads=1
save v(AVDD) v(DVDD) i(vavdd_ripple) i(vdvdd_ripple)
tran 1n 9.1u

* ----------------------------------------------------------------------------
* Average over the frame
* ----------------------------------------------------------------------------

* The frame holds one readout slot of the other set.
let supply = v(AVDD) * (-i(vavdd_ripple)) + v(DVDD) * (-i(vdvdd_ripple))
let analog = v(AVDD) * (-i(vavdd_ripple))
let logic = v(DVDD) * (-i(vdvdd_ripple))
meas tran supply_w avg supply from=0.5u to=9u
meas tran analog_w avg analog from=0.5u to=9u
meas tran logic_w avg logic from=0.5u to=9u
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
