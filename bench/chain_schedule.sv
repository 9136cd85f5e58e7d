// ----------------------------------------------------------------------------
// chain_schedule.sv  sequencer pins of the chain frames, for replay
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module chain_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // The plan's transient timing at 2 pF and BW = 0, as in chain_cosim.sp, whose reads the
    // replayed channel must match. Frames 0 and 1 acquire on A and B, and frame 2 only reads.
    localparam int FRAMES   = 3;
    localparam int RELEASE  = 200;     // RST_N release
    localparam int FIRST    = 500;     // first IRST rise
    localparam int PERIOD   = 8500;    // frame period
    localparam int BEFORE   = 3000;    // IRST rise to SBEF fall
    localparam int INTERVAL = 5000;    // CDS interval
    localparam int SELECT   = 2000;    // AB_SEL change before IRST rise
    localparam int TAIL     = 2000;    // last IRST rise to the end, past its read slot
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
