// ----------------------------------------------------------------------------
// periodic_schedule.sv  sequencer pins of periodic 2 pF frames
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module periodic_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // The plan's transient timing: BW = 0, a 5 us CDS interval and the before sample 2.9 us
    // after IRST falls, the integrator reset's hold and five tau_total at 2 pF and BW = 0 at
    // slow_cold. Frames run on A and B in turn, and the last frame only reads. The Makefile
    // sets FRAMES and TAIL for each bench's record.
    parameter  int FRAMES   = 3;
    parameter  int TAIL     = 2000;    // last IRST rise to the end of the record
    localparam int RELEASE  = 200;     // RST_N release
    localparam int FIRST    = 500;     // first IRST rise
    localparam int PERIOD   = 9400;    // frame period
    localparam int BEFORE   = 3900;    // IRST rise to SBEF fall
    localparam int INTERVAL = 5000;    // CDS interval
    localparam int SELECT   = 2000;    // AB_SEL change before IRST rise
    localparam int CODE     = 15;      // 2 pF

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    sequencer_record record ();

    initial begin
        record.cf = CODE;
        #(RELEASE) record.rst_n = 1'b1;
        record.periodic_frames(FRAMES, FIRST, PERIOD, BEFORE, INTERVAL, SELECT);
        #(TAIL) record.finish();
    end

endmodule
