// ----------------------------------------------------------------------------
// sequencer_model.sv  reference model of the sequencer's rules
// ----------------------------------------------------------------------------

// The model works on the inputs as sampled at each clock edge, and what it decides on the
// samples of one edge reaches the outputs LATENCY edges later. It predicts all 21 outputs.
module sequencer_model
    import sequencer_outputs::*;
(
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 ab_sel,
    input  logic                 irst,
    input  logic                 sbef,
    input  logic                 saft,
    input  logic                 rd_en,
    input  logic                 test_en,
    input  logic [3:0]           cf,
    input  logic [1:0]           bw,
    output logic [OUTPUTS - 1:0] expected
);

    // ------------------------------------------------------------------------
    // Timing
    // ------------------------------------------------------------------------

    // Reset release passes two synchronizer stages, and each sample takes an input register
    // and an output register.
    localparam int RELEASE_STAGES = 2;
    localparam int LATENCY        = 2;

    // Readout slot in cycles from the follower release
    localparam int RELEASE        = 1;
    localparam int PRECHARGE      = 17;
    localparam int BREAK          = 1;
    localparam int CONNECT        = 6;
    localparam int SLOT           = RELEASE + PRECHARGE + BREAK + CONNECT;

    // Slot offsets after the bus is released. The follower inputs go back to VPRE one cycle
    // after the capacitors leave the bus, and one cycle later the followers park the bus at
    // VPRE. The read set may acquire once the park ends, and an RD_EN rise is taken again one
    // cycle later still.
    localparam int VPRE_RETURN    = SLOT + 1;
    localparam int PARK_START     = VPRE_RETURN + 1;
    localparam int PARK           = 10;
    localparam int READ_HOLD_LAST = PARK_START + PARK;
    localparam int LOCKOUT_LAST   = READ_HOLD_LAST + 1;

    localparam int RESET_HOLD     = 30;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    typedef enum logic [1:0] {IDLE, BEFORE, ARMED, AFTER} phase_t;

    // Samples of the last edge
    logic       irst_last, sbef_last, saft_last, rd_en_last;

    // Frame mode, taken at IRST rise
    logic       mode_b;
    logic [3:0] mode_cf;
    logic [1:0] mode_bw;

    phase_t     phase;
    logic       plate_request, plate_request_last;
    int         irst_low_cycles;
    int         slot_offset;
    logic       slot_read_b;
    int         released_edges;

    logic [OUTPUTS - 1:0] outputs_now;
    logic [OUTPUTS - 1:0] pipeline[LATENCY];

    // ------------------------------------------------------------------------
    // Outputs of the present state
    // ------------------------------------------------------------------------

    function automatic logic [2:0] bypass_of(logic [1:0] setting);
        case (setting)
            2'd0:    return 3'b111;
            2'd1:    return 3'b110;
            2'd2:    return 3'b100;
            default: return 3'b000;
        endcase
    endfunction

    // The other set's acquisition switches are those of the edge before, so that a set closes
    // one cycle after the other has opened.
    function automatic logic [OUTPUTS - 1:0] outputs_of_state(logic [OUTPUTS - 1:0] last);
        logic [OUTPUTS - 1:0] result;
        logic in_slot, in_reset, want_before, want_after, read_held_a, read_held_b;
        logic a_open_last, b_open_last, acquire_a, acquire_b;

        result   = '0;
        in_slot  = slot_offset >= 0;
        in_reset = irst_low_cycles == 0;

        // integrator reset and filter bypass
        result[INT_RESET_N]  = irst_low_cycles > RESET_HOLD;
        result[FILT_RESET_N] = !in_reset;

        // frame mode
        result[CF_SEL +: 4]    = (mode_cf == 4'd0) ? 4'd1 : mode_cf;
        result[BW_BYPASS +: 3] = bypass_of(mode_bw);

        // acquisition
        want_before = in_reset || phase == BEFORE;
        want_after  = in_reset || phase == AFTER;
        read_held_a = in_slot && slot_offset <= READ_HOLD_LAST && !slot_read_b;
        read_held_b = in_slot && slot_offset <= READ_HOLD_LAST &&  slot_read_b;
        a_open_last = !last[ACQ_A_BEF] && !last[ACQ_A_AFT];
        b_open_last = !last[ACQ_B_BEF] && !last[ACQ_B_AFT];
        acquire_a   = !mode_b && !read_held_a && b_open_last;
        acquire_b   =  mode_b && !read_held_b && a_open_last;

        result[ACQ_A_BEF] = acquire_a && want_before;
        result[ACQ_A_AFT] = acquire_a && want_after;
        result[ACQ_B_BEF] = acquire_b && want_before;
        result[ACQ_B_AFT] = acquire_b && want_after;

        // readout slot
        if (in_slot) begin
            result[FOL_RESET_N] = slot_offset < VPRE_RETURN;
            if (slot_offset >= RELEASE && slot_offset < RELEASE + PRECHARGE) begin
                result[FOL_BUS]   = 1'b1;
                result[FOL_SEL_A] = !slot_read_b;
                result[FOL_SEL_B] =  slot_read_b;
            end
            if (slot_offset >= RELEASE + PRECHARGE + BREAK && slot_offset < SLOT) begin
                result[CAP_BUS_A] = !slot_read_b;
                result[CAP_BUS_B] =  slot_read_b;
            end
            if (slot_offset >= PARK_START && slot_offset < PARK_START + PARK)
                result[FOL_BUS] = 1'b1;
        end

        // test plate, off VREF one cycle before it meets VTEST, and back
        result[PLATE_REF_N] = plate_request || plate_request_last;
        result[PLATE_TEST]  = plate_request && plate_request_last;

        return result;
    endfunction

    // ------------------------------------------------------------------------
    // Reset state
    // ------------------------------------------------------------------------

    task automatic clear();
        {irst_last, sbef_last, saft_last, rd_en_last} = '0;
        {mode_b, mode_cf, mode_bw}                   = '0;
        phase              = IDLE;
        plate_request      = 1'b0;
        plate_request_last = 1'b0;
        irst_low_cycles    = RESET_HOLD + 1;
        slot_offset        = -1;
        slot_read_b        = 1'b0;
        released_edges     = 0;
        outputs_now        = '0;
        outputs_now        = outputs_of_state('0);
        for (int stage = 0; stage < LATENCY; stage++) pipeline[stage] = outputs_now;
    endtask

    // ------------------------------------------------------------------------
    // One sampling edge
    // ------------------------------------------------------------------------

    task automatic sample();
        logic irst_rise, sbef_fall, saft_rise, saft_fall, rd_en_rise;

        irst_rise  =  irst  && !irst_last;
        sbef_fall  = !sbef  &&  sbef_last;
        saft_rise  =  saft  && !saft_last;
        saft_fall  = !saft  &&  saft_last;
        rd_en_rise =  rd_en && !rd_en_last;

        // frame mode and acquisition phase
        plate_request_last = plate_request;
        if (irst_rise) begin
            mode_b        = ab_sel;
            mode_cf       = cf;
            mode_bw       = bw;
            phase         = BEFORE;
            plate_request = test_en;
        end else begin
            case (phase)
                BEFORE: if (sbef_fall) phase = ARMED;
                ARMED:  if (saft_rise) begin
                            phase         = AFTER;
                            plate_request = 1'b0;
                        end
                AFTER:  if (saft_fall) phase = IDLE;
                default: ;
            endcase
        end

        // integrator reset hold
        if (irst)                                 irst_low_cycles = 0;
        else if (irst_low_cycles <= RESET_HOLD)   irst_low_cycles++;

        // readout slot; its read set is the other set of the mode now in force
        if (slot_offset >= 0) begin
            slot_offset++;
            if (slot_offset > LOCKOUT_LAST) slot_offset = -1;
        end
        if (slot_offset < 0 && rd_en_rise) begin
            slot_offset = 0;
            slot_read_b = !mode_b;
        end

        {irst_last, sbef_last, saft_last, rd_en_last} = {irst, sbef, saft, rd_en};
        outputs_now = outputs_of_state(outputs_now);
    endtask

    // ------------------------------------------------------------------------
    // Clock
    // ------------------------------------------------------------------------

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            clear();
            expected = '0;
        end else if (released_edges < RELEASE_STAGES) begin
            released_edges++;
            expected = '0;
        end else begin
            expected = pipeline[LATENCY - 1];
            for (int stage = LATENCY - 1; stage > 0; stage--) pipeline[stage] = pipeline[stage - 1];
            sample();
            pipeline[0] = outputs_now;
        end

endmodule
