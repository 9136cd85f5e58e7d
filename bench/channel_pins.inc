* ----------------------------------------------------------------------------
* channel_pins.inc  digital pins and the co-simulated channel
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Digital pins
* ----------------------------------------------------------------------------

.param t_release=0.2u

vrst_n    RST_N_SRC   0 PWL(0 0 {t_release} 0 {t_release+1n} {dvdd})
vtest_en  TEST_EN_SRC 0 {dvdd*test_code}
vbw1      BW1_SRC     0 {dvdd*floor(bw_code/2)}
vbw0      BW0_SRC     0 {dvdd*(bw_code-2*floor(bw_code/2))}
vcf3      CF3_SRC     0 {dvdd*floor(cf_code/8)}
vcf2      CF2_SRC     0 {dvdd*(floor(cf_code/4)-2*floor(cf_code/8))}
vcf1      CF1_SRC     0 {dvdd*(floor(cf_code/2)-2*floor(cf_code/4))}
vcf0      CF0_SRC     0 {dvdd*(cf_code-2*floor(cf_code/2))}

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
