* ----------------------------------------------------------------------------
* pedestal.sp  integrator, filter and readout core, empty frames on A and B
* ----------------------------------------------------------------------------

.include ../netlist/charge_integrator.spice
.include ../netlist/readout_core.spice
.include control.inc

* Both sets acquire the same empty frame together and are then read in turn. The integrator at
* the 2 pF setting and the filter drive the sample caps from their schematics, so every switch
* injects into the source resistance that it meets in the channel. The integrator is common to
* both sets, so every difference of the two reads arises in the core, its shifters and its
* switches.

* ----------------------------------------------------------------------------
* Supplies, references and bias
* ----------------------------------------------------------------------------

vavdd     AVDD_SRC 0 {vdd}
ravdd     AVDD_SRC AVDD_DEC 0.5
cavdd     AVDD_DEC 0 100n
rpin_avdd AVDD_DEC AVDD 0.5
vdvdd     DVDD_SRC 0 {dvdd}
rdvdd     DVDD_SRC DVDD_DEC 0.5
cdvdd     DVDD_DEC 0 100n
rpin_dvdd DVDD_DEC DVDD 0.5

vvref     VREF_SRC 0 0.8
rvref     VREF_SRC VREF 500
cvref     VREF 0 100n
vvpre     VPRE_SRC 0 0.8
rvpre     VPRE_SRC VPRE 500
cvpre     VPRE 0 100n

xbias AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

* ----------------------------------------------------------------------------
* Data line, integrator at 2 pF and filter at BW = 0
* ----------------------------------------------------------------------------

vhigh     HIGH 0 {vdd}
vlow      LOW  0 0
cline     LINE 0 30p
rline     LINE IN 1k

* Code 15 with the test plate on VREF
xintegrator AVDD 0 IN INT_OUT VREF VREF IB_INT IB_CAS INT_RST INT_RSTB
+ HIGH HIGH HIGH HIGH LOW LOW LOW LOW LOW HIGH HIGH LOW charge_integrator
xfilter INT_OUT FILT HIGH HIGH HIGH LOW LOW LOW FILT_RST FILT_RSTB AVDD 0 bandwidth_filter

* ----------------------------------------------------------------------------
* Bus
* ----------------------------------------------------------------------------

cbusn_idle BUSN 0 3p
cbusn_adc  BUSN 0 2p
cbusp_idle BUSP 0 3p
cbusp_adc  BUSP 0 2p

* ----------------------------------------------------------------------------
* Frame and slots
* ----------------------------------------------------------------------------

* Sequencer timing on a 10 ns clock. The filter bypass opens at 300 ns and the integrator
* reset 300 ns later, as the sequencer holds it. The before caps track to 1.6 us and the after
* caps from 1.7 to 2.2 us, then a 25-cycle slot reads A at 2.3 us and B at 2.6 us. Both sets
* sample at the same instants, so the integrator's settling tail after the release is common
* to both and leaves their difference.
.param edge=1n hi={dvdd} tf=300n ti=600n tbef=1.6u taft=1.7u tend=2.2u ta=2.3u tb=2.6u
vfrst_n   FILT_RST_N_S 0 PWL(0 0 {tf} 0 {tf+edge} {hi})
virst_n   INT_RST_N_S  0 PWL(0 0 {ti} 0 {ti+edge} {hi})
vacq_abef ACQ_A_BEF_S  0 PWL(0 {hi} {tbef} {hi} {tbef+edge} 0)
vacq_bbef ACQ_B_BEF_S  0 PWL(0 {hi} {tbef} {hi} {tbef+edge} 0)
vacq_aaft ACQ_A_AFT_S  0 PWL(0 {hi} {tf} {hi} {tf+edge} 0 {taft} 0 {taft+edge} {hi} {tend} {hi} {tend+edge} 0)
vacq_baft ACQ_B_AFT_S  0 PWL(0 {hi} {tf} {hi} {tf+edge} 0 {taft} 0 {taft+edge} {hi} {tend} {hi} {tend+edge} 0)
vfol_rst  FOL_RST_N_S  0 PWL(0 0 {ta} 0 {ta+edge} {hi} {ta+260n} {hi} {ta+260n+edge} 0
+                                {tb} 0 {tb+edge} {hi} {tb+260n} {hi} {tb+260n+edge} 0)
vfol_sel_a FOL_SEL_A_S 0 PWL(0 0 {ta+10n} 0 {ta+10n+edge} {hi} {ta+180n} {hi} {ta+180n+edge} 0)
vfol_sel_b FOL_SEL_B_S 0 PWL(0 0 {tb+10n} 0 {tb+10n+edge} {hi} {tb+180n} {hi} {tb+180n+edge} 0)
vfol_bus  FOL_BUS_S    0 PWL(0 0 {ta+10n} 0 {ta+10n+edge} {hi} {ta+180n} {hi} {ta+180n+edge} 0
+                                {tb+10n} 0 {tb+10n+edge} {hi} {tb+180n} {hi} {tb+180n+edge} 0)
vcap_bus_a CAP_BUS_A_S 0 PWL(0 0 {ta+190n} 0 {ta+190n+edge} {hi} {ta+250n} {hi} {ta+250n+edge} 0)
vcap_bus_b CAP_BUS_B_S 0 PWL(0 0 {tb+190n} 0 {tb+190n+edge} {hi} {tb+250n} {hi} {tb+250n+edge} 0)

xcint_rst   DVDD AVDD INT_RST_N_S  INT_RSTB   INT_RST    control
xcfilt_rst  DVDD AVDD FILT_RST_N_S FILT_RSTB  FILT_RST   control
xcacq_abef  DVDD AVDD ACQ_A_BEF_S  ACQ_A_BEF  ACQ_A_BEFB control
xcacq_aaft  DVDD AVDD ACQ_A_AFT_S  ACQ_A_AFT  ACQ_A_AFTB control
xcacq_bbef  DVDD AVDD ACQ_B_BEF_S  ACQ_B_BEF  ACQ_B_BEFB control
xcacq_baft  DVDD AVDD ACQ_B_AFT_S  ACQ_B_AFT  ACQ_B_AFTB control
xcfol_rst   DVDD AVDD FOL_RST_N_S  FOL_RSTB   FOL_RST    control
xcfol_sel_a DVDD AVDD FOL_SEL_A_S  FOL_SEL_A  FOL_SEL_AB control
xcfol_sel_b DVDD AVDD FOL_SEL_B_S  FOL_SEL_B  FOL_SEL_BB control
xcfol_bus   DVDD AVDD FOL_BUS_S    FOL_BUS    FOL_BUSB   control
xccap_bus_a DVDD AVDD CAP_BUS_A_S  CAP_BUS_A  CAP_BUS_AB control
xccap_bus_b DVDD AVDD CAP_BUS_B_S  CAP_BUS_B  CAP_BUS_BB control

* ----------------------------------------------------------------------------
* Readout core
* ----------------------------------------------------------------------------

xcore AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ACQ_A_BEF ACQ_A_BEFB ACQ_A_AFT ACQ_A_AFTB ACQ_B_BEF ACQ_B_BEFB ACQ_B_AFT ACQ_B_AFTB
+ FOL_RST FOL_RSTB FOL_SEL_A FOL_SEL_AB FOL_SEL_B FOL_SEL_BB FOL_BUS FOL_BUSB
+ CAP_BUS_A CAP_BUS_AB CAP_BUS_B CAP_BUS_BB readout_core

* The extracted core's parasitic network is factored faster by KLU.
.options klu

.control
set num_threads=1
save v(busp) v(busn) v(cap_bus_a) v(cap_bus_b)
tran 1n 2.9u
let cds = v(busp) - v(busn)

* ----------------------------------------------------------------------------
* Read values
* ----------------------------------------------------------------------------

* Each read is taken 3 ns before its capacitor leaves the bus.
meas tran end_a when v(cap_bus_a)=1.5 fall=1
meas tran end_b when v(cap_bus_b)=1.5 fall=1
let at_a = end_a - 3n
let at_b = end_b - 3n
meas tran read_a find cds at=$&at_a
meas tran read_b find cds at=$&at_b
let difference = 1000 * (read_a - read_b)
echo "ab_difference_mv = $&difference"
let pedestal_a = 1000 * read_a
let pedestal_b = 1000 * read_b
echo "pedestal_a_mv = $&pedestal_a"
echo "pedestal_b_mv = $&pedestal_b"
rusage time
.endc
.end
