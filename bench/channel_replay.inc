* ----------------------------------------------------------------------------
* channel_replay.inc  channel driven from a sequencer record
* ----------------------------------------------------------------------------

* The bench's record from sequencer_record.sv drives the 21 buffer inputs, in place of the
* co-simulated sequencer. The buffers and level shifters are the channel's own.
xdut AVDD DVDD 0 IN VREF VPRE VTEST BUSN BUSP
+ L_INT_RESET_N L_FILT_RESET_N L_CF_SEL3 L_CF_SEL2 L_CF_SEL1 L_CF_SEL0
+ L_BW_BYPASS2 L_BW_BYPASS1 L_BW_BYPASS0 L_ACQ_A_BEF L_ACQ_A_AFT L_ACQ_B_BEF
+ L_ACQ_B_AFT L_FOL_RESET_N L_FOL_SEL_A L_FOL_SEL_B L_FOL_BUS L_CAP_BUS_A
+ L_CAP_BUS_B L_PLATE_TEST L_PLATE_REF_N channel_driven
