// ----------------------------------------------------------------------------
// sequencer_outputs.sv  output bit order of the sequencer benches
// ----------------------------------------------------------------------------

// The order is that of the channel's output bridge and of sequencer_record.sv, most significant
// first.
package sequencer_outputs;

    localparam int OUTPUTS      = 21;

    localparam int INT_RESET_N  = 20;
    localparam int FILT_RESET_N = 19;
    localparam int CF_SEL       = 15;    // four bits
    localparam int BW_BYPASS    = 12;    // three bits
    localparam int ACQ_A_BEF    = 11;
    localparam int ACQ_A_AFT    = 10;
    localparam int ACQ_B_BEF    = 9;
    localparam int ACQ_B_AFT    = 8;
    localparam int FOL_RESET_N  = 7;
    localparam int FOL_SEL_A    = 6;
    localparam int FOL_SEL_B    = 5;
    localparam int FOL_BUS      = 4;
    localparam int CAP_BUS_A    = 3;
    localparam int CAP_BUS_B    = 2;
    localparam int PLATE_TEST   = 1;
    localparam int PLATE_REF_N  = 0;

    function automatic string output_name(int bit_index);
        case (bit_index)
            INT_RESET_N:  return "int_reset_n";
            FILT_RESET_N: return "filt_reset_n";
            ACQ_A_BEF:    return "acq_a_bef";
            ACQ_A_AFT:    return "acq_a_aft";
            ACQ_B_BEF:    return "acq_b_bef";
            ACQ_B_AFT:    return "acq_b_aft";
            FOL_RESET_N:  return "fol_reset_n";
            FOL_SEL_A:    return "fol_sel_a";
            FOL_SEL_B:    return "fol_sel_b";
            FOL_BUS:      return "fol_bus";
            CAP_BUS_A:    return "cap_bus_a";
            CAP_BUS_B:    return "cap_bus_b";
            PLATE_TEST:   return "plate_test";
            PLATE_REF_N:  return "plate_ref_n";
            default:
                if (bit_index >= CF_SEL && bit_index < CF_SEL + 4)
                    return $sformatf("cf_sel[%0d]", bit_index - CF_SEL);
                else if (bit_index >= BW_BYPASS && bit_index < BW_BYPASS + 3)
                    return $sformatf("bw_bypass[%0d]", bit_index - BW_BYPASS);
                else
                    return "unknown";
        endcase
    endfunction

endpackage
