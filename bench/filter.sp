* ----------------------------------------------------------------------------
* filter.sp  bandwidth filter resistance at each setting
* ----------------------------------------------------------------------------

* A 0.2 uA current enters IN while OUT is held at LEVEL, so the drop across the filter gives its
* resistance. BYP and RST are the control levels of each setting.
.subckt filter_case AVDD level=0.8 bypass2=1 bypass1=1 bypass0=1 reset=0

vout   OUT 0 {level}
iforce 0 IN 0.2u

vbyp2  BYP2  0 {vdd*bypass2}
vbyp1  BYP1  0 {vdd*bypass1}
vbyp0  BYP0  0 {vdd*bypass0}
vbypb2 BYPB2 0 {vdd*(1-bypass2)}
vbypb1 BYPB1 0 {vdd*(1-bypass1)}
vbypb0 BYPB0 0 {vdd*(1-bypass0)}
vrst   RST   0 {vdd*reset}
vrstb  RSTB  0 {vdd*(1-reset)}

xfilter IN OUT BYP2 BYP1 BYP0 BYPB2 BYPB1 BYPB0 RST RSTB AVDD 0 bandwidth_filter

.ends filter_case

* ----------------------------------------------------------------------------
* Settings and levels
* ----------------------------------------------------------------------------

vavdd AVDD 0 {vdd}

xbw0_080    AVDD filter_case level=0.8
xbw0_120    AVDD filter_case level=1.2
xbw0_165    AVDD filter_case level=1.65
xbw0_200    AVDD filter_case level=2.0
xbw0_220    AVDD filter_case level=2.2
xbw0_250    AVDD filter_case level=2.5
xbw1_165   AVDD filter_case level=1.65 bypass0=0
xbw2_165   AVDD filter_case level=1.65 bypass0=0 bypass1=0
xbw3_080   AVDD filter_case level=0.8  bypass0=0 bypass1=0 bypass2=0
xbw3_165   AVDD filter_case level=1.65 bypass0=0 bypass1=0 bypass2=0
xbw3_250   AVDD filter_case level=2.5  bypass0=0 bypass1=0 bypass2=0
xreset_080 AVDD filter_case level=0.8  bypass0=0 bypass1=0 bypass2=0 reset=1
xreset_165 AVDD filter_case level=1.65 bypass0=0 bypass1=0 bypass2=0 reset=1
xreset_250 AVDD filter_case level=2.5  bypass0=0 bypass1=0 bypass2=0 reset=1

.control
set num_threads=1
op

* ----------------------------------------------------------------------------
* Series resistance of each setting
* ----------------------------------------------------------------------------

let r_bw0_080 = (v(xbw0_080.in) - 0.8)  / 0.2e-6 / 1000
let r_bw0_165 = (v(xbw0_165.in) - 1.65) / 0.2e-6 / 1000
let r_bw0_250 = (v(xbw0_250.in) - 2.5)  / 0.2e-6 / 1000
let r_bw1_165 = (v(xbw1_165.in) - 1.65) / 0.2e-6 / 1000
let r_bw2_165 = (v(xbw2_165.in) - 1.65) / 0.2e-6 / 1000
let r_bw3_080 = (v(xbw3_080.in) - 0.8)  / 0.2e-6 / 1000
let r_bw3_165 = (v(xbw3_165.in) - 1.65) / 0.2e-6 / 1000
let r_bw3_250 = (v(xbw3_250.in) - 2.5)  / 0.2e-6 / 1000
echo "filter_kohm = $&r_bw0_080  (BW 0, 0.8 V)"
echo "filter_kohm = $&r_bw0_165  (BW 0, 1.65 V)"
echo "filter_kohm = $&r_bw0_250  (BW 0, 2.5 V)"
echo "filter_kohm = $&r_bw1_165  (BW 1, 1.65 V)"
echo "filter_kohm = $&r_bw2_165  (BW 2, 1.65 V)"
echo "filter_kohm = $&r_bw3_080  (BW 3, 0.8 V)"
echo "filter_kohm = $&r_bw3_165  (BW 3, 1.65 V)"
echo "filter_kohm = $&r_bw3_250  (BW 3, 2.5 V)"

* ----------------------------------------------------------------------------
* Bypass switches, each across its section, over the range
* ----------------------------------------------------------------------------

let s0_080 = (v(xbw0_080.xfilter.n1) - v(xbw0_080.xfilter.n2)) / 0.2e-6
let s1_080 = (v(xbw0_080.xfilter.n2) - v(xbw0_080.xfilter.n3)) / 0.2e-6
let s2_080 = (v(xbw0_080.xfilter.n3) - 0.8) / 0.2e-6
let s0_120 = (v(xbw0_120.xfilter.n1) - v(xbw0_120.xfilter.n2)) / 0.2e-6
let s1_120 = (v(xbw0_120.xfilter.n2) - v(xbw0_120.xfilter.n3)) / 0.2e-6
let s2_120 = (v(xbw0_120.xfilter.n3) - 1.2) / 0.2e-6
let s0_165 = (v(xbw0_165.xfilter.n1) - v(xbw0_165.xfilter.n2)) / 0.2e-6
let s1_165 = (v(xbw0_165.xfilter.n2) - v(xbw0_165.xfilter.n3)) / 0.2e-6
let s2_165 = (v(xbw0_165.xfilter.n3) - 1.65) / 0.2e-6
let s0_200 = (v(xbw0_200.xfilter.n1) - v(xbw0_200.xfilter.n2)) / 0.2e-6
let s1_200 = (v(xbw0_200.xfilter.n2) - v(xbw0_200.xfilter.n3)) / 0.2e-6
let s2_200 = (v(xbw0_200.xfilter.n3) - 2.0) / 0.2e-6
let s0_220 = (v(xbw0_220.xfilter.n1) - v(xbw0_220.xfilter.n2)) / 0.2e-6
let s1_220 = (v(xbw0_220.xfilter.n2) - v(xbw0_220.xfilter.n3)) / 0.2e-6
let s2_220 = (v(xbw0_220.xfilter.n3) - 2.2) / 0.2e-6
let s0_250 = (v(xbw0_250.xfilter.n1) - v(xbw0_250.xfilter.n2)) / 0.2e-6
let s1_250 = (v(xbw0_250.xfilter.n2) - v(xbw0_250.xfilter.n3)) / 0.2e-6
let s2_250 = (v(xbw0_250.xfilter.n3) - 2.5) / 0.2e-6
echo "bypass_ohm = $&s0_080  (25 kOhm section, 0.8 V)"
echo "bypass_ohm = $&s1_080  (50 kOhm section, 0.8 V)"
echo "bypass_ohm = $&s2_080  (100 kOhm section, 0.8 V)"
echo "bypass_ohm = $&s0_120  (25 kOhm section, 1.2 V)"
echo "bypass_ohm = $&s1_120  (50 kOhm section, 1.2 V)"
echo "bypass_ohm = $&s2_120  (100 kOhm section, 1.2 V)"
echo "bypass_ohm = $&s0_165  (25 kOhm section, 1.65 V)"
echo "bypass_ohm = $&s1_165  (50 kOhm section, 1.65 V)"
echo "bypass_ohm = $&s2_165  (100 kOhm section, 1.65 V)"
echo "bypass_ohm = $&s0_200  (25 kOhm section, 2.0 V)"
echo "bypass_ohm = $&s1_200  (50 kOhm section, 2.0 V)"
echo "bypass_ohm = $&s2_200  (100 kOhm section, 2.0 V)"
echo "bypass_ohm = $&s0_220  (25 kOhm section, 2.2 V)"
echo "bypass_ohm = $&s1_220  (50 kOhm section, 2.2 V)"
echo "bypass_ohm = $&s2_220  (100 kOhm section, 2.2 V)"
echo "bypass_ohm = $&s0_250  (25 kOhm section, 2.5 V)"
echo "bypass_ohm = $&s1_250  (50 kOhm section, 2.5 V)"
echo "bypass_ohm = $&s2_250  (100 kOhm section, 2.5 V)"

* ----------------------------------------------------------------------------
* Reset bypass across the whole string
* ----------------------------------------------------------------------------

let reset_080 = (v(xreset_080.in) - 0.8)  / 0.2e-6
let reset_165 = (v(xreset_165.in) - 1.65) / 0.2e-6
let reset_250 = (v(xreset_250.in) - 2.5)  / 0.2e-6
echo "reset_bypass_ohm = $&reset_080  (0.8 V)"
echo "reset_bypass_ohm = $&reset_165  (1.65 V)"
echo "reset_bypass_ohm = $&reset_250  (2.5 V)"
rusage time
.endc
.end
