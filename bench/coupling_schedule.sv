// ----------------------------------------------------------------------------
// coupling_schedule.sv  sequencer pins of the read coupling frames
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module coupling_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // Frame 0 acquires on A, frame 1 on B while A is read, and frame 2 reads B, all at 133 fF
    // and BW = 0. Each before sample waits the integrator reset's hold and five tau_total at
    // slow_cold after IRST falls (9.4 us), as the datasheet requires.
    parameter  int READ    = 1200;    // IRST rise to RD_EN rise
    localparam int RELEASE = 200;     // RST_N release
    localparam int FIRST   = 500;     // first IRST rise
    localparam int GAP     = 500;     // SAFT fall to the next IRST rise
    localparam int SELECT  = 2000;    // AB_SEL change before IRST rise
    localparam int TAIL    = READ + 800;    // last IRST rise to the end, past its read slot
    localparam int CODE    = 1;

    int before_delay[2] = '{10400, 10400};
    int interval    [2] = '{ 5000,  5000};

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    sequencer_record #(.READ(READ)) record ();

    initial begin
        longint start;
        record.cf = CODE;
        #(RELEASE) record.rst_n = 1'b1;
        start = FIRST;
        for (int k = 0; k < 2; k++) begin
            if (k > 0) #(start - SELECT - $time) record.ab_sel = k % 2;
            record.frame(k, start, start + before_delay[k], start + before_delay[k] + interval[k]);
            record.read(start);
            start += before_delay[k] + interval[k] + GAP;
        end
        #(start - SELECT - $time) record.ab_sel = 1'b0;
        record.last_frame(2, start);
        record.read(start);
        #(start + TAIL - $time) record.finish();
    end

endmodule
