// ----------------------------------------------------------------------------
// power_schedule.sv  sequencer pins of the power frame
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module power_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // The frame of the chain bench on A, from its IRST rise to the IRST rise of the next frame
    // on B, over which the deck averages the supply power.
    localparam int FRAMES   = 2;
    localparam int RELEASE  = 200;     // RST_N release
    localparam int FIRST    = 500;     // first IRST rise
    localparam int PERIOD   = 8500;    // frame period
    localparam int BEFORE   = 3000;    // IRST rise to SBEF fall
    localparam int INTERVAL = 5000;    // CDS interval
    localparam int SELECT   = 2000;    // AB_SEL change before IRST rise
    localparam int TAIL     = 100;     // last IRST rise to the end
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
