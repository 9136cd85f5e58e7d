* ----------------------------------------------------------------------------
* channel.spice  one readout channel with sequencer and shifters
* ----------------------------------------------------------------------------

.subckt channel AVDD DVDD VSS IN VREF VPRE VTEST BUSN BUSP
+ RST_N AB_SEL IRST SBEF SAFT RD_EN TEST_EN CF3 CF2 CF1 CF0 BW1 BW0

* ----------------------------------------------------------------------------
* Analog blocks
* ----------------------------------------------------------------------------

xbias AVDD VSS IB_INT IB_CAS IB_FOLN IB_FOLP bias_generator

xintegrator AVDD VSS IN INT_OUT VREF VTEST IB_INT IB_CAS
+ INT_RST INT_RSTB CF_SEL3 CF_SEL2 CF_SEL1 CF_SEL0 CF_SELB3 CF_SELB2 CF_SELB1 CF_SELB0
+ PLATE_TEST PLATE_TESTB PLATE_REF PLATE_REFB charge_integrator

xfilter INT_OUT FILT BW_BYP2 BW_BYP1 BW_BYP0 BW_BYPB2 BW_BYPB1 BW_BYPB0 FILT_RST FILT_RSTB
+ AVDD VSS bandwidth_filter

xcore AVDD VSS FILT VPRE BUSN BUSP IB_FOLN IB_FOLP
+ ACQ_A_BEF ACQ_A_BEFB ACQ_A_AFT ACQ_A_AFTB ACQ_B_BEF ACQ_B_BEFB ACQ_B_AFT ACQ_B_AFTB
+ FOL_RST FOL_RSTB FOL_SEL_A FOL_SEL_AB FOL_SEL_B FOL_SEL_BB FOL_BUS FOL_BUSB
+ CAP_BUS_A CAP_BUS_AB CAP_BUS_B CAP_BUS_BB readout_core

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------

* Only the sequencer's digital model sees CLK, which its bench-side wrapper makes, so clock
* edges cost no analog time points.
aseq_in [RST_N AB_SEL IRST SBEF SAFT RD_EN TEST_EN CF3 CF2 CF1 CF0 BW1 BW0]
+ [d_rst_n d_ab_sel d_irst d_sbef d_saft d_rd_en d_test_en d_cf3 d_cf2 d_cf1 d_cf0 d_bw1 d_bw0]
+ pin_input
aseq [d_rst_n d_ab_sel d_irst d_sbef d_saft d_rd_en d_test_en d_cf3 d_cf2 d_cf1 d_cf0 d_bw1 d_bw0]
+ [d_int_reset_n d_filt_reset_n d_cf_sel3 d_cf_sel2 d_cf_sel1 d_cf_sel0 d_bw_bypass2 d_bw_bypass1
+  d_bw_bypass0 d_acq_a_bef d_acq_a_aft d_acq_b_bef d_acq_b_aft d_fol_reset_n d_fol_sel_a
+  d_fol_sel_b d_fol_bus d_cap_bus_a d_cap_bus_b d_plate_test d_plate_ref_n] sequencer_model
aseq_out [d_int_reset_n d_filt_reset_n d_cf_sel3 d_cf_sel2 d_cf_sel1 d_cf_sel0 d_bw_bypass2
+  d_bw_bypass1 d_bw_bypass0 d_acq_a_bef d_acq_a_aft d_acq_b_bef d_acq_b_aft d_fol_reset_n
+  d_fol_sel_a d_fol_sel_b d_fol_bus d_cap_bus_a d_cap_bus_b d_plate_test d_plate_ref_n]
+ [L_INT_RESET_N L_FILT_RESET_N L_CF_SEL3 L_CF_SEL2 L_CF_SEL1 L_CF_SEL0 L_BW_BYPASS2 L_BW_BYPASS1
+  L_BW_BYPASS0 L_ACQ_A_BEF L_ACQ_A_AFT L_ACQ_B_BEF L_ACQ_B_AFT L_FOL_RESET_N L_FOL_SEL_A
+  L_FOL_SEL_B L_FOL_BUS L_CAP_BUS_A L_CAP_BUS_B L_PLATE_TEST L_PLATE_REF_N] pin_output

.model pin_input  adc_bridge (in_low=0.3 in_high=0.7)
.model pin_output dac_bridge (out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
.model sequencer_model d_cosim (simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"])

* ----------------------------------------------------------------------------
* Kit buffers at DVDD
* ----------------------------------------------------------------------------

xbuf_int_reset   B_INT_RESET_N  L_INT_RESET_N  DVDD VSS sg13g2_buf_1
xbuf_filt_reset  B_FILT_RESET_N L_FILT_RESET_N DVDD VSS sg13g2_buf_1
xbuf_cf3         B_CF_SEL3      L_CF_SEL3      DVDD VSS sg13g2_buf_1
xbuf_cf2         B_CF_SEL2      L_CF_SEL2      DVDD VSS sg13g2_buf_1
xbuf_cf1         B_CF_SEL1      L_CF_SEL1      DVDD VSS sg13g2_buf_1
xbuf_cf0         B_CF_SEL0      L_CF_SEL0      DVDD VSS sg13g2_buf_1
xbuf_bw2         B_BW_BYPASS2   L_BW_BYPASS2   DVDD VSS sg13g2_buf_1
xbuf_bw1         B_BW_BYPASS1   L_BW_BYPASS1   DVDD VSS sg13g2_buf_1
xbuf_bw0         B_BW_BYPASS0   L_BW_BYPASS0   DVDD VSS sg13g2_buf_1
xbuf_acq_a_bef   B_ACQ_A_BEF    L_ACQ_A_BEF    DVDD VSS sg13g2_buf_1
xbuf_acq_a_aft   B_ACQ_A_AFT    L_ACQ_A_AFT    DVDD VSS sg13g2_buf_1
xbuf_acq_b_bef   B_ACQ_B_BEF    L_ACQ_B_BEF    DVDD VSS sg13g2_buf_1
xbuf_acq_b_aft   B_ACQ_B_AFT    L_ACQ_B_AFT    DVDD VSS sg13g2_buf_1
xbuf_fol_reset   B_FOL_RESET_N  L_FOL_RESET_N  DVDD VSS sg13g2_buf_1
xbuf_fol_sel_a   B_FOL_SEL_A    L_FOL_SEL_A    DVDD VSS sg13g2_buf_1
xbuf_fol_sel_b   B_FOL_SEL_B    L_FOL_SEL_B    DVDD VSS sg13g2_buf_1
xbuf_fol_bus     B_FOL_BUS      L_FOL_BUS      DVDD VSS sg13g2_buf_1
xbuf_cap_bus_a   B_CAP_BUS_A    L_CAP_BUS_A    DVDD VSS sg13g2_buf_1
xbuf_cap_bus_b   B_CAP_BUS_B    L_CAP_BUS_B    DVDD VSS sg13g2_buf_1
xbuf_plate_test  B_PLATE_TEST   L_PLATE_TEST   DVDD VSS sg13g2_buf_1
xbuf_plate_ref   B_PLATE_REF_N  L_PLATE_REF_N  DVDD VSS sg13g2_buf_1

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------

* The four active-low controls close their switch from YB, so every switch sits in its reset
* state while DVDD is absent.
xls_int_reset    DVDD AVDD VSS B_INT_RESET_N  INT_RSTB     INT_RST     level_shifter
xls_filt_reset   DVDD AVDD VSS B_FILT_RESET_N FILT_RSTB    FILT_RST    level_shifter
xls_cf3          DVDD AVDD VSS B_CF_SEL3      CF_SEL3      CF_SELB3    level_shifter
xls_cf2          DVDD AVDD VSS B_CF_SEL2      CF_SEL2      CF_SELB2    level_shifter
xls_cf1          DVDD AVDD VSS B_CF_SEL1      CF_SEL1      CF_SELB1    level_shifter
xls_cf0          DVDD AVDD VSS B_CF_SEL0      CF_SEL0      CF_SELB0    level_shifter
xls_bw2          DVDD AVDD VSS B_BW_BYPASS2   BW_BYP2      BW_BYPB2    level_shifter
xls_bw1          DVDD AVDD VSS B_BW_BYPASS1   BW_BYP1      BW_BYPB1    level_shifter
xls_bw0          DVDD AVDD VSS B_BW_BYPASS0   BW_BYP0      BW_BYPB0    level_shifter
xls_acq_a_bef    DVDD AVDD VSS B_ACQ_A_BEF    ACQ_A_BEF    ACQ_A_BEFB  level_shifter
xls_acq_a_aft    DVDD AVDD VSS B_ACQ_A_AFT    ACQ_A_AFT    ACQ_A_AFTB  level_shifter
xls_acq_b_bef    DVDD AVDD VSS B_ACQ_B_BEF    ACQ_B_BEF    ACQ_B_BEFB  level_shifter
xls_acq_b_aft    DVDD AVDD VSS B_ACQ_B_AFT    ACQ_B_AFT    ACQ_B_AFTB  level_shifter
xls_fol_reset    DVDD AVDD VSS B_FOL_RESET_N  FOL_RSTB     FOL_RST     level_shifter
xls_fol_sel_a    DVDD AVDD VSS B_FOL_SEL_A    FOL_SEL_A    FOL_SEL_AB  level_shifter
xls_fol_sel_b    DVDD AVDD VSS B_FOL_SEL_B    FOL_SEL_B    FOL_SEL_BB  level_shifter
xls_fol_bus      DVDD AVDD VSS B_FOL_BUS      FOL_BUS      FOL_BUSB    level_shifter
xls_cap_bus_a    DVDD AVDD VSS B_CAP_BUS_A    CAP_BUS_A    CAP_BUS_AB  level_shifter
xls_cap_bus_b    DVDD AVDD VSS B_CAP_BUS_B    CAP_BUS_B    CAP_BUS_BB  level_shifter
xls_plate_test   DVDD AVDD VSS B_PLATE_TEST   PLATE_TEST   PLATE_TESTB level_shifter
xls_plate_ref    DVDD AVDD VSS B_PLATE_REF_N  PLATE_REFB   PLATE_REF   level_shifter

.ends channel
