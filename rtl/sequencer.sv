// ----------------------------------------------------------------------------
// sequencer.sv  acquisition and readout phase sequencer
// ----------------------------------------------------------------------------

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ab_sel,
    input  logic       irst,
    input  logic       sbef,
    input  logic       saft,
    input  logic       rd_en,
    input  logic       test_en,
    input  logic [3:0] cf,
    input  logic [1:0] bw,
    output logic       int_reset_n,
    output logic       filt_reset_n,
    output logic [3:0] cf_sel,
    output logic [2:0] bw_bypass,
    output logic       acq_a_bef,
    output logic       acq_a_aft,
    output logic       acq_b_bef,
    output logic       acq_b_aft,
    output logic       fol_reset_n,
    output logic       fol_sel_a,
    output logic       fol_sel_b,
    output logic       fol_bus,
    output logic       cap_bus_a,
    output logic       cap_bus_b,
    output logic       plate_test,
    output logic       plate_ref_n
);

    // ------------------------------------------------------------------------
    // Slot timing in clock cycles
    // ------------------------------------------------------------------------

    localparam int PRECHARGE_FIRST = 1;
    localparam int PRECHARGE_LAST  = 17;
    localparam int CONNECT_FIRST   = 19;
    localparam int CONNECT_LAST    = 24;
    localparam int RELEASE_LAST    = 25;
    localparam int PARK_FIRST      = 27;
    localparam int PARK_LAST       = 36;
    localparam int SLOT_LAST       = 37;

    // Integrator reset is held this long after the filter bypass opens
    localparam int RESET_HOLD      = 30;

    // ------------------------------------------------------------------------
    // Reset synchronizer
    // ------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // ------------------------------------------------------------------------
    // Input registers and edge detect
    // ------------------------------------------------------------------------

    logic       irst_q, sbef_q, saft_q, rd_en_q;
    logic       irst_qq, sbef_qq, saft_qq, rd_en_qq;
    logic       ab_sel_q, test_en_q;
    logic [3:0] cf_q;
    logic [1:0] bw_q;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            {irst_q, sbef_q, saft_q, rd_en_q}     <= '0;
            {irst_qq, sbef_qq, saft_qq, rd_en_qq} <= '0;
            {ab_sel_q, test_en_q, cf_q, bw_q}     <= '0;
        end else begin
            {irst_q, sbef_q, saft_q, rd_en_q}     <= {irst, sbef, saft, rd_en};
            {irst_qq, sbef_qq, saft_qq, rd_en_qq} <= {irst_q, sbef_q, saft_q, rd_en_q};
            {ab_sel_q, test_en_q, cf_q, bw_q}     <= {ab_sel, test_en, cf, bw};
        end

    logic irst_rise, sbef_fall, saft_rise, saft_fall, rd_en_rise;

    assign irst_rise  =  irst_q  & ~irst_qq;
    assign sbef_fall  = ~sbef_q  &  sbef_qq;
    assign saft_rise  =  saft_q  & ~saft_qq;
    assign saft_fall  = ~saft_q  &  saft_qq;
    assign rd_en_rise =  rd_en_q & ~rd_en_qq;

    // ------------------------------------------------------------------------
    // Frame mode, taken at IRST rise (test mode is plate_request below)
    // ------------------------------------------------------------------------

    logic       acquire_b;
    logic [3:0] cf_frame;
    logic [1:0] bw_frame;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            acquire_b <= 1'b0;
            cf_frame  <= '0;
            bw_frame  <= '0;
        end else if (irst_rise) begin
            acquire_b <= ab_sel_q;
            cf_frame  <= cf_q;
            bw_frame  <= bw_q;
        end

    // ------------------------------------------------------------------------
    // Acquisition phases
    // ------------------------------------------------------------------------

    logic in_reset;
    logic before_window;
    logic after_armed;
    logic after_window;
    logic plate_request;
    logic after_start;

    // The after switch closes only on the first SAFT rise once the before
    // sample is stored, so a stray SAFT edge can never disturb either cap.
    assign after_start = saft_rise & after_armed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            in_reset      <= 1'b0;
            before_window <= 1'b0;
            after_armed   <= 1'b0;
            after_window  <= 1'b0;
            plate_request <= 1'b0;
        end else begin
            in_reset <= irst_q;

            if (irst_rise) begin
                before_window <= 1'b1;
                after_armed   <= 1'b0;
                after_window  <= 1'b0;
                plate_request <= test_en_q;
            end else begin
                if (before_window && sbef_fall) begin
                    before_window <= 1'b0;
                    after_armed   <= 1'b1;
                end

                if (after_start) begin
                    after_armed   <= 1'b0;
                    after_window  <= 1'b1;
                    plate_request <= 1'b0;
                end else if (saft_fall) begin
                    after_window <= 1'b0;
                end
            end
        end

    // The integrator reset opens RESET_HOLD cycles after the bypass. While the bypass is
    // closed the amplifier drives the VSS-referred sample caps, and its output and summing node
    // carry any ground ripple; the line would keep that charge if the reset opened then.
    localparam int HOLD_BITS = $clog2(RESET_HOLD + 1);

    logic [HOLD_BITS-1:0] hold_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n)      hold_count <= '0;
        else if (in_reset) hold_count <= HOLD_BITS'(RESET_HOLD);
        else if (hold_count != '0) hold_count <= hold_count - 1'b1;

    // ------------------------------------------------------------------------
    // Readout slot
    // ------------------------------------------------------------------------

    logic       slot_active;
    logic [5:0] slot_count;
    logic       read_b;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            slot_active <= 1'b0;
            slot_count  <= '0;
            read_b      <= 1'b0;
        end else if (!slot_active) begin
            if (rd_en_rise) begin
                slot_active <= 1'b1;
                slot_count  <= '0;
                read_b      <= irst_rise ? ~ab_sel_q : ~acquire_b;
            end
        end else begin
            slot_count <= slot_count + 6'd1;
            if (slot_count == SLOT_LAST) slot_active <= 1'b0;
        end

    logic precharge, connect, park, release_hold, read_a_slot, read_b_slot;

    assign precharge    = slot_active && slot_count >= PRECHARGE_FIRST && slot_count <= PRECHARGE_LAST;
    assign connect      = slot_active && slot_count >= CONNECT_FIRST   && slot_count <= CONNECT_LAST;
    assign park         = slot_active && slot_count >= PARK_FIRST      && slot_count <= PARK_LAST;
    assign release_hold = slot_active && slot_count <= RELEASE_LAST;
    assign read_a_slot  = slot_active && !read_b;
    assign read_b_slot  = slot_active &&  read_b;

    // ------------------------------------------------------------------------
    // Registered outputs
    // ------------------------------------------------------------------------

    // After the read the followers, back on VPRE, park both bus lines there. A held cap
    // couples to its bus line, so the line's level when a set takes its samples would
    // otherwise carry the last read of the other set into them.
    // A set on the bus keeps its acquisition switches open for the whole slot,
    // which gives one idle cycle on each side of its readout switches.
    // A set also waits for the other set's switches to open, since an IRST that
    // changes the set during an open window would otherwise join both sets'
    // caps on the filter output as the shifters switch.
    logic acquire_a_enable, acquire_b_enable;
    logic acquiring_a, acquiring_b;
    logic plate_held;

    assign acquiring_a      = acq_a_bef || acq_a_aft;
    assign acquiring_b      = acq_b_bef || acq_b_aft;
    assign acquire_a_enable = !acquire_b && !read_a_slot && !acquiring_b;
    assign acquire_b_enable =  acquire_b && !read_b_slot && !acquiring_a;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            int_reset_n  <= 1'b0;
            filt_reset_n <= 1'b0;
            cf_sel       <= '0;
            bw_bypass    <= '0;
            acq_a_bef    <= 1'b0;
            acq_a_aft    <= 1'b0;
            acq_b_bef    <= 1'b0;
            acq_b_aft    <= 1'b0;
            fol_reset_n  <= 1'b0;
            fol_sel_a    <= 1'b0;
            fol_sel_b    <= 1'b0;
            fol_bus      <= 1'b0;
            cap_bus_a    <= 1'b0;
            cap_bus_b    <= 1'b0;
            plate_test   <= 1'b0;
            plate_ref_n  <= 1'b0;
            plate_held   <= 1'b0;
        end else begin
            int_reset_n  <= !in_reset && hold_count == '0;
            filt_reset_n <= !in_reset;

            cf_sel <= (cf_frame == 4'd0) ? 4'd1 : cf_frame;
            case (bw_frame)
                2'd0:    bw_bypass <= 3'b111;
                2'd1:    bw_bypass <= 3'b110;
                2'd2:    bw_bypass <= 3'b100;
                default: bw_bypass <= 3'b000;
            endcase

            acq_a_bef <= acquire_a_enable && (in_reset || before_window);
            acq_a_aft <= acquire_a_enable && (in_reset || after_window);
            acq_b_bef <= acquire_b_enable && (in_reset || before_window);
            acq_b_aft <= acquire_b_enable && (in_reset || after_window);

            fol_reset_n <= release_hold;
            fol_sel_a   <= precharge && !read_b;
            fol_sel_b   <= precharge &&  read_b;
            fol_bus     <= precharge || park;
            cap_bus_a   <= connect && !read_b;
            cap_bus_b   <= connect &&  read_b;

            // Plate leaves VREF one cycle before it meets VTEST, and back. A request that drops
            // for one cycle waits again, so the plate never meets VTEST on a one-cycle gap.
            plate_held  <= plate_request;
            plate_ref_n <= plate_request || plate_held;
            plate_test  <= plate_request && plate_held;
        end

endmodule
