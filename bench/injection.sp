* ----------------------------------------------------------------------------
* injection.sp  reset pedestal, acquisition switch injection, empty frame
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include control.inc

* ----------------------------------------------------------------------------
* Acquisition path with its switch controls through level shifters
* ----------------------------------------------------------------------------

* One frame of 0 pC at a fixed feedback code. The reset, filter bypass and the A set's
* acquisition switches are driven from DVDD-level edges through the kit buffer and level
* shifter, the rest sit at their frame levels. The B set tracks until IDLE falls, so that its
* caps have a DC path at the operating point, and the followers hold the bus lines.
.subckt acquisition AVDD DVDD VREF VPRE INT_OUT
+ RESET_N_SRC BEFORE_SRC AFTER_SRC IDLE_SRC code=1

xreset        DVDD AVDD RESET_N_SRC INT_RSTB  INT_RST   control
xfilter_reset DVDD AVDD RESET_N_SRC FILT_RSTB FILT_RST  control
xbefore       DVDD AVDD BEFORE_SRC  ACQ_BEF   ACQ_BEFB  control
xafter        DVDD AVDD AFTER_SRC   ACQ_AFT   ACQ_AFTB  control
xidle         DVDD AVDD IDLE_SRC    ACQ_IDLE  ACQ_IDLEB control

vsel3  SEL3  0 {vdd*floor(code/8)}
vsel2  SEL2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vsel1  SEL1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vsel0  SEL0  0 {vdd*(code-2*floor(code/2))}
vselb3 SELB3 0 {vdd*(1-floor(code/8))}
vselb2 SELB2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vselb1 SELB1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vselb0 SELB0 0 {vdd*(1-code+2*floor(code/2))}
vhigh  HIGH  0 {vdd}
vlow   LOW   0 0

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

xintegrator AVDD 0 IN INT_OUT VREF VREF IB_INT IB_CAS INT_RST INT_RSTB
+ SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 LOW HIGH HIGH LOW charge_integrator
xfilter INT_OUT FILT HIGH HIGH HIGH LOW LOW LOW FILT_RST FILT_RSTB AVDD 0 bandwidth_filter
xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ACQ_BEF ACQ_BEFB ACQ_AFT ACQ_AFTB ACQ_IDLE ACQ_IDLEB ACQ_IDLE ACQ_IDLEB
+ HIGH LOW LOW HIGH LOW HIGH HIGH LOW LOW HIGH LOW HIGH readout_core
cbusn BUSN 0 5p
cbusp BUSP 0 5p

cline LINE 0 30p
rline LINE IN 1k

.ends acquisition

* ----------------------------------------------------------------------------
* Sample switch at a fixed level
* ----------------------------------------------------------------------------

* The tracked level comes through the filter at its fastest setting, as from the integrator.
* Only the A before cap is sampled, the other three track until IDLE falls.
.subckt sample_switch AVDD DVDD VPRE BEFORE_SRC IDLE_SRC level=0.8

vlevel LEVEL 0 {level}
xbefore DVDD AVDD BEFORE_SRC ACQ_BEF  ACQ_BEFB  control
xidle   DVDD AVDD IDLE_SRC   ACQ_IDLE ACQ_IDLEB control
vhigh  HIGH  0 {vdd}
vlow   LOW   0 0

* unused bias outputs
xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u

xfilter LEVEL FILT HIGH HIGH HIGH LOW LOW LOW LOW HIGH AVDD 0 bandwidth_filter
xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ACQ_BEF ACQ_BEFB ACQ_IDLE ACQ_IDLEB ACQ_IDLE ACQ_IDLEB ACQ_IDLE ACQ_IDLEB
+ HIGH LOW LOW HIGH LOW HIGH HIGH LOW LOW HIGH LOW HIGH readout_core
cbusn BUSN 0 5p
cbusp BUSP 0 5p

.ends sample_switch

* ----------------------------------------------------------------------------
* Supplies, references and controls
* ----------------------------------------------------------------------------

vavdd AVDD_SRC 0 {vdd}
ravdd AVDD_SRC AVDD 0.5
cavdd AVDD 0 100n
vdvdd DVDD_SRC 0 {dvdd}
rdvdd DVDD_SRC DVDD 0.5
cdvdd DVDD 0 100n

vvref VREF_SRC 0 0.8
rvref VREF_SRC VREF 500
cvref VREF 0 100n
vvpre VPRE_SRC 0 0.8
rvpre VPRE_SRC VPRE 500
cvpre VPRE 0 100n

* The integrator starts in reset with both A caps on the filter. IRST falls at 1.2 us, the
* before sample is taken 7.5 us later (5 tau_total at slow_cold for 133 fF) and the after
* sample 10 us after that, the longest CDS interval of the benches.
.param t_reset=1.2u t_before=8.7u t_after=18.7u
vreset_n RESET_N_SRC 0 PWL(0 0 {t_reset} 0 {t_reset+2n} {dvdd})
vbefore  BEFORE_SRC  0 PWL(0 {dvdd} {t_before} {dvdd} {t_before+2n} 0)
vafter   AFTER_SRC   0 PWL(0 {dvdd} {t_reset} {dvdd} {t_reset+2n} 0
+ {t_before+100n} 0 {t_before+102n} {dvdd} {t_after} {dvdd} {t_after+2n} 0)
vidle    IDLE_SRC    0 PWL(0 {dvdd} 0.2u {dvdd} 0.202u 0)

* The sample switches open at 1 us.
vopen    OPEN_SRC    0 PWL(0 {dvdd} 1u {dvdd} 1.002u 0)

* ----------------------------------------------------------------------------
* Circuits
* ----------------------------------------------------------------------------

xsmall AVDD DVDD VREF VPRE OUT_SMALL RESET_N_SRC BEFORE_SRC AFTER_SRC IDLE_SRC acquisition code=1
xlarge AVDD DVDD VREF VPRE OUT_LARGE RESET_N_SRC BEFORE_SRC AFTER_SRC IDLE_SRC acquisition code=15

xlevel1 AVDD DVDD VPRE OPEN_SRC IDLE_SRC sample_switch level=0.8
xlevel2 AVDD DVDD VPRE OPEN_SRC IDLE_SRC sample_switch level=1.2
xlevel3 AVDD DVDD VPRE OPEN_SRC IDLE_SRC sample_switch level=1.65
xlevel4 AVDD DVDD VPRE OPEN_SRC IDLE_SRC sample_switch level=2.1
xlevel5 AVDD DVDD VPRE OPEN_SRC IDLE_SRC sample_switch level=2.5

.control
set num_threads=1

* The caps go by their names in the extracted core.
save v(out_small) v(out_large) v(xsmall.xcore.xbank_cap_a_bef) v(xsmall.xcore.xbank_cap_a_aft)
+ v(xlarge.xcore.xbank_cap_a_bef) v(xlarge.xcore.xbank_cap_a_aft)
+ v(xlevel1.xcore.xbank_cap_a_bef) v(xlevel2.xcore.xbank_cap_a_bef) v(xlevel3.xcore.xbank_cap_a_bef)
+ v(xlevel4.xcore.xbank_cap_a_bef) v(xlevel5.xcore.xbank_cap_a_bef)
tran 10n 19u

* ----------------------------------------------------------------------------
* Reset pedestal
* ----------------------------------------------------------------------------

* Reset level just before IRST falls, against the output when the before sample is taken
meas tran reset_small find v(out_small) at=1.19u
meas tran reset_large find v(out_large) at=1.19u
meas tran level_small find v(out_small) at=8.69u
meas tran level_large find v(out_large) at=8.69u
meas tran before_small find v(xsmall.xcore.xbank_cap_a_bef) at=18.8u
meas tran before_large find v(xlarge.xcore.xbank_cap_a_bef) at=18.8u
meas tran after_small find v(xsmall.xcore.xbank_cap_a_aft) at=18.8u
meas tran after_large find v(xlarge.xcore.xbank_cap_a_aft) at=18.8u
let pedestal_small = 1000 * (level_small - reset_small)
let pedestal_large = 1000 * (level_large - reset_large)
echo "reset_pedestal_mv = $&pedestal_small  (133 fF)"
echo "reset_pedestal_mv = $&pedestal_large  (2 pF)"

* ----------------------------------------------------------------------------
* Empty frame
* ----------------------------------------------------------------------------

let offset_small = 1000 * (after_small - before_small)
let offset_large = 1000 * (after_large - before_large)
echo "zero_frame_offset_mv = $&offset_small  (133 fF, 10 us CDS interval)"
echo "zero_frame_offset_2pf_mv = $&offset_large  (2 pF, 10 us CDS interval)"

* ----------------------------------------------------------------------------
* Sample switch injection against level
* ----------------------------------------------------------------------------

let level = vector(5)
let level[0] = 0.8
let level[1] = 1.2
let level[2] = 1.65
let level[3] = 2.1
let level[4] = 2.5
let step = vector(5)
meas tran held1 find v(xlevel1.xcore.xbank_cap_a_bef) at=1.5u
meas tran held2 find v(xlevel2.xcore.xbank_cap_a_bef) at=1.5u
meas tran held3 find v(xlevel3.xcore.xbank_cap_a_bef) at=1.5u
meas tran held4 find v(xlevel4.xcore.xbank_cap_a_bef) at=1.5u
meas tran held5 find v(xlevel5.xcore.xbank_cap_a_bef) at=1.5u
meas tran track1 find v(xlevel1.xcore.xbank_cap_a_bef) at=0.99u
meas tran track2 find v(xlevel2.xcore.xbank_cap_a_bef) at=0.99u
meas tran track3 find v(xlevel3.xcore.xbank_cap_a_bef) at=0.99u
meas tran track4 find v(xlevel4.xcore.xbank_cap_a_bef) at=0.99u
meas tran track5 find v(xlevel5.xcore.xbank_cap_a_bef) at=0.99u
let step[0] = 1000 * (held1 - track1)
let step[1] = 1000 * (held2 - track2)
let step[2] = 1000 * (held3 - track3)
let step[3] = 1000 * (held4 - track4)
let step[4] = 1000 * (held5 - track5)

* The bow is the worst departure from the line through the end levels, in % of the 1.5 V full
* scale, since only that part enters the nonlinearity.
let line = step[0] + (step[4] - step[0]) * (level - level[0]) / (level[4] - level[0])
let bow = 100 * abs(step - line) / 1500
let k = 0
while k < 5
  let at_level = level[k]
  let at_step = step[k]
  echo "acquisition_injection_mv = $&at_step  (sample cap at $&at_level V)"
  let k = k + 1
end
let span = vecmax(step) - vecmin(step)
let worst_bow = vecmax(bow)
echo "injection_span_mv = $&span"
echo "injection_bow_pct = $&worst_bow"
rusage time
.endc
.end
