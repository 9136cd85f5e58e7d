* ----------------------------------------------------------------------------
* channel_static.inc  quiet supplies and a fixed test level
* ----------------------------------------------------------------------------

* Quiet supplies
vavdd_ripple AVDD_PIN AVDD_DEC 0
vdvdd_ripple DVDD_PIN DVDD_DEC 0

* VTEST sits vtest_step above VREF
vvtest    VTEST_SRC 0 {vref+vtest_step}
