* ----------------------------------------------------------------------------
* channel_static.inc  fixed feedback code and test level
* ----------------------------------------------------------------------------

* Quiet supplies
vavdd_ripple AVDD_PIN AVDD_DEC 0
vdvdd_ripple DVDD_PIN DVDD_DEC 0

* VTEST sits vtest_step above VREF
vvtest    VTEST_SRC 0 {vref+vtest_step}

vcf3      CF3_SRC     0 {dvdd*floor(cf_code/8)}
vcf2      CF2_SRC     0 {dvdd*(floor(cf_code/4)-2*floor(cf_code/8))}
vcf1      CF1_SRC     0 {dvdd*(floor(cf_code/2)-2*floor(cf_code/4))}
vcf0      CF0_SRC     0 {dvdd*(cf_code-2*floor(cf_code/2))}
