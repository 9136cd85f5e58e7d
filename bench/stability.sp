* ----------------------------------------------------------------------------
* stability.sp  integrator and follower loop gains
* ----------------------------------------------------------------------------

.include ../netlist/readout_core.spice

* ----------------------------------------------------------------------------
* Integrator loop
* ----------------------------------------------------------------------------

* The loop is opened at the amplifier input, inside charge_integrator, so this bench rebuilds
* that level from the same leaf cells and switch sizes. Middlebrook's method injects a voltage
* and, in a twin copy, a current at the break. A 1 PH choke across the feedback holds the
* operating point. The load is the filter and one 10 pF sample cap, or both caps of a set
* through the reset bypass.

* Each copy has its own reference, since the injected signal would otherwise move a shared one
* through the idle feedback caps.
.subckt integrator_loop AVDD vac=0 iac=0 code=1 reset=0 bypass=0 bw=0

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_foln IB_FOLN IB_FOLN AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_folp IB_FOLP IB_FOLP AVDD AVDD sg13_hv_pmos w=10u l=2u

vsel3  SEL3  0 {vdd*floor(code/8)}
vsel2  SEL2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vsel1  SEL1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vsel0  SEL0  0 {vdd*(code-2*floor(code/2))}
vselb3 SELB3 0 {vdd*(1-floor(code/8))}
vselb2 SELB2 0 {vdd*(1-floor(code/4)+2*floor(code/8))}
vselb1 SELB1 0 {vdd*(1-floor(code/2)+2*floor(code/4))}
vselb0 SELB0 0 {vdd*(1-code+2*floor(code/2))}
vrst   RST   0 {vdd*reset}
vrstb  RSTB  0 {vdd*(1-reset)}
vbyp   BYP   0 {vdd*(bw<1)}
vbypb  BYPB  0 {vdd*(bw>0)}
vfrst  FRST  0 {vdd*bypass}
vfrstb FRSTB 0 {vdd*(1-bypass)}
vhigh  HIGH  0 {vdd}
vlow   LOW   0 0
vvref  VREF  0 0.8

xamplifier AVDD 0 VREF AMP OUT IB_INT IB_CAS integrator_amplifier
xbank      SUM OUT VREF SEL3 SEL2 SEL1 SEL0 SELB3 SELB2 SELB1 SELB0 AVDD 0 feedback_bank
xreset_n   SUM RST  OUT 0    sg13_hv_nmos w=2u l=0.45u ng=1
xreset_d   SUM RSTB SUM 0    sg13_hv_nmos w=1u l=0.45u ng=1
xtest_cap  SUM PLATE cap_cmim w=31.57u l=31.57u
xtest_rn   PLATE HIGH VREF 0    sg13_hv_nmos w=4u l=0.45u ng=1
xtest_vn   PLATE LOW  VREF 0    sg13_hv_nmos w=4u l=0.45u ng=1
xtest_vp   PLATE HIGH VREF AVDD sg13_hv_pmos w=10u l=0.45u ng=1

vbreak     AMP SUM DC 0 AC {vac}
ibreak     0 SUM DC 0 AC {iac}
ldc        OUT SUM 1e15
rline      SUM LINE 1k
cline      LINE 0 30p

xfilter OUT FILT BYP BYP BYP BYPB BYPB BYPB FRST FRSTB AVDD 0 bandwidth_filter
xsample_a FILT 0 cap_cmim w=81.6u l=81.6u
xsample_b SAMPLE_B 0 cap_cmim w=81.6u l=81.6u
xjoin_n   FILT FRST  SAMPLE_B 0    sg13_hv_nmos w=6u l=0.45u ng=2
xjoin_p   FILT FRSTB SAMPLE_B AVDD sg13_hv_pmos w=15u l=0.45u ng=2

* Out of reset the B cap sits behind the open join switches with no DC path, and the operating
* point fails. 1 GOhm to VREF holds it at the reset level, and the cap couples into the loop only
* through the open switches.
rhold     SAMPLE_B VREF 1g

.ends integrator_loop

* ----------------------------------------------------------------------------
* Follower in unity gain
* ----------------------------------------------------------------------------

* The follower closes its own loop inside the cell, so its return ratio comes from the
* closed-loop transfer, T = H / (1 - H).
.subckt follower_pair AVDD level=0.8

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator
xload_int IB_INT IB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas IB_CAS IB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u

vinput IN 0 DC {level} AC 1
vvpre  VPRE 0 0.8
vhigh  HIGH 0 {vdd}
vlow   LOW  0 0

xfree  AVDD 0 IN OUT_FREE BUS_FREE VPRE IB_FOLN LOW HIGH LOW HIGH precharge_follower
xbus   AVDD 0 IN OUT_BUS  BUS      VPRE IB_FOLP LOW HIGH HIGH LOW precharge_follower
cbus_idle BUS 0 3p
cbus_adc  BUS 0 2p
cfree_idle BUS_FREE 0 3p
cfree_adc  BUS_FREE 0 2p

.ends follower_pair

* ----------------------------------------------------------------------------
* Cases
* ----------------------------------------------------------------------------

vavdd     AVDD 0 {vdd}

xv_code1_bw0   AVDD integrator_loop vac=1 code=1
xi_code1_bw0   AVDD integrator_loop iac=1 code=1
xv_code1_bw3   AVDD integrator_loop vac=1 code=1 bw=3
xi_code1_bw3   AVDD integrator_loop iac=1 code=1 bw=3
xv_code15_bw0  AVDD integrator_loop vac=1 code=15
xi_code15_bw0  AVDD integrator_loop iac=1 code=15
xv_code15_bw3  AVDD integrator_loop vac=1 code=15 bw=3
xi_code15_bw3  AVDD integrator_loop iac=1 code=15 bw=3
xv_reset       AVDD integrator_loop vac=1 code=1 reset=1 bypass=1
xi_reset       AVDD integrator_loop iac=1 code=1 reset=1 bypass=1

xfollower_low  AVDD follower_pair level=0.75
xfollower_mid  AVDD follower_pair level=1.65
xfollower_high AVDD follower_pair level=2.52

.control
set num_threads=1
ac dec 40 10 1g
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* Integrator return ratios
* ----------------------------------------------------------------------------

let tv = -v(xv_code1_bw0.sum) / v(xv_code1_bw0.amp)
let current = -i(v.xi_code1_bw0.vbreak)
let ti = -(current - 1) / current
let loop = (tv * ti - 1) / (tv + ti + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop_integrator_code1_bw0.txt re im

let tv = -v(xv_code1_bw3.sum) / v(xv_code1_bw3.amp)
let current = -i(v.xi_code1_bw3.vbreak)
let ti = -(current - 1) / current
let loop = (tv * ti - 1) / (tv + ti + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop_integrator_code1_bw3.txt re im

let tv = -v(xv_code15_bw0.sum) / v(xv_code15_bw0.amp)
let current = -i(v.xi_code15_bw0.vbreak)
let ti = -(current - 1) / current
let loop = (tv * ti - 1) / (tv + ti + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop_integrator_code15_bw0.txt re im

let tv = -v(xv_code15_bw3.sum) / v(xv_code15_bw3.amp)
let current = -i(v.xi_code15_bw3.vbreak)
let ti = -(current - 1) / current
let loop = (tv * ti - 1) / (tv + ti + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop_integrator_code15_bw3.txt re im

let tv = -v(xv_reset.sum) / v(xv_reset.amp)
let current = -i(v.xi_reset.vbreak)
let ti = -(current - 1) / current
let loop = (tv * ti - 1) / (tv + ti + 2)
let re = real(loop)
let im = imag(loop)
wrdata loop_integrator_reset.txt re im

* ----------------------------------------------------------------------------
* Follower closed loops
* ----------------------------------------------------------------------------

let closed = v(xfollower_low.out_free) / v(xfollower_low.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_free_low.txt re im

let closed = v(xfollower_low.out_bus) / v(xfollower_low.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_bus_low.txt re im

let closed = v(xfollower_mid.out_free) / v(xfollower_mid.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_free_mid.txt re im

let closed = v(xfollower_mid.out_bus) / v(xfollower_mid.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_bus_mid.txt re im

let closed = v(xfollower_high.out_free) / v(xfollower_high.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_free_high.txt re im

let closed = v(xfollower_high.out_bus) / v(xfollower_high.in)
let re = real(closed)
let im = imag(closed)
wrdata loop_follower_bus_high.txt re im

* ----------------------------------------------------------------------------
* Follower input capacitance against level
* ----------------------------------------------------------------------------

* Both followers of a pair hang on the same input, so half the input current is one follower's.
let cin_low  = imag(-i(v.xfollower_low.vinput))  / (2 * pi * frequency) / 2
let cin_mid  = imag(-i(v.xfollower_mid.vinput))  / (2 * pi * frequency) / 2
let cin_high = imag(-i(v.xfollower_high.vinput)) / (2 * pi * frequency) / 2
meas ac input_low  find cin_low  at=100k
meas ac input_mid  find cin_mid  at=100k
meas ac input_high find cin_high at=100k
let low_ff  = 1e15 * input_low
let mid_ff  = 1e15 * input_mid
let high_ff = 1e15 * input_high
echo "follower_input_ff = $&low_ff  (0.75 V)"
echo "follower_input_ff = $&mid_ff  (1.65 V)"
echo "follower_input_ff = $&high_ff  (2.52 V)"
let inputs = vector(3)
let inputs[0] = input_low
let inputs[1] = input_mid
let inputs[2] = input_high
let spread = 1e15 * (vecmax(inputs) - vecmin(inputs))
echo "follower_input_change_ff = $&spread"
rusage time
.endc
.end
