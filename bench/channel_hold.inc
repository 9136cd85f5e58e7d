* ----------------------------------------------------------------------------
* channel_hold.inc  floating channel nodes held for the operating point
* ----------------------------------------------------------------------------

* Under the sequencer's reset the sample caps and the bus lines hang on open switches with no
* DC path, and the operating point fails. They are held at 0 V for the operating point alone
* and let go at t = 0. The caps are named as in the extracted core, which every channel bench
* simulates (a run with --schematic needs xbank.cap_a_bef and so on). The bench names the
* channel xdut and its bus loads BUSN_LOAD and BUSP_LOAD.
.ic v(BUSN_LOAD)=0 v(BUSP_LOAD)=0
+ v(xdut.xcore.xbank_cap_a_bef)=0 v(xdut.xcore.xbank_cap_a_aft)=0
+ v(xdut.xcore.xbank_cap_b_bef)=0 v(xdut.xcore.xbank_cap_b_aft)=0
