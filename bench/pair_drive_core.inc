* ----------------------------------------------------------------------------
* pair_drive_core.inc  bias and controls of a readout pair from bench sources
* ----------------------------------------------------------------------------

* The drawn core is judged alone, so its follower bias and switch controls come from bench
* sources instead of the channel's bias generator and level shifters.
.subckt pair_drive AVDD DVDD SET_S PFRST_N_S PSEL_S PBUS_S DFRST_N_S DSEL_S DBUS_S
+ PIB_FOLN PIB_FOLP IB_FOLN IB_FOLP
+ SET SETB PFRST PFRSTB PSEL PSELB PBUS PBUSB DFRST DFRSTB DSEL DSELB DBUS DBUSB

* 7.5 uA into each follower's bias diode at every corner, 0.75 of the 10 uA design, the low end
* that the plan gives the beta multiplier at slow_cold, where slew and bandwidth are least.
ifoln_previous PIB_FOLN 0 7.5u
ifolp_previous PIB_FOLP 0 7.5u
ifoln_device   IB_FOLN  0 7.5u
ifolp_device   IB_FOLP  0 7.5u

xset   AVDD SET_S     SET    SETB   core_control
xpfrst AVDD PFRST_N_S PFRSTB PFRST  core_control
xpsel  AVDD PSEL_S    PSEL   PSELB  core_control
xpbus  AVDD PBUS_S    PBUS   PBUSB  core_control
xdfrst AVDD DFRST_N_S DFRSTB DFRST  core_control
xdsel  AVDD DSEL_S    DSEL   DSELB  core_control
xdbus  AVDD DBUS_S    DBUS   DBUSB  core_control

.ends pair_drive

* A DVDD-level timing edge lifted to AVDD in both senses, through 100 ohm as from a shifter
.subckt core_control AVDD IN Y YB
by   Y_SRC  0 V = v(AVDD) * v(IN) / {dvdd}
byb  YB_SRC 0 V = v(AVDD) * (1 - v(IN) / {dvdd})
ry   Y_SRC  Y  100
ryb  YB_SRC YB 100
.ends core_control
