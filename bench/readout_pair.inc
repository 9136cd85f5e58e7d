* ----------------------------------------------------------------------------
* readout_pair.inc  previous channel and channel under test on one bus
* ----------------------------------------------------------------------------

* Each pair has its own bus. The previous channel reads its set A, held at PREVIOUS, onto the
* bus, and then the channel under test reads its set A, held at BEFORE and AFTER.

.subckt readout_pair AVDD DVDD BUSN BUSP previous=0.8 before=0.8 after=0.8

* ----------------------------------------------------------------------------
* Bus, references and bias
* ----------------------------------------------------------------------------

cbusn_idle BUSN 0 3p
cbusn_adc  BUSN 0 2p
cbusp_idle BUSP 0 3p
cbusp_adc  BUSP 0 2p

vvpre     VPRE_SRC 0 0.8
rvpre     VPRE_SRC VPRE 500
cvpre     VPRE 0 100n

* Bias currents and switch controls come from pair_drive, which the deck includes: the
* channel's own bias generators and shifters, or bench sources for the core alone.

* ----------------------------------------------------------------------------
* Cap levels before the slots
* ----------------------------------------------------------------------------

* At t = 0 the previous channel's caps hang on its filter output and the tested set A on the
* bus drivers, so no cap floats in the operating point. Both let go before 20 ns.
vfilt_previous FILT_PREV_SRC 0 {previous}
rfilt_previous FILT_PREV_SRC FILT_PREV 25k
vfilt_device   FILT_SRC 0 0.8
rfilt_device   FILT_SRC FILT 25k

vlevel_n  LEVEL_N 0 {before}
vlevel_p  LEVEL_P 0 {after}
vdrive    DRIVE   0 PWL(0 1 10n 1 12n 0)
bdrive_n  BUSN 0 I = (v(BUSN) - v(LEVEL_N)) / 100 * v(DRIVE)
bdrive_p  BUSP 0 I = (v(BUSP) - v(LEVEL_P)) / 100 * v(DRIVE)

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* Each slot is 25 cycles of 10 ns: release, 17 precharge, break, 6 on the bus, as the sequencer
* gives them at DVDD level. pair_drive turns them into the core's switch controls. The sequencer's
* closing park is left out, so the tested slot starts from the previous channel's level.
.param tp=30n td=330n edge=1n hi={dvdd}
vset      SET_S      0 PWL(0 {hi} 5n {hi} {5n+edge} 0)
vpfrst_n  PFRST_N_S  0 PWL(0 0 {tp} 0 {tp+edge} {hi} {tp+260n} {hi} {tp+260n+edge} 0)
vpsel     PSEL_S     0 PWL(0 0 {tp+10n} 0 {tp+10n+edge} {hi} {tp+180n} {hi} {tp+180n+edge} 0)
vpbus     PBUS_S     0 PWL(0 0 {tp+190n} 0 {tp+190n+edge} {hi} {tp+250n} {hi} {tp+250n+edge} 0)
vdfrst_n  DFRST_N_S  0 PWL(0 0 {td} 0 {td+edge} {hi} {td+260n} {hi} {td+260n+edge} 0)
vdsel     DSEL_S     0 PWL(0 0 {td+10n} 0 {td+10n+edge} {hi} {td+180n} {hi} {td+180n+edge} 0)
vdbus     DBUS_S     0 PWL(0 {hi} 5n {hi} {5n+edge} 0 {td+190n} 0 {td+190n+edge} {hi} {td+250n} {hi} {td+250n+edge} 0)

xdrive AVDD DVDD SET_S PFRST_N_S PSEL_S PBUS_S DFRST_N_S DSEL_S DBUS_S
+ PIB_FOLN PIB_FOLP IB_FOLN IB_FOLP
+ SET SETB PFRST PFRSTB PSEL PSELB PBUS PBUSB DFRST DFRSTB DSEL DSELB DBUS DBUSB pair_drive

vlow      LOW  0 0
vhigh     HIGH 0 {vdd}

* ----------------------------------------------------------------------------
* Previous channel and channel under test
* ----------------------------------------------------------------------------

xprevious AVDD 0 FILT_PREV VPRE BUSN BUSP PIB_FOLN PIB_FOLP
+ SET SETB SET SETB SET SETB SET SETB
+ PFRST PFRSTB PSEL PSELB LOW HIGH PSEL PSELB PBUS PBUSB LOW HIGH readout_core

xdevice AVDD 0 FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ LOW HIGH LOW HIGH SET SETB SET SETB
+ DFRST DFRSTB DSEL DSELB LOW HIGH DSEL DSELB DBUS DBUSB LOW HIGH readout_core

.ends readout_pair
