* ----------------------------------------------------------------------------
* channel_bench.inc  supplies, pins and loads around the channel
* ----------------------------------------------------------------------------

* The extracted core's parasitic network makes the matrix large and sparse,
* and KLU factors it several times faster than the default solver.
.options klu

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
* Operating point
* ----------------------------------------------------------------------------

.include channel_hold.inc
