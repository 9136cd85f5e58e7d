* ----------------------------------------------------------------------------
* pair_drive_channel.inc  bias and controls of a readout pair, as in the channel
* ----------------------------------------------------------------------------

* Each core of the pair has its own bias generator, and every control passes a kit buffer at
* DVDD and a level shifter, as in the channel.
.subckt pair_drive AVDD DVDD SET_S PFRST_N_S PSEL_S PBUS_S DFRST_N_S DSEL_S DBUS_S
+ PIB_FOLN PIB_FOLP IB_FOLN IB_FOLP
+ SET SETB PFRST PFRSTB PSEL PSELB PBUS PBUSB DFRST DFRSTB DSEL DSELB DBUS DBUSB

xbias_previous AVDD 0 PIB_INT PIB_CAS PIB_FOLN PIB_FOLP bias_generator
xbias_device   AVDD 0 IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

* Mirror loads stand in for the integrators that take the other two currents
xload_int  PIB_INT PIB_INT AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_cas  PIB_CAS PIB_CAS AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_dint IB_INT  IB_INT  AVDD AVDD sg13_hv_pmos w=10u l=2u
xload_dcas IB_CAS  IB_CAS  AVDD AVDD sg13_hv_pmos w=10u l=2u

xset      DVDD AVDD SET_S     SET    SETB   control
xpfrst    DVDD AVDD PFRST_N_S PFRSTB PFRST  control
xpsel     DVDD AVDD PSEL_S    PSEL   PSELB  control
xpbus     DVDD AVDD PBUS_S    PBUS   PBUSB  control
xdfrst    DVDD AVDD DFRST_N_S DFRSTB DFRST  control
xdsel     DVDD AVDD DSEL_S    DSEL   DSELB  control
xdbus     DVDD AVDD DBUS_S    DBUS   DBUSB  control

.ends pair_drive
