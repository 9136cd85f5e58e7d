* ----------------------------------------------------------------------------
* channel_bench.inc  supplies, pins and loads around the channel
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

* The ripple and ramp sources sit between the decoupled supply and the pin.
vavdd     AVDD_SRC 0 {vdd}
ravdd     AVDD_SRC AVDD_DEC 0.5
cavdd     AVDD_DEC 0 100n
vdvdd     DVDD_SRC 0 {dvdd}
rdvdd     DVDD_SRC DVDD_DEC 0.5
cdvdd     DVDD_DEC 0 100n

* Package and bond wire
rpin_avdd AVDD_PIN AVDD 0.5
rpin_dvdd DVDD_PIN DVDD 0.5

* VREF and VPRE at their nominal 0.8 V unless a crossing sets vref
.param vref=0.8
vvref     VREF_SRC 0 {vref}
rvref     VREF_SRC VREF_DEC 500
cvref     VREF_DEC 0 100n
vref_pin  VREF_DEC VREF 0

vvpre     VPRE_SRC 0 {vref}
rvpre     VPRE_SRC VPRE_DEC 500
cvpre     VPRE_DEC 0 100n
vpre_pin  VPRE_DEC VPRE 0

rvtest    VTEST_SRC VTEST_DEC 50
cvtest    VTEST_DEC 0 10n
vtest_pin VTEST_DEC VTEST 0

* ----------------------------------------------------------------------------
* Data line and pixel
* ----------------------------------------------------------------------------

cpixel    PIXEL LINE 1p
cline     LINE 0 30p
rline     LINE IN 1k

* ----------------------------------------------------------------------------
* Bus
* ----------------------------------------------------------------------------

* Fifteen idle channels and the digitizer on each line
vbusn_pin  BUSN BUSN_LOAD 0
vbusp_pin  BUSP BUSP_LOAD 0
cbusn_idle BUSN_LOAD 0 3p
cbusn_adc  BUSN_LOAD 0 2p
cbusp_idle BUSP_LOAD 0 3p
cbusp_adc  BUSP_LOAD 0 2p

* ----------------------------------------------------------------------------
* Digital pins
* ----------------------------------------------------------------------------

.param t_release=0.2u

vrst_n    RST_N_SRC   0 PWL(0 0 {t_release} 0 {t_release+1n} {dvdd})
vtest_en  TEST_EN_SRC 0 {dvdd*test_code}
vbw1      BW1_SRC     0 {dvdd*floor(bw_code/2)}
vbw0      BW0_SRC     0 {dvdd*(bw_code-2*floor(bw_code/2))}

rrst_n    RST_N_SRC   RST_N   100
rirst     IRST_SRC    IRST    100
rsbef     SBEF_SRC    SBEF    100
rsaft     SAFT_SRC    SAFT    100
rrd_en    RD_EN_SRC   RD_EN   100
rab_sel   AB_SEL_SRC  AB_SEL  100
rtest_en  TEST_EN_SRC TEST_EN 100
rcf3      CF3_SRC     CF3     100
rcf2      CF2_SRC     CF2     100
rcf1      CF1_SRC     CF1     100
rcf0      CF0_SRC     CF0     100
rbw1      BW1_SRC     BW1     100
rbw0      BW0_SRC     BW0     100

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------

xdut AVDD DVDD 0 IN VREF VPRE VTEST BUSN BUSP
+ RST_N AB_SEL IRST SBEF SAFT RD_EN TEST_EN CF3 CF2 CF1 CF0 BW1 BW0 channel

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------

.include channel_hold.inc
