// ----------------------------------------------------------------------------
// ripple_controls.sv  sequencer outputs of the ripple frames, as PWL
// ----------------------------------------------------------------------------

// The ripple bench drives the channel's kit buffers from this record of the sequencer's own
// outputs, which frees its transient from the co-simulation's 1 ns step limit. Each output
// starts to move 1 ns after its clock edge and takes 1 ns, as through the co-simulation's
// bridges.
`timescale 1ns/1ps

module ripple_controls;

    // ------------------------------------------------------------------------
    // Frame schedule
    // ------------------------------------------------------------------------

    // Frames 0 and 1 are references on A and B. Each supply then has an opening frame, in
    // whose slot the previous supply's last frame is read before the window opens, and four
    // frames whose CDS interval is a whole number of ripple periods and a half, so that the two
    // samples sit on opposite levels. The last frame only reads.
    localparam int FRAMES      = 18;
    localparam int PERIOD      = 100;     // ripple period
    localparam int RESET       = 1000;    // IRST high
    localparam int READ_DELAY  = 1200;    // RD_EN rise after IRST rise
    localparam int WAIT        = 7500;    // IRST fall to SBEF fall, 5 tau_total at slow_cold
    localparam int AFTER_DELAY = 100;     // SBEF fall to SAFT rise
    localparam int GAP         = 300;     // SAFT fall to next IRST rise
    localparam int INTERVAL    = 5000;    // CDS interval, whole periods
    localparam int RELEASE     = 200;     // RST_N release
    localparam int FIRST       = 500;     // first IRST rise
    localparam int STOP_DELAY  = 600;     // RD_EN rise to the end of the run, past the last window

    // Phase of each frame's SBEF fall in the ripple period, -1 where any phase will do, and
    // half a period added to the interval where the frame samples opposite levels
    int phase   [FRAMES] = '{-1, -1,
                             -1, 0, 10, 20, 30,
                             -1, 0, 10, 20, 30,
                             -1, 0, 10, 20, 30,
                             -1};
    bit opposite[FRAMES] = '{0, 0,
                             0, 1, 1, 1, 1,
                             0, 1, 1, 1, 1,
                             0, 1, 1, 1, 1,
                             0};

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic        clk = 1'b0;
    logic        rst_n = 1'b0, ab_sel = 1'b0, irst = 1'b0, sbef = 1'b0, saft = 1'b0, rd_en = 1'b0;
    wire  [20:0] outputs;

    always #5 clk = ~clk;

    sequencer sequencer (
        .clk          (clk),
        .rst_n        (rst_n),
        .ab_sel       (ab_sel),
        .irst         (irst),
        .sbef         (sbef),
        .saft         (saft),
        .rd_en        (rd_en),
        .test_en      (1'b0),
        .cf           (4'd1),
        .bw           (2'd0),
        .int_reset_n  (outputs[20]),
        .filt_reset_n (outputs[19]),
        .cf_sel       (outputs[18:15]),
        .bw_bypass    (outputs[14:12]),
        .acq_a_bef    (outputs[11]),
        .acq_a_aft    (outputs[10]),
        .acq_b_bef    (outputs[9]),
        .acq_b_aft    (outputs[8]),
        .fol_reset_n  (outputs[7]),
        .fol_sel_a    (outputs[6]),
        .fol_sel_b    (outputs[5]),
        .fol_bus      (outputs[4]),
        .cap_bus_a    (outputs[3]),
        .cap_bus_b    (outputs[2]),
        .plate_test   (outputs[1]),
        .plate_ref_n  (outputs[0])
    );

    // Names in the order of the channel's output bridge, most significant first
    string names[21] = '{"L_INT_RESET_N", "L_FILT_RESET_N", "L_CF_SEL3", "L_CF_SEL2", "L_CF_SEL1",
                        "L_CF_SEL0", "L_BW_BYPASS2", "L_BW_BYPASS1", "L_BW_BYPASS0", "L_ACQ_A_BEF",
                        "L_ACQ_A_AFT", "L_ACQ_B_BEF", "L_ACQ_B_AFT", "L_FOL_RESET_N", "L_FOL_SEL_A",
                        "L_FOL_SEL_B", "L_FOL_BUS", "L_CAP_BUS_A", "L_CAP_BUS_B", "L_PLATE_TEST",
                        "L_PLATE_REF_N"};

    // ------------------------------------------------------------------------
    // Frame times
    // ------------------------------------------------------------------------

    longint frame_start[FRAMES];
    longint sample_before[FRAMES];
    longint sample_after[FRAMES];

    function automatic longint wrap(longint value);
        return ((value % PERIOD) + PERIOD) % PERIOD;
    endfunction

    initial begin
        longint time_now;
        time_now = FIRST;
        for (int k = 0; k < FRAMES; k++) begin
            frame_start[k]  = time_now;
            sample_before[k] = time_now + RESET + WAIT;
            if (phase[k] >= 0) begin
                frame_start[k]  += wrap(phase[k] - sample_before[k]);
                sample_before[k] += wrap(phase[k] - sample_before[k]);
            end
            sample_after[k] = sample_before[k] + INTERVAL + (opposite[k] ? PERIOD / 2 : 0);
            time_now = sample_after[k] + GAP;
        end
    end

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    initial begin
        #0;
        #(RELEASE) rst_n = 1'b1;
        for (int k = 0; k < FRAMES; k++) begin
            #(frame_start[k] - 100 - $time) ab_sel = k % 2;
            #(frame_start[k] - $time) irst = 1'b1; sbef = 1'b1;
            #(frame_start[k] + RESET - $time) irst = 1'b0;
            if (k > 0) begin
                #(frame_start[k] + READ_DELAY - $time) rd_en = 1'b1;
                #(100) rd_en = 1'b0;
            end
            if (k == FRAMES - 1) begin
                #(frame_start[k] + READ_DELAY + STOP_DELAY - $time) write_record();
                $finish;
            end
            #(sample_before[k] - $time) sbef = 1'b0;
            #(AFTER_DELAY) saft = 1'b1;
            #(sample_after[k] - $time) saft = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    localparam int EDGES = 512;

    longint      edge_time[21][EDGES];
    bit          edge_level[21][EDGES];
    int          edges[21];
    logic [20:0] last;

    initial begin
        last = '0;
        for (int n = 0; n < 21; n++) edges[n] = 0;
    end

    always @(posedge clk) begin : record
        logic level;
        #0.001;
        for (int n = 0; n < 21; n++) begin
            level = outputs[20 - n];
            if (level !== last[20 - n]) begin
                if (level !== 1'b0 && level !== 1'b1) begin
                    $display("ripple_controls: %s unknown at %0t", names[n], $time);
                    $fatal(1);
                end
                if (edges[n] == EDGES) begin
                    $display("ripple_controls: more than %0d edges of %s", EDGES, names[n]);
                    $fatal(1);
                end
                edge_time[n][edges[n]]  = $rtoi($time) + 1;
                edge_level[n][edges[n]] = level;
                edges[n]++;
            end
        end
        last = outputs;
    end

    task automatic write_record();
        string path;
        int    file;
        if (!$value$plusargs("out=%s", path)) begin
            $display("ripple_controls: no +out=FILE");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("ripple_controls: cannot write %s", path);
            $fatal(1);
        end
        $fdisplay(file, "* ripple_controls.inc  written by ripple_controls.sv, do not edit");
        $fdisplay(file, ".param frames=%0d stop=%0dn", FRAMES, $rtoi($time));
        for (int k = 0; k < FRAMES; k++)
            $fdisplay(file, ".param start%0d=%0dn before%0d=%0dn after%0d=%0dn",
                      k, frame_start[k], k, sample_before[k], k, sample_after[k]);
        for (int n = 0; n < 21; n++) begin
            $fwrite(file, "v%s %s_SRC 0 PWL(0 0", names[n], names[n]);
            for (int e = 0; e < edges[n]; e++)
                $fwrite(file, "\n+ %0dn %s %0dn %s", edge_time[n][e], edge_level[n][e] ? "0" : "{dvdd}",
                        edge_time[n][e] + 1, edge_level[n][e] ? "{dvdd}" : "0");
            $fdisplay(file, ")");
            $fdisplay(file, "r%s %s_SRC %s 100", names[n], names[n], names[n]);
        end
        $fclose(file);
    endtask

endmodule
