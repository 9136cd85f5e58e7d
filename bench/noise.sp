* ----------------------------------------------------------------------------
* noise.sp  input noise at 133 fF, slowest filter, 20 us CDS
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice

* In this state the held caps and the bus lines have no DC path, and the operating point fails
* without a shunt on every node. 100 GOhm is put back for this deck alone, since an AC analysis
* integrates no leakage and the shunt adds no noise.
.option rshunt=1e11

* The acquisition path is held in its after-tracking state: integrator out of reset at 133 fF
* (code 1), the whole 200 kOhm filter, and the A after cap on the filter. The CDS weighting of
* the tracked node's spectrum assumes that the before sample is taken once the reset transient
* has settled (SBEF about 19 us after IRST falls at this setting), so the reset noise cancels in
* the CDS.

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

* The line and the feedback code can be set by --at (cin, code) for the datasheet's sweep.
.param cin=30p code=1
iinput    0 LINE DC 0 AC 1
cline     LINE 0 {cin}
rline     LINE IN 1k

* The integrator has no DC path while out of reset. A 1 GH choke closes it for the operating
* point without noise of its own, and its resonance with the feedback cap (near 14 Hz) lies
* where the CDS weight is below 1e-5. The noise figure carries it, and the run is repeated
* with 1 PH, whose resonance lies far below the sweep, to print the choke's share.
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

* ----------------------------------------------------------------------------
* Acquisition path
* ----------------------------------------------------------------------------

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

xintegrator AVDD 0 IN INT_OUT VREF VREF IB_INT IB_CAS
+ LOW HIGH SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0
+ LOW HIGH HIGH LOW charge_integrator

xfilter INT_OUT FILT LOW LOW LOW HIGH HIGH HIGH LOW HIGH AVDD 0 bandwidth_filter

xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ LOW HIGH HIGH LOW LOW HIGH LOW HIGH
+ HIGH LOW LOW HIGH LOW HIGH LOW HIGH LOW HIGH LOW HIGH readout_core

cbusn     BUSN 0 5p
cbusp     BUSP 0 5p

.control
set num_threads=1
noise v(xcore.xbank_cap_a_aft) iinput dec 40 1 1g 1

set wr_singlescale
set wr_vecnames
setplot noise1
wrdata noise.txt onoise_spectrum inoise_spectrum
setplot noise2
print all > noise_totals.txt

* Reference with the choke's resonance below the sweep
alter ldc 1e15
noise v(xcore.xbank_cap_a_aft) iinput dec 40 1 1g 1
setplot noise3
wrdata noise_choke_reference.txt onoise_spectrum inoise_spectrum
rusage time
.endc
.end
