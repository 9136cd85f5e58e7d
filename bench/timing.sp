* ----------------------------------------------------------------------------
* timing.sp  acquisition path time constant for one BW and Cf code
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice

* The path is held as in the noise deck, integrator out of reset and the A after cap tracking
* through the filter. A charge step at the input gives tau_total as the area above the
* normalized step response of the tracked cap (its Elmore delay), which is the sum of the
* closed-loop and filter time constants that the 5 tau rule adds up.
.param code=1 bw=0 cin=30p

* ----------------------------------------------------------------------------
* Supplies, references and line
* ----------------------------------------------------------------------------

vavdd     AVDD 0 {vdd}
vvref     VREF_SRC 0 0.8
rvref     VREF_SRC VREF 500
cvref     VREF 0 100n
vvpre     VPRE_SRC 0 0.8
rvpre     VPRE_SRC VPRE 500
cvpre     VPRE 0 100n

* Each code gets the charge that moves its output by 0.75 V, 2 us into the run.
.param step_at=2u
.csparam step_at={step_at}
vpixel    PIXEL 0 PWL(0 0 {step_at} 0 {step_at+10n} {-0.1*code})
cpixel    PIXEL LINE 1p
cline     LINE 0 {cin}
rline     LINE IN 1k

* The summing node needs a DC path for the operating point. The 1 GH choke passes 0.75 nA per
* second of the step, too little to move the response over the run.
ldc       IN INT_OUT 1e9

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

vhigh     HIGH 0 {vdd}
vlow      LOW  0 0

vsel3     SEL3  0 {vdd*floor(code/8)}
vsel2     SEL2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vsel1     SEL1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vsel0     SEL0  0 {vdd*(code-2*floor(code/2))}
vselb3    SELB3 0 {vdd*(1-floor(code/8))}
vselb2    SELB2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vselb1    SELB1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vselb0    SELB0 0 {vdd*(1-code+2*floor(code/2))}

* BW 0 closes all three bypass switches, BW 3 none, as the sequencer decodes it
vbyp2     BYP2  0 {bw < 3 ? vdd : 0}
vbyp1     BYP1  0 {bw < 2 ? vdd : 0}
vbyp0     BYP0  0 {bw < 1 ? vdd : 0}
vbypb2    BYPB2 0 {bw < 3 ? 0 : vdd}
vbypb1    BYPB1 0 {bw < 2 ? 0 : vdd}
vbypb0    BYPB0 0 {bw < 1 ? 0 : vdd}

* ----------------------------------------------------------------------------
* Acquisition path
* ----------------------------------------------------------------------------

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

xintegrator AVDD 0 IN INT_OUT VREF VREF IB_INT IB_CAS
+ LOW HIGH SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
+ LOW HIGH HIGH LOW charge_integrator

xfilter INT_OUT FILT BYP2 BYP1 BYP0 BYPB2 BYPB1 BYPB0 LOW HIGH AVDD 0 bandwidth_filter

xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ LOW HIGH HIGH LOW LOW HIGH LOW HIGH
+ HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH LOW HIGH readout_core

cbusn     BUSN 0 5p
cbusp     BUSP 0 5p

* The held caps and the bus lines hang on open switches, so they are held for the operating
* point alone.
.ic v(BUSN)=0 v(BUSP)=0 v(xcore.xbank_cap_a_bef)=0 v(xcore.xbank_cap_b_bef)=0
+ v(xcore.xbank_cap_b_aft)=0

* The slowest case (BW 3 at 133 fF, slow_cold) has tau_total near 4 us, so 60 us leaves about
* fifteen of them.
.tran 100n 62u

.control
set num_threads=1
save v(xcore.xbank_cap_a_aft) v(int_out)
run

* ----------------------------------------------------------------------------
* Elmore delay of the tracked cap
* ----------------------------------------------------------------------------

meas tran start_level find v(xcore.xbank_cap_a_aft) at=1.9u
meas tran final_level avg v(xcore.xbank_cap_a_aft) from=60u to=62u
let swing = final_level - start_level
let shortfall = (final_level - v(xcore.xbank_cap_a_aft)) / swing
let midstep = step_at + 5n
meas tran area integ shortfall from=$&midstep to=62u
meas tran last_out when shortfall=0.0067379 cross=last

let tau_us = 1e6 * area
let wait_us = 5 * tau_us
let settle_us = 1e6 * (last_out - midstep)
echo "swing_v = $&swing"
echo "tau_us = $&tau_us"
echo "wait_us = $&wait_us"
echo "settle_us = $&settle_us  (within exp(-5) of the step)"
rusage time
.endc
.end
