// ----------------------------------------------------------------------------
// testgain_schedule.sv  sequencer pins of the test-mode gain frames
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module testgain_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // Frames 0 to 4 run their codes on A and B in turn in test mode, and frame 5 only reads.
    // Each before sample waits the integrator reset's hold and five tau_total of its code at
    // BW = 0 and slow_cold after IRST falls, which at 133 fF is 9.4 us, and each after sample at
    // least five tau_total after the plate steps. Each frame starts a gap after the previous
    // after sample.
    localparam int FRAMES  = 5;
    localparam int RELEASE = 200;     // RST_N release
    localparam int FIRST   = 500;     // first IRST rise
    localparam int GAP     = 400;     // SAFT fall to the next IRST rise
    localparam int CODING  = 1000;    // CF change before IRST rise
    localparam int SELECT  = 500;     // AB_SEL change before IRST rise
    localparam int TAIL    = 1600;    // last IRST rise to the end, past its read slot

    // Feedback code, IRST rise to SBEF fall and CDS interval of each frame
    int code        [FRAMES] = '{    1,     2,     4,     8,    15};
    int before_delay[FRAMES] = '{10400,  6900,  5100,  4300,  3900};
    int interval    [FRAMES] = '{10000,  6000,  4000,  3000,  3000};

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    sequencer_record record ();

    initial begin
        longint start;
        record.test_en = 1'b1;
        record.cf = code[0];
        #(RELEASE) record.rst_n = 1'b1;
        start = FIRST;
        for (int k = 0; k < FRAMES; k++) begin
            if (k > 0) begin
                #(start - CODING - $time) record.cf = code[k];
                #(start - SELECT - $time) record.ab_sel = k % 2;
            end
            record.number($sformatf("code%0d", k), code[k]);
            record.frame(k, start, start + before_delay[k], start + before_delay[k] + interval[k]);
            record.read(start);
            start += before_delay[k] + interval[k] + GAP;
        end
        #(start - SELECT - $time) record.ab_sel = FRAMES % 2;
        record.last_frame(FRAMES, start);
        record.read(start);
        #(start + TAIL - $time) record.finish();
    end

endmodule
