// ----------------------------------------------------------------------------
// sequencer_bench.sv  self-checking bench of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_bench;

    import sequencer_outputs::*;

    // ------------------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------------------

    localparam int SEED          = 31337;
    localparam int RANDOM_CYCLES = 200000;
    localparam int FRAME_COUNT   = 2000;
    localparam int SHOWN         = 6;       // failures printed in full for each case
    localparam int CASES         = 32;
    localparam int RESET_HOLD    = 30;

    // ------------------------------------------------------------------------
    // Pins, sequencer and model
    // ------------------------------------------------------------------------

    logic       clk = 1'b0;
    logic       rst_n;
    logic       ab_sel  = 1'b0;
    logic       irst    = 1'b0;
    logic       sbef    = 1'b0;
    logic       saft    = 1'b0;
    logic       rd_en   = 1'b0;
    logic       test_en = 1'b0;
    logic [3:0] cf      = 4'd0;
    logic [1:0] bw      = 2'd0;

    wire  [OUTPUTS - 1:0] actual;
    wire  [OUTPUTS - 1:0] expected;

    always #5 clk = ~clk;

    sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .ab_sel       (ab_sel),
        .irst         (irst),
        .sbef         (sbef),
        .saft         (saft),
        .rd_en        (rd_en),
        .test_en      (test_en),
        .cf           (cf),
        .bw           (bw),
        .int_reset_n  (actual[INT_RESET_N]),
        .filt_reset_n (actual[FILT_RESET_N]),
        .cf_sel       (actual[CF_SEL +: 4]),
        .bw_bypass    (actual[BW_BYPASS +: 3]),
        .acq_a_bef    (actual[ACQ_A_BEF]),
        .acq_a_aft    (actual[ACQ_A_AFT]),
        .acq_b_bef    (actual[ACQ_B_BEF]),
        .acq_b_aft    (actual[ACQ_B_AFT]),
        .fol_reset_n  (actual[FOL_RESET_N]),
        .fol_sel_a    (actual[FOL_SEL_A]),
        .fol_sel_b    (actual[FOL_SEL_B]),
        .fol_bus      (actual[FOL_BUS]),
        .cap_bus_a    (actual[CAP_BUS_A]),
        .cap_bus_b    (actual[CAP_BUS_B]),
        .plate_test   (actual[PLATE_TEST]),
        .plate_ref_n  (actual[PLATE_REF_N])
    );

    sequencer_model model (
        .clk      (clk),
        .rst_n    (rst_n),
        .ab_sel   (ab_sel),
        .irst     (irst),
        .sbef     (sbef),
        .saft     (saft),
        .rd_en    (rd_en),
        .test_en  (test_en),
        .cf       (cf),
        .bw       (bw),
        .expected (expected)
    );

    // ------------------------------------------------------------------------
    // Failures by case
    // ------------------------------------------------------------------------

    string case_name[CASES];
    int    case_failures[CASES];
    int    case_cycles[CASES];
    int    case_count   = 0;
    int    failures     = 0;
    int    cycle        = 0;
    bit    checking     = 1'b0;

    task automatic uncovered(string what);
        failures++;
        $display("FAIL coverage: no %s in the random runs", what);
    endtask

    task automatic fail(string what);
        failures++;
        case_failures[case_count]++;
        if (case_failures[case_count] <= SHOWN)
            $display("FAIL %s, cycle %0d (%0d ns): %s", case_name[case_count], cycle, $time, what);
    endtask

    // ------------------------------------------------------------------------
    // Switch pairs that could short two nodes
    // ------------------------------------------------------------------------

    // fol_reset_n and plate_ref_n close their switch when low.
    localparam logic [OUTPUTS - 1:0] ACTIVE_LOW = (1 << FOL_RESET_N) | (1 << PLATE_REF_N);

    function automatic logic closed(logic [OUTPUTS - 1:0] word, int bit_index);
        return word[bit_index] ^ ACTIVE_LOW[bit_index];
    endfunction

    function automatic string switch_name(int bit_index);
        if (bit_index == FOL_RESET_N) return "follower reset";
        if (bit_index == PLATE_REF_N) return "plate to VREF";
        return output_name(bit_index);
    endfunction

    localparam int PAIRS = 21;

    int pair_first [PAIRS];
    int pair_second[PAIRS];
    int pair_count = 0;

    task automatic add_pair(int first, int second);
        pair_first[pair_count]  = first;
        pair_second[pair_count] = second;
        pair_count++;
    endtask

    // Acquisition of a set against its readout, the follower input, the bus line, the test plate,
    // and the two sets on the follower inputs, on the bus and on the filter output. The two
    // acquisition switches of one set close together on purpose during IRST.
    initial begin
        add_pair(ACQ_A_BEF, FOL_SEL_A);
        add_pair(ACQ_A_BEF, CAP_BUS_A);
        add_pair(ACQ_A_AFT, FOL_SEL_A);
        add_pair(ACQ_A_AFT, CAP_BUS_A);
        add_pair(ACQ_B_BEF, FOL_SEL_B);
        add_pair(ACQ_B_BEF, CAP_BUS_B);
        add_pair(ACQ_B_AFT, FOL_SEL_B);
        add_pair(ACQ_B_AFT, CAP_BUS_B);

        add_pair(FOL_RESET_N, FOL_SEL_A);
        add_pair(FOL_RESET_N, FOL_SEL_B);
        add_pair(FOL_BUS, CAP_BUS_A);
        add_pair(FOL_BUS, CAP_BUS_B);
        add_pair(FOL_SEL_A, CAP_BUS_A);
        add_pair(FOL_SEL_B, CAP_BUS_B);
        add_pair(PLATE_TEST, PLATE_REF_N);

        add_pair(FOL_SEL_A, FOL_SEL_B);
        add_pair(CAP_BUS_A, CAP_BUS_B);
        add_pair(ACQ_A_BEF, ACQ_B_BEF);
        add_pair(ACQ_A_BEF, ACQ_B_AFT);
        add_pair(ACQ_A_AFT, ACQ_B_BEF);
        add_pair(ACQ_A_AFT, ACQ_B_AFT);
    end

    // ------------------------------------------------------------------------
    // Checks at every clock edge
    // ------------------------------------------------------------------------

    logic [OUTPUTS - 1:0] last;
    int   bypass_open_cycles;
    bit   bypass_after_irst;
    bit   reset_seen = 1'b0;

    task automatic check_reset_state(string when);
        for (int b = 0; b < OUTPUTS; b++)
            if (actual[b] !== 1'b0)
                fail($sformatf("%s is %b %s, not in its reset state", output_name(b), actual[b], when));
    endtask

    task automatic check_model();
        if (actual !== expected)
            for (int b = 0; b < OUTPUTS; b++)
                if (actual[b] !== expected[b])
                    fail($sformatf("%s is %b, the model gives %b", output_name(b), actual[b], expected[b]));
    endtask

    // A pair passes a cycle only if the two switches are not closed together and neither closes
    // on the edge where the other opens. Only pairs with both switches closed in this cycle or the
    // last are looked at closely.
    task automatic check_pairs();
        logic [OUTPUTS - 1:0] closed_now, closed_near;
        int first, second;
        closed_now  = actual ^ ACTIVE_LOW;
        closed_near = closed_now | (last ^ ACTIVE_LOW);
        for (int p = 0; p < pair_count; p++) begin
            first  = pair_first[p];
            second = pair_second[p];
            if (closed_near[first] && closed_near[second]) begin
                if (closed(actual, first) && closed(actual, second))
                    fail($sformatf("%s and %s closed together", switch_name(first), switch_name(second)));
                else if ((closed(last, first) && closed(actual, second)) ||
                         (closed(last, second) && closed(actual, first)))
                    fail($sformatf("no break between %s and %s", switch_name(first), switch_name(second)));
            end
        end
    endtask

    // The integrator reset is never open while the bypass is closed, and after an IRST it opens
    // exactly RESET_HOLD cycles after the bypass. A bypass that has been closed since reset opens
    // with the integrator reset, and only a bypass that closes again arms the check.
    task automatic check_reset_hold();
        if (!actual[FILT_RESET_N]) begin
            if (actual[INT_RESET_N]) fail("integrator reset open while the filter bypass is closed");
            if (last[FILT_RESET_N]) bypass_after_irst = 1'b1;
            bypass_open_cycles = 0;
        end else begin
            if (bypass_after_irst) begin
                if (bypass_open_cycles < RESET_HOLD && actual[INT_RESET_N])
                    fail($sformatf("integrator reset open %0d cycles after the bypass", bypass_open_cycles));
                if (bypass_open_cycles == RESET_HOLD && !actual[INT_RESET_N])
                    fail($sformatf("integrator reset still closed %0d cycles after the bypass", RESET_HOLD));
            end
            bypass_open_cycles++;
        end
    endtask

    always @(posedge clk) begin
        #1;
        cycle++;
        if (checking) begin
            if (!rst_n) check_reset_state("with RST_N low");
            check_model();
            check_pairs();
            if (rst_n) check_reset_hold();
        end
        last = actual;
    end

    // Outputs leave their state at once when RST_N falls, with no clock edge.
    always @(negedge rst_n) begin
        #1;
        if (checking) check_reset_state("1 ns after RST_N fell");
        last               = actual;
        bypass_after_irst  = 1'b0;
        bypass_open_cycles = 0;
    end

    // ------------------------------------------------------------------------
    // Coverage of the random runs
    // ------------------------------------------------------------------------

    logic [4:0] sampled, sampled_last;    // irst, sbef, saft, rd_en, ab_sel
    int covered_same_clock   = 0;
    int covered_neighbours   = 0;
    int covered_open_window  = 0;
    int covered_resets       = 0;
    bit window_open          = 1'b0;
    int last_irst_rise       = -100;
    int last_rd_en_rise      = -100;

    always @(posedge clk) begin
        sampled_last = sampled;
        sampled      = {irst, sbef, saft, rd_en, ab_sel};
        if (sampled[4] && !sampled_last[4]) begin
            if (window_open) covered_open_window++;
            last_irst_rise = cycle;
        end
        if (sampled[1] && !sampled_last[1]) last_rd_en_rise = cycle;
        if (sampled[4] && !sampled_last[4] && sampled[1] && !sampled_last[1]) covered_same_clock++;
        else if ((sampled[4] && !sampled_last[4] && cycle - last_rd_en_rise == 1) ||
                 (sampled[1] && !sampled_last[1] && cycle - last_irst_rise == 1))
            covered_neighbours++;
        window_open = |actual[ACQ_A_BEF:ACQ_B_AFT] && actual[FILT_RESET_N];
    end

    // ------------------------------------------------------------------------
    // Stimulus helpers
    // ------------------------------------------------------------------------

    task automatic cycles(int count);
        repeat (count) @(negedge clk);
    endtask

    task automatic idle_pins();
        {ab_sel, irst, sbef, saft, rd_en, test_en} = '0;
        cf = 4'd0;
        bw = 2'd0;
    endtask

    // Each case starts from reset.
    task automatic begin_case(string name);
        case_name[case_count]     = name;
        case_failures[case_count] = 0;
        case_cycles[case_count]   = cycle;
        @(negedge clk);
        #2 rst_n = 1'b0;
        idle_pins();
        cycles(3);
        rst_n = 1'b1;
        cycles(4);
    endtask

    task automatic end_case();
        cycles(40);
        case_cycles[case_count] = cycle - case_cycles[case_count];
        case_count++;
    endtask

    // A frame in the channel's order: SBEF rises with IRST, the before sample is taken at SBEF
    // fall and the after sample at SAFT fall. RD_EN rises read_at cycles after IRST rise, within
    // the IRST pulse, unless read_at is negative. The mode is set lead cycles ahead of IRST rise.
    localparam int IRST_CYCLES = 100;
    localparam int BEFORE_WAIT = 30;
    localparam int TRACK       = 10;
    localparam int INTERVAL    = 50;

    task automatic frame(logic set_b, logic [3:0] code, logic [1:0] setting, logic test, int read_at);
        ab_sel  = set_b;
        cf      = code;
        bw      = setting;
        test_en = test;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        if (read_at >= 0) begin
            cycles(read_at);
            rd_en = 1'b1;
            cycles(10);
            rd_en = 1'b0;
            cycles(IRST_CYCLES - read_at - 10);
        end else begin
            cycles(IRST_CYCLES);
        end
        irst = 1'b0;
        cycles(BEFORE_WAIT);
        sbef = 1'b0;
        cycles(TRACK);
        saft = 1'b1;
        cycles(INTERVAL);
        saft = 1'b0;
        cycles(5);
    endtask

    // A frame up to IRST rise, in the middle of its IRST pulse
    task automatic frame_start(logic set_b);
        ab_sel = set_b;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
    endtask

    task automatic frame_rest(int irst_left);
        cycles(irst_left);
        irst = 1'b0;
        cycles(BEFORE_WAIT);
        sbef = 1'b0;
        cycles(TRACK);
        saft = 1'b1;
        cycles(INTERVAL);
        saft = 1'b0;
        cycles(5);
    endtask

    // ------------------------------------------------------------------------
    // Directed cases
    // ------------------------------------------------------------------------

    task automatic case_reset_state();
        begin_case("reset state, inputs moving under reset, reset in a slot");
        #2 rst_n = 1'b0;
        for (int k = 0; k < 30; k++) begin
            {ab_sel, irst, sbef, saft, rd_en, test_en} = 6'(k * 37 + 11);
            cf = 4'(k * 5);
            bw = 2'(k);
            @(negedge clk);
        end
        idle_pins();
        rst_n = 1'b1;
        cycles(10);
        frame_start(1'b0);
        cycles(20);
        rd_en = 1'b1;
        cycles(12);
        #3 rst_n = 1'b0;
        cycles(3);
        idle_pins();
        rst_n = 1'b1;
        cycles(5);
        frame(1'b1, 4'd15, 2'd3, 1'b1, 20);
        frame(1'b0, 4'd15, 2'd3, 1'b0, 20);
        end_case();
    endtask

    task automatic case_nominal();
        begin_case("frames on A and B in turn, every CF and BW setting");
        for (int k = 0; k < 8; k++) frame(1'(k % 2), 4'(k * 2), 2'(k % 4), 1'b0, 20);
        frame(1'b0, 4'd15, 2'd0, 1'b0, 20);
        frame(1'b1, 4'd1, 2'd3, 1'b0, 20);
        end_case();
    endtask

    task automatic case_test_mode();
        begin_case("test mode frames, plate steps at SAFT rise");
        frame(1'b0, 4'd4, 2'd0, 1'b1, 20);
        frame(1'b1, 4'd4, 2'd0, 1'b1, 20);
        frame(1'b0, 4'd4, 2'd0, 1'b0, 20);
        end_case();
    endtask

    // IRST rises offset cycles after RD_EN (negative: before it) with AB_SEL changed.
    task automatic s3(int offset, logic set_b);
        frame(!set_b, 4'd8, 2'd0, 1'b0, 20);
        ab_sel = set_b;
        cycles(5);
        if (offset < 0) begin
            irst = 1'b1;
            sbef = 1'b1;
            cycles(-offset);
            rd_en = 1'b1;
        end else begin
            rd_en = 1'b1;
            cycles(offset);
            irst = 1'b1;
            sbef = 1'b1;
        end
        cycles(10);
        rd_en = 1'b0;
        frame_rest(60);
        frame(!set_b, 4'd8, 2'd0, 1'b0, 20);
    endtask

    task automatic case_s3_before();
        begin_case("S3, IRST one clock before RD_EN, both set changes");
        s3(-1, 1'b1);
        s3(-1, 1'b0);
        end_case();
    endtask

    task automatic case_s3_same();
        begin_case("S3, IRST and RD_EN on the same clock, both set changes");
        s3(0, 1'b1);
        s3(0, 1'b0);
        end_case();
    endtask

    task automatic case_s3_after();
        begin_case("S3, IRST one clock after RD_EN, both set changes");
        s3(1, 1'b1);
        s3(1, 1'b0);
        end_case();
    endtask

    // SBEF rises again early, falls in the after window and rises before the next IRST.
    task automatic case_s4();
        begin_case("S4, early SBEF pulses after the before sample");
        frame(1'b1, 4'd8, 2'd1, 1'b0, 20);
        ab_sel = 1'b0;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(IRST_CYCLES);
        irst = 1'b0;
        cycles(BEFORE_WAIT);
        sbef = 1'b0;
        cycles(3);
        sbef = 1'b1;
        cycles(TRACK - 3);
        saft = 1'b1;
        cycles(10);
        sbef = 1'b0;
        cycles(5);
        sbef = 1'b1;
        cycles(2);
        sbef = 1'b0;
        cycles(INTERVAL - 17);
        saft = 1'b0;
        cycles(4);
        sbef = 1'b1;
        cycles(3);
        sbef = 1'b0;
        cycles(6);
        sbef = 1'b1;
        cycles(20);
        frame(1'b1, 4'd8, 2'd1, 1'b0, 20);
        frame(1'b0, 4'd8, 2'd1, 1'b0, 20);
        end_case();
    endtask

    // RD_EN rises ten cycles before an IRST rise that changes AB_SEL.
    task automatic case_r6a();
        begin_case("R6 (a), RD_EN ten cycles before an IRST rise that changes the set");
        frame(1'b1, 4'd8, 2'd0, 1'b0, 20);
        ab_sel = 1'b0;
        rd_en  = 1'b1;
        cycles(10);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(10);
        rd_en = 1'b0;
        frame_rest(IRST_CYCLES - 10);
        frame(1'b1, 4'd8, 2'd0, 1'b0, 20);
        frame(1'b0, 4'd8, 2'd0, 1'b0, -1);
        ab_sel = 1'b1;
        rd_en  = 1'b1;
        cycles(10);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(10);
        rd_en = 1'b0;
        frame_rest(IRST_CYCLES - 10);
        end_case();
    endtask

    // CF, BW and AB_SEL change during SAFT, and a read follows within the frame.
    task automatic case_r6b();
        begin_case("R6 (b), CF 15 to 8 and other mode pins moving during SAFT");
        frame(1'b1, 4'd15, 2'd3, 1'b0, 20);
        ab_sel = 1'b0;
        cf     = 4'd15;
        bw     = 2'd3;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(IRST_CYCLES);
        irst = 1'b0;
        cycles(BEFORE_WAIT);
        sbef = 1'b0;
        cycles(TRACK);
        saft = 1'b1;
        cycles(10);
        cf     = 4'd8;
        bw     = 2'd0;
        ab_sel = 1'b1;
        test_en = 1'b1;
        cycles(5);
        rd_en = 1'b1;
        cycles(10);
        rd_en = 1'b0;
        cycles(INTERVAL - 25);
        saft = 1'b0;
        cycles(40);
        frame(1'b0, 4'd8, 2'd0, 1'b0, 20);
        end_case();
    endtask

    // TEST_EN rises after IRST, so the plate stays on VREF for the frame.
    task automatic case_r6c();
        begin_case("R6 (c), TEST_EN rising after IRST");
        frame(1'b1, 4'd8, 2'd0, 1'b0, 20);
        ab_sel = 1'b0;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(1);
        test_en = 1'b1;
        frame_rest(IRST_CYCLES - 1);
        frame(1'b1, 4'd8, 2'd0, 1'b1, 20);
        end_case();
    endtask

    task automatic case_reset_hold();
        begin_case("integrator reset hold, IRST again during the hold, one-cycle IRST");
        frame(1'b0, 4'd8, 2'd0, 1'b0, 20);
        irst = 1'b1;
        cycles(30);
        irst = 1'b0;
        cycles(5);
        irst = 1'b1;
        cycles(3);
        irst = 1'b0;
        cycles(RESET_HOLD);
        irst = 1'b1;
        cycles(1);
        irst = 1'b0;
        cycles(RESET_HOLD - 1);
        irst = 1'b1;
        cycles(1);
        irst = 1'b0;
        cycles(30);
        end_case();
    endtask

    // RD_EN rises at spacings around the slot and its lockout, and stays high over several slots.
    task automatic case_slots();
        begin_case("readout slots back to back, RD_EN rising during a slot, RD_EN held high");
        frame(1'b0, 4'd8, 2'd0, 1'b0, 20);
        for (int spacing = 24; spacing <= 32; spacing++) begin
            rd_en = 1'b1;
            cycles(1);
            rd_en = 1'b0;
            cycles(spacing - 1);
        end
        rd_en = 1'b1;
        cycles(100);
        rd_en = 1'b0;
        cycles(40);
        end_case();
    endtask

    // IRST rises while a window of the other set is still open.
    task automatic case_open_window();
        begin_case("IRST rising in an open after window and an open before window, set changed");
        frame_start(1'b0);
        frame_rest(IRST_CYCLES);
        ab_sel = 1'b0;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(IRST_CYCLES);
        irst = 1'b0;
        cycles(BEFORE_WAIT);
        sbef = 1'b0;
        cycles(TRACK);
        saft = 1'b1;
        cycles(20);
        ab_sel = 1'b1;
        cycles(5);
        irst = 1'b1;
        sbef = 1'b1;
        cycles(IRST_CYCLES);
        irst = 1'b0;
        saft = 1'b0;
        cycles(20);
        ab_sel = 1'b0;
        cycles(5);
        irst = 1'b1;
        cycles(20);
        irst = 1'b0;
        cycles(40);
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Random runs
    // ------------------------------------------------------------------------

    integer seed = SEED;

    function automatic bit chance(int one_in);
        return (($random(seed) & 32'h7fffffff) % one_in) == 0;
    endfunction

    function automatic int pick(int low, int high);
        return low + (($random(seed) & 32'h7fffffff) % (high - low + 1));
    endfunction

    // Every pin toggles at random, RST_N now and then between clock edges.
    task automatic case_random_pins();
        begin_case($sformatf("random pins, seed %0d, %0d cycles", SEED, RANDOM_CYCLES));
        for (int k = 0; k < RANDOM_CYCLES; k++) begin
            if (chance(60)) irst    = !irst;
            if (chance(25)) sbef    = !sbef;
            if (chance(25)) saft    = !saft;
            if (chance(15)) rd_en   = !rd_en;
            if (chance(40)) ab_sel  = !ab_sel;
            if (chance(40)) test_en = !test_en;
            if (chance(50)) cf      = 4'(pick(0, 15));
            if (chance(50)) bw      = 2'(pick(0, 3));
            if (chance(5000)) begin
                covered_resets++;
                #(pick(1, 4)) rst_n = 1'b0;
                cycles(pick(1, 4));
                rst_n = 1'b1;
            end else begin
                @(negedge clk);
            end
        end
        idle_pins();
        end_case();
    endtask

    // Frames in the channel's order with short random timing, the read and the set change placed
    // within a few cycles of IRST rise.
    task automatic case_random_frames();
        int irst_width, before_wait, track, interval, gap, read_shift, select_shift, length;
        int time_irst, time_before, time_saft, time_after, time_read, time_select;
        logic set_b;
        begin_case($sformatf("random frames, seed %0d, %0d frames", SEED + 1, FRAME_COUNT));
        seed  = SEED + 1;
        set_b = 1'b0;
        for (int f = 0; f < FRAME_COUNT; f++) begin
            irst_width   = pick(1, 40);
            before_wait  = pick(0, 20);
            track        = pick(1, 10);
            interval     = pick(1, 30);
            gap          = pick(0, 10);
            read_shift   = pick(-3, 3);
            select_shift = pick(-3, 2);
            time_irst    = 4;
            time_before  = time_irst + irst_width + before_wait;
            time_saft    = time_before + track;
            time_after   = time_saft + interval;
            time_read    = time_irst + read_shift;
            time_select  = time_irst + select_shift;
            length       = time_after + gap;
            if (chance(2)) set_b = !set_b;
            if (chance(4)) test_en = !test_en;
            if (chance(4)) cf = 4'(pick(0, 15));
            if (chance(4)) bw = 2'(pick(0, 3));
            for (int c = 0; c <= length; c++) begin
                if (c == time_select)              ab_sel = set_b;
                if (c == time_irst)                {irst, sbef} = 2'b11;
                if (c == time_irst + irst_width)   irst  = 1'b0;
                if (c == time_before)              sbef  = 1'b0;
                if (c == time_saft)                saft  = 1'b1;
                if (c == time_after)               saft  = 1'b0;
                if (c == time_read)                rd_en = 1'b1;
                if (c == time_read + 8)            rd_en = 1'b0;
                @(negedge clk);
            end
        end
        idle_pins();
        end_case();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        int missed;
        #1 rst_n = 1'b0;
        cycles(2);
        checking = 1'b1;

        case_reset_state();
        case_nominal();
        case_test_mode();
        case_s3_before();
        case_s3_same();
        case_s3_after();
        case_s4();
        case_r6a();
        case_r6b();
        case_r6c();
        case_reset_hold();
        case_slots();
        case_open_window();
        case_random_pins();
        case_random_frames();

        $display("");
        $display("%-80s %8s %8s", "Case", "Cycles", "Failures");
        missed = 0;
        for (int k = 0; k < case_count; k++) begin
            $display("%-80s %8d %8d", case_name[k], case_cycles[k], case_failures[k]);
            if (case_failures[k] > 0) missed++;
        end
        $display("");
        $display("random runs: %0d IRST and RD_EN rises on the same clock, %0d one clock apart, %0d IRST rises in an open window, %0d resets",
                 covered_same_clock, covered_neighbours, covered_open_window, covered_resets);

        // Coverage holes
        // A stimulus that never reaches one of these cases proves nothing about it, so each
        // empty count is a failure of its own.
        if (covered_same_clock == 0)  uncovered("IRST and RD_EN rises on the same clock");
        if (covered_neighbours == 0)  uncovered("IRST and RD_EN rises one clock apart");
        if (covered_open_window == 0) uncovered("IRST rise in an open acquisition window");
        if (covered_resets == 0)      uncovered("reset between clock edges");
        if (missed > 0) begin
            $display("missed cases:");
            for (int k = 0; k < case_count; k++)
                if (case_failures[k] > 0) $display("  %s (%0d failures)", case_name[k], case_failures[k]);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
