// ----------------------------------------------------------------------------
// startup_schedule.sv  sequencer pins of the start-up bench
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module startup_schedule;

    // No frame starts in the run. RST_N is released once DVDD is up, and every pin but RST_N
    // stays low.
    localparam int RELEASE = 8000;    // RST_N release
    localparam int TAIL    = 1000;    // release to the end

    sequencer_record record ();

    initial begin
        #(RELEASE) record.rst_n = 1'b1;
        #(TAIL) record.finish();
    end

endmodule
