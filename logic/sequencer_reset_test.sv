// ----------------------------------------------------------------------------
// sequencer_reset_test.sv  sequencer outputs known from reset on
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module sequencer_reset_test;

    import sequencer_outputs::*;

    // Every input but the clock is unknown until the test drives it.
    logic       clk     = 1'b0;
    logic       running = 1'b0;
    logic       rst_n;
    logic       ab_sel, irst, sbef, saft, rd_en, test_en;
    logic [3:0] cf;
    logic [1:0] bw;

    wire  [OUTPUTS - 1:0] outputs;

    always #5 if (running) clk = ~clk;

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
        .int_reset_n  (outputs[INT_RESET_N]),
        .filt_reset_n (outputs[FILT_RESET_N]),
        .cf_sel       (outputs[CF_SEL +: 4]),
        .bw_bypass    (outputs[BW_BYPASS +: 3]),
        .acq_a_bef    (outputs[ACQ_A_BEF]),
        .acq_a_aft    (outputs[ACQ_A_AFT]),
        .acq_b_bef    (outputs[ACQ_B_BEF]),
        .acq_b_aft    (outputs[ACQ_B_AFT]),
        .fol_reset_n  (outputs[FOL_RESET_N]),
        .fol_sel_a    (outputs[FOL_SEL_A]),
        .fol_sel_b    (outputs[FOL_SEL_B]),
        .fol_bus      (outputs[FOL_BUS]),
        .cap_bus_a    (outputs[CAP_BUS_A]),
        .cap_bus_b    (outputs[CAP_BUS_B]),
        .plate_test   (outputs[PLATE_TEST]),
        .plate_ref_n  (outputs[PLATE_REF_N])
    );

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    logic [OUTPUTS - 1:0] unknown = '0;

    task automatic check(string when);
        for (int b = 0; b < OUTPUTS; b++)
            if (outputs[b] !== 1'b0 && outputs[b] !== 1'b1 && !unknown[b]) begin
                unknown[b] = 1'b1;
                $display("UNKNOWN %s is %b %s (%0d ns)", output_name(b), outputs[b], when, $time);
            end
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        #2 rst_n = 1'b0;
        #3 check("after RST_N fell, before any clock edge");

        running = 1'b1;
        repeat (5) @(posedge clk) #1 check("with RST_N low and the other inputs unknown");

        @(negedge clk);
        {ab_sel, irst, sbef, saft, rd_en, test_en} = '0;
        cf = 4'd0;
        bw = 2'd0;
        repeat (2) @(posedge clk) #1 check("with RST_N low and the inputs idle");

        @(negedge clk) rst_n = 1'b1;
        repeat (40) @(posedge clk) #1 check("after RST_N rose, inputs idle");

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
