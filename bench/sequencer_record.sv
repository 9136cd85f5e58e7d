// ----------------------------------------------------------------------------
// sequencer_record.sv  sequencer outputs of a bench schedule, as PWL
// ----------------------------------------------------------------------------

// A bench's schedule instantiates this recorder, drives its thirteen pins, starts its frames,
// marks the times its deck needs and calls finish. The record holds the 21 sequencer outputs as
// PWL sources for the kit buffers of channel_driven, so the bench's transient needs neither the
// co-simulation nor its 1 ns step limit. Each output starts to move 1 ns after the clock edge
// that sets it and takes 1 ns, as through the co-simulation's bridges, and the clock has the
// co-simulation's phase.
`timescale 1ns/1ps

module sequencer_record #(parameter longint READ = 1200);

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    // The schedule sets rst_n, ab_sel, test_en, cf and bw, and frame sets the rest.
    logic       rst_n   = 1'b0;
    logic       ab_sel  = 1'b0;
    logic       irst    = 1'b0;
    logic       sbef    = 1'b0;
    logic       saft    = 1'b0;
    logic       rd_en   = 1'b0;
    logic       test_en = 1'b0;
    logic [3:0] cf      = 4'd0;
    logic [1:0] bw      = 2'd0;

    // ------------------------------------------------------------------------
    // Sequencer
    // ------------------------------------------------------------------------

    logic        clk = 1'b0;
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
        .test_en      (test_en),
        .cf           (cf),
        .bw           (bw),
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
    // Pin grid
    // ------------------------------------------------------------------------

    // Pins move only on the 10 ns grid, half a cycle from the clock edges that sample them. A
    // pin edge near a clock edge could be taken a cycle apart here and in the co-simulation,
    // whose input bridges add about 1.5 ns.
    always @(rst_n, ab_sel, irst, sbef, saft, rd_en, test_en, cf, bw)
        if ($realtime != 10.0 * $floor($realtime / 10.0)) begin
            $display("sequencer_record: a pin moves at %0.3f ns, off the 10 ns grid", $realtime);
            $fatal(1);
        end

    // ------------------------------------------------------------------------
    // Marks for the deck
    // ------------------------------------------------------------------------

    localparam int MARKS = 256;

    string marks[MARKS];
    int    mark_count = 0;

    task automatic add_mark(string line);
        if (mark_count == MARKS) begin
            $display("sequencer_record: more than %0d marks", MARKS);
            $fatal(1);
        end
        marks[mark_count] = line;
        mark_count++;
    endtask

    // The present time, in ns, as a .param of the record
    task automatic mark(string name);
        add_mark($sformatf(".param %s=%0dn", name, $rtoi($realtime)));
    endtask

    // A number of the schedule, such as a frame's feedback code
    task automatic number(string name, int value);
        add_mark($sformatf(".param %s=%0d", name, value));
    endtask

    // ------------------------------------------------------------------------
    // Frames
    // ------------------------------------------------------------------------

    // Every channel bench shares this frame shape. SBEF rises with IRST.
    localparam longint RESET      = 1000;    // IRST high
    localparam longint READ_WIDTH = 100;     // RD_EN high
    localparam longint TRACK      = 100;     // SBEF fall to SAFT rise

    // Frame edges wait in a list, which one process plays on the 10 ns grid. Icarus shares the
    // storage of an automatic task among its calls, so a task cannot fork a frame of its own.
    localparam int EVENTS = 1024;
    localparam int IRST   = 0;
    localparam int SBEF   = 1;
    localparam int SAFT   = 2;
    localparam int RD_EN  = 3;

    longint event_time [EVENTS];
    int     event_pin  [EVENTS];
    bit     event_level[EVENTS];
    string  event_mark [EVENTS];
    int     event_count = 0;

    // A pin edge at a later time, and the mark it sets there unless the name is empty
    task automatic add_event(longint at, int pin, bit level, string name);
        if (at <= $time) begin
            $display("sequencer_record: an edge at %0d ns is not ahead of %0d ns", at, $time);
            $fatal(1);
        end
        if (event_count == EVENTS) begin
            $display("sequencer_record: more than %0d frame edges", EVENTS);
            $fatal(1);
        end
        event_time[event_count]  = at;
        event_pin[event_count]   = pin;
        event_level[event_count] = level;
        event_mark[event_count]  = name;
        event_count++;
    endtask

    initial forever begin
        for (int e = 0; e < event_count; e++)
            if (event_time[e] == $time) begin
                case (event_pin[e])
                    IRST:    irst  = event_level[e];
                    SBEF:    sbef  = event_level[e];
                    SAFT:    saft  = event_level[e];
                    default: rd_en = event_level[e];
                endcase
                if (event_mark[e] != "") mark(event_mark[e]);
            end
        #10;
    end

    // A frame from IRST rise at start, with its before sample at SBEF fall (before_at) and its
    // after sample at SAFT fall (after_at). It marks startN, beforeN, trackN and afterN.
    task automatic frame(int number, longint start, longint before_at, longint after_at);
        if (before_at < start + RESET || after_at <= before_at + TRACK) begin
            $display("sequencer_record: frame %0d at %0d, %0d and %0d is out of order",
                     number, start, before_at, after_at);
            $fatal(1);
        end
        add_event(start,            IRST, 1'b1, $sformatf("start%0d", number));
        add_event(start,            SBEF, 1'b1, "");
        add_event(start + RESET,    IRST, 1'b0, "");
        add_event(before_at,        SBEF, 1'b0, $sformatf("before%0d", number));
        add_event(before_at + TRACK, SAFT, 1'b1, $sformatf("track%0d", number));
        add_event(after_at,         SAFT, 1'b0, $sformatf("after%0d", number));
    endtask

    // A last frame that takes no sample before the record ends. It marks startN.
    task automatic last_frame(int number, longint start);
        add_event(start,         IRST, 1'b1, $sformatf("start%0d", number));
        add_event(start,         SBEF, 1'b1, "");
        add_event(start + RESET, IRST, 1'b0, "");
    endtask

    // The read of the other set in the slot of the frame from start
    task automatic read(longint start);
        add_event(start + READ,              RD_EN, 1'b1, "");
        add_event(start + READ + READ_WIDTH, RD_EN, 1'b0, "");
    endtask

    // Frames on A and B in turn at a fixed period, each read in the slot of the next. Each
    // frame's before sample comes before_delay after its IRST rise and its after sample an
    // interval later. AB_SEL changes select_lead before each IRST rise, and the last frame
    // takes no sample. The task returns at the last IRST rise.
    task automatic periodic_frames(int frames, longint first, longint period, longint before_delay,
                                   longint interval, longint select_lead);
        longint start;
        for (int k = 0; k < frames; k++) begin
            start = first + k * period;
            if (k > 0) #(start - select_lead - $time) ab_sel = k % 2;
            if (k < frames - 1)
                frame(k, start, start + before_delay, start + before_delay + interval);
            else
                last_frame(k, start);
            read(start);
        end
        #(start - $time);
    endtask

    // ------------------------------------------------------------------------
    // Output edges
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

    // Outputs move on clock edges and on an asynchronous reset.
    always @(posedge clk or negedge rst_n) begin : record
        logic level;
        #0.001;
        for (int n = 0; n < 21; n++) begin
            level = outputs[20 - n];
            if (level !== 1'b0 && level !== 1'b1) begin
                $display("sequencer_record: %s unknown at %0d ns", names[n], $time);
                $fatal(1);
            end
            if (level !== last[20 - n]) begin
                if (edges[n] == EDGES) begin
                    $display("sequencer_record: more than %0d edges of %s", EDGES, names[n]);
                    $fatal(1);
                end
                edge_time[n][edges[n]]  = $rtoi($time) + 1;
                edge_level[n][edges[n]] = level;
                edges[n]++;
            end
        end
        last = outputs;
    end

    // ------------------------------------------------------------------------
    // Record
    // ------------------------------------------------------------------------

    // The record ends at the present time, which the deck reads as stop.
    task automatic finish();
        string level_text[2] = '{"0", "{dvdd}"};
        string path;
        string schedule;
        int    file;
        if (!$value$plusargs("out=%s", path)) begin
            $display("sequencer_record: no +out=FILE");
            $fatal(1);
        end
        if (!$value$plusargs("schedule=%s", schedule)) begin
            $display("sequencer_record: no +schedule=NAME");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("sequencer_record: cannot write %s", path);
            $fatal(1);
        end
        mark("stop");

        $fdisplay(file, "* Generated by sequencer_record.sv from %s, do not edit", schedule);
        for (int k = 0; k < mark_count; k++)
            $fdisplay(file, "%s", marks[k]);
        for (int n = 0; n < 21; n++) begin
            $fwrite(file, "v%s %s_SRC 0 PWL(0 0", names[n], names[n]);
            for (int e = 0; e < edges[n]; e++)
                $fwrite(file, "\n+ %0dn %s %0dn %s", edge_time[n][e], level_text[!edge_level[n][e]],
                        edge_time[n][e] + 1, level_text[edge_level[n][e]]);
            $fdisplay(file, ")");
            $fdisplay(file, "r%s %s_SRC %s 100", names[n], names[n], names[n]);
        end
        $fclose(file);
        $finish;
    endtask

endmodule
