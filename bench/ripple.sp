* ----------------------------------------------------------------------------
* ripple.sp  whole channel, square ripple on one supply
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include ../build/netlist/channel_driven.spice
.include ../build/ripple_record.inc

* The 21 buffer inputs replay the sequencer's own outputs for these frames, recorded from
* rtl/sequencer.sv by ripple_schedule.sv, so the transient needs no 1 ns step limit. The
* buffers and shifters are the channel's own, on the rippled supplies.

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vavdd     AVDD_SRC 0 {vdd}
ravdd     AVDD_SRC AVDD_DEC 0.5
cavdd     AVDD_DEC 0 100n
vdvdd     DVDD_SRC 0 {dvdd}
rdvdd     DVDD_SRC DVDD_DEC 0.5
cdvdd     DVDD_DEC 0 100n

* Package and bond wire, with each ripple source (below) on the chip side of its decoupling
rpin_avdd AVDD_PIN AVDD 0.5
rpin_dvdd DVDD_PIN DVDD 0.5
rpin_vss  VSS_PIN  VSS  0.5

vvref     VREF_SRC 0 0.8
rvref     VREF_SRC VREF_DEC 500
cvref     VREF_DEC 0 100n
vref_pin  VREF_DEC VREF 0

vvpre     VPRE_SRC 0 0.8
rvpre     VPRE_SRC VPRE_DEC 500
cvpre     VPRE_DEC 0 100n
vpre_pin  VPRE_DEC VPRE 0

vvtest    VTEST_SRC 0 0.8
rvtest    VTEST_SRC VTEST_DEC 50
cvtest    VTEST_DEC 0 10n
vtest_pin VTEST_DEC VTEST 0

* ----------------------------------------------------------------------------
* Ripple
* ----------------------------------------------------------------------------

* A zero-mean 20 mV square that rises at each whole period of the run and falls half a period
* later, on one supply a run (1 AVDD, 2 DVDD, 3 VSS). Its window opens on a period 2 us before
* the first judged frame's IRST rise, during the opening frame's CDS interval and after the
* reference frames have been read. It closes on a period after the last judged frame is read.
* The other supplies' windows open after the run ends. The square's edges sit on the frames'
* 10 ns grid, and ripple_delay moves them for phase scans (--at ripple_delay=-2n).
.param rippled=1
.param ripple=0.01 period=100n open_lead=2u close_delay=1.6u ripple_delay=0
.param ripple_open={period*ceil((start3-open_lead)/period)+ripple_delay}
.param ripple_close={period*ceil((start7+close_delay)/period)}
.param periods={floor((ripple_close-ripple_open)/period+0.5)}
.param avdd_open={rippled == 1 ? ripple_open : stop + period}
.param dvdd_open={rippled == 2 ? ripple_open : stop + period}
.param vss_open={rippled == 3 ? ripple_open : stop + period}

* Each square is two pulse trains in series, high for the first half of each period and low
* for the second, with a pulse count. It is thus zero outside its window and puts no breakpoint
* there, which a square gated by a window would put over the whole run.
vavdd_ripple_high AVDD_RIPPLE AVDD_DEC    PULSE(0 {ripple}  {avdd_open}          2n 2n 48n {period} {periods})
vavdd_ripple_low  AVDD_PIN    AVDD_RIPPLE PULSE(0 {-ripple} {avdd_open+period/2} 2n 2n 48n {period} {periods})
vdvdd_ripple_high DVDD_RIPPLE DVDD_DEC    PULSE(0 {ripple}  {dvdd_open}          2n 2n 48n {period} {periods})
vdvdd_ripple_low  DVDD_PIN    DVDD_RIPPLE PULSE(0 {-ripple} {dvdd_open+period/2} 2n 2n 48n {period} {periods})
vvss_ripple_high  VSS_RIPPLE  0           PULSE(0 {ripple}  {vss_open}           2n 2n 48n {period} {periods})
vvss_ripple_low   VSS_PIN     VSS_RIPPLE  PULSE(0 {-ripple} {vss_open+period/2}  2n 2n 48n {period} {periods})

* ----------------------------------------------------------------------------
* Data line and bus
* ----------------------------------------------------------------------------

cline     LINE 0 30p
rline     LINE IN 1k

vbusn_pin  BUSN BUSN_LOAD 0
vbusp_pin  BUSP BUSP_LOAD 0
cbusn_idle BUSN_LOAD 0 3p
cbusn_adc  BUSN_LOAD 0 2p
cbusp_idle BUSP_LOAD 0 3p
cbusp_adc  BUSP_LOAD 0 2p

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

xdut AVDD DVDD VSS IN VREF VPRE VTEST BUSN BUSP
+ L_INT_RESET_N L_FILT_RESET_N L_CF_SEL3 L_CF_SEL2 L_CF_SEL1 L_CF_SEL0
+ L_BW_BYPASS2 L_BW_BYPASS1 L_BW_BYPASS0 L_ACQ_A_BEF L_ACQ_A_AFT L_ACQ_B_BEF
+ L_ACQ_B_AFT L_FOL_RESET_N L_FOL_SEL_A L_FOL_SEL_B L_FOL_BUS L_CAP_BUS_A
+ L_CAP_BUS_B L_PLATE_TEST L_PLATE_REF_N channel_driven

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.include channel_hold.inc

* The extracted core's parasitic network is factored faster by KLU.
.options klu

* The ripple's edges and the shifters' switching set the time steps, so a 40 ns step limit in
* place of the 10 ns that the print step implies saves little. At typical it moved no figure by
* more than 0.002 mV against a 10 ns limit.
.tran 10n {stop} 0 40n

.control
set num_threads=1
save v(busp) v(busn) v(xdut.cap_bus_a) v(xdut.cap_bus_b)
run
let cds = v(busp) - v(busn)

* ----------------------------------------------------------------------------
* Reads
* ----------------------------------------------------------------------------

* Frame k acquires on A when k is even and is read in the slot of frame k + 1, 3 ns before
* its capacitor leaves the bus.
let read = vector(7)
let k = 0
while k < 7
  let fall = floor(k / 2) + 1
  if k - 2 * floor(k / 2) = 0
    meas tran leave when v(xdut.cap_bus_a)=1.5 fall=$&fall
  else
    meas tran leave when v(xdut.cap_bus_b)=1.5 fall=$&fall
  end
  let at = leave - 3n
  meas tran value find cds at=$&at
  let read[k] = 1000 * value
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Shift against the reference of the same set
* ----------------------------------------------------------------------------

* Frames 0 and 1 carry no ripple. The opening frame's after sample is rippled, and the four
* frames after it carry the sampled ripple.
let shift = vector(7)
let k = 2
while k < 7
  let shift[k] = read[k] - read[k - 2 * floor(k / 2)]
  let k = k + 1
end

let step = shift[2]
echo "opening_shift_mv = $&step  (window opened in this frame)"
let case = shift[3]
echo "shift_mv = $&case  (SBEF at 20 ns of the period, SAFT at 70 ns)"
let case = shift[4]
echo "shift_mv = $&case  (30 and 80 ns)"
let case = shift[5]
echo "shift_mv = $&case  (40 and 90 ns)"
let case = shift[6]
echo "shift_mv = $&case  (10 and 60 ns)"
rusage time
.endc
.end
