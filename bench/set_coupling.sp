* ----------------------------------------------------------------------------
* set_coupling.sp  held set's CDS against a swing of the other set
* ----------------------------------------------------------------------------

.include ../netlist/readout_core.spice
.include ../build/netlist/core_bench_parts.spice
.include control.inc

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vavdd     AVDD_SRC 0 {vdd}
vdvdd     DVDD     0 {dvdd}
ravdd     AVDD_SRC AVDD 0.5
cavdd     AVDD 0 100n
vvpre     VPRE_SRC 0 0.8
rvpre     VPRE_SRC VPRE 500
cvpre     VPRE 0 100n
vlow      LOW  0 0
vhigh     HIGH 0 {vdd}

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* Every cap tracks its filter output until 100 ns. The held set and the stepped set's other cap
* then let go, and the stepped cap follows its filter output from 0.8 V to 2.47 V, as at an IRST
* rise after a full-scale frame.
.param hi={dvdd} edge=1n
vtrack    TRACK_S 0 PWL(0 {hi} 100n {hi} {100n+edge} 0)
vkeep     KEEP_S  0 {hi}
xtrack    DVDD AVDD TRACK_S TRACK TRACKB control
xkeep     DVDD AVDD KEEP_S  KEEP  KEEPB  control

vfilt_fixed FILT_FIXED 0 0.8
vfilt_step  FILT_STEP  0 PWL(0 0.8 300n 0.8 350n 2.47)

* ----------------------------------------------------------------------------
* One core for each stepped cap, and one with no step
* ----------------------------------------------------------------------------

* Ports after FILT: VPRE BUSN BUSP IB_FOLN IB_FOLP, the acquire pairs of A-before, A-after,
* B-before and B-after, then FRST SEL_A SEL_B FBUS BUS_A BUS_B in both senses. The followers sit
* in reset with their bus drivers off.
.subckt coupling_core AVDD FILT VPRE ABEF ABEFB AAFT AAFTB BBEF BBEFB BAFT BAFTB HIGH LOW
cbusn BUSN 0 5p
cbusp BUSP 0 5p
xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ABEF ABEFB AAFT AAFTB BBEF BBEFB BAFT BAFTB
+ HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH LOW HIGH readout_core
.ends coupling_core

rfilt_none  FILT_FIXED FILT_NONE 1k
rfilt_aaft  FILT_STEP  FILT_AAFT 1k
rfilt_abef  FILT_STEP  FILT_ABEF 1k
rfilt_baft  FILT_STEP  FILT_BAFT 1k
rfilt_bbef  FILT_STEP  FILT_BBEF 1k

xnone AVDD FILT_NONE VPRE TRACK TRACKB TRACK TRACKB TRACK TRACKB TRACK TRACKB HIGH LOW coupling_core
xaaft AVDD FILT_AAFT VPRE TRACK TRACKB KEEP  KEEPB  TRACK TRACKB TRACK TRACKB HIGH LOW coupling_core
xabef AVDD FILT_ABEF VPRE KEEP  KEEPB  TRACK TRACKB TRACK TRACKB TRACK TRACKB HIGH LOW coupling_core
xbaft AVDD FILT_BAFT VPRE TRACK TRACKB TRACK TRACKB TRACK TRACKB KEEP  KEEPB  HIGH LOW coupling_core
xbbef AVDD FILT_BBEF VPRE TRACK TRACKB TRACK TRACKB KEEP  KEEPB  TRACK TRACKB HIGH LOW coupling_core

.options klu

.control
set num_threads=1
save v(xnone.xcore.xbank_cap_a_bef) v(xnone.xcore.xbank_cap_a_aft)
+ v(xnone.xcore.xbank_cap_b_bef) v(xnone.xcore.xbank_cap_b_aft)
+ v(xaaft.xcore.xbank_cap_b_bef) v(xaaft.xcore.xbank_cap_b_aft)
+ v(xabef.xcore.xbank_cap_b_bef) v(xabef.xcore.xbank_cap_b_aft)
+ v(xbaft.xcore.xbank_cap_a_bef) v(xbaft.xcore.xbank_cap_a_aft)
+ v(xbbef.xcore.xbank_cap_a_bef) v(xbbef.xcore.xbank_cap_a_aft)
+ v(filt_aaft)
tran 1n 700n

* ----------------------------------------------------------------------------
* CDS changes
* ----------------------------------------------------------------------------

* Each held set's CDS (after minus before) at 650 ns minus that at 250 ns, less the same change
* in the core with no step, which carries the droop alone. In ppm of the 1.67 V swing.
let cds_none_a = v(xnone.xcore.xbank_cap_a_aft) - v(xnone.xcore.xbank_cap_a_bef)
let cds_none_b = v(xnone.xcore.xbank_cap_b_aft) - v(xnone.xcore.xbank_cap_b_bef)
let cds_aaft = v(xaaft.xcore.xbank_cap_b_aft) - v(xaaft.xcore.xbank_cap_b_bef) - cds_none_b
let cds_abef = v(xabef.xcore.xbank_cap_b_aft) - v(xabef.xcore.xbank_cap_b_bef) - cds_none_b
let cds_baft = v(xbaft.xcore.xbank_cap_a_aft) - v(xbaft.xcore.xbank_cap_a_bef) - cds_none_a
let cds_bbef = v(xbbef.xcore.xbank_cap_a_aft) - v(xbbef.xcore.xbank_cap_a_bef) - cds_none_a
meas tran swing_start find v(filt_aaft) at=250n
meas tran swing_end   find v(filt_aaft) at=650n
meas tran aaft_start find cds_aaft at=250n
meas tran aaft_end   find cds_aaft at=650n
meas tran abef_start find cds_abef at=250n
meas tran abef_end   find cds_abef at=650n
meas tran baft_start find cds_baft at=250n
meas tran baft_end   find cds_baft at=650n
meas tran bbef_start find cds_bbef at=250n
meas tran bbef_end   find cds_bbef at=650n

let swing = swing_end - swing_start
let ppm_aaft = 1e6 * (aaft_end - aaft_start) / swing
let ppm_abef = 1e6 * (abef_end - abef_start) / swing
let ppm_baft = 1e6 * (baft_end - baft_start) / swing
let ppm_bbef = 1e6 * (bbef_end - bbef_start) / swing

* The row reads the change of largest size, with its sign
let worst = ppm_aaft
if abs(ppm_abef) > abs(worst)
  let worst = ppm_abef
end
if abs(ppm_baft) > abs(worst)
  let worst = ppm_baft
end
if abs(ppm_bbef) > abs(worst)
  let worst = ppm_bbef
end
echo "swing_v = $&swing"
echo "b_held_a_after_ppm = $&ppm_aaft"
echo "b_held_a_before_ppm = $&ppm_abef"
echo "a_held_b_after_ppm = $&ppm_baft"
echo "a_held_b_before_ppm = $&ppm_bbef"
echo "worst_ppm = $&worst"
rusage time
.endc
.end
