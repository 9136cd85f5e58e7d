// ----------------------------------------------------------------------------
// power_activity.sv  power schedule with a VCD of the sequencer
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

// With +vcd=FILE +from=NS +to=NS the sequencer's nets are dumped over that window and the run
// ends there, before the schedule writes its record. Without them the schedule runs as it is.
module power_activity;

    // The power bench's record, with the frames and tail that the Makefile gives it
    periodic_schedule #(.FRAMES(2), .TAIL(100)) schedule ();

    longint from_ns, to_ns;
    string  path;

    // The closing $dumpall stamps the window's end, so the VCD spans it whole.
    initial
        if ($value$plusargs("vcd=%s", path)) begin
            if (!$value$plusargs("from=%d", from_ns) || !$value$plusargs("to=%d", to_ns)
                || from_ns <= 0 || to_ns <= from_ns) begin
                $display("power_activity: +vcd needs +from=NS and +to=NS with 0 < from < to");
                $fatal(1);
            end
            #(from_ns) $dumpfile(path);
            $dumpvars(0, schedule.record.sequencer);
            #(to_ns - from_ns) $dumpall;
            $finish;
        end

endmodule
