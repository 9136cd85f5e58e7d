// ----------------------------------------------------------------------------
// ripple_schedule.sv  sequencer pins of the ripple frames, for replay
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module ripple_schedule;

    // ------------------------------------------------------------------------
    // Frame timing
    // ------------------------------------------------------------------------

    // Frames 0 and 1 are references on A and B. The rippled supply then has an opening frame and
    // four judged frames, and the last frame only reads. Each supply is rippled in a run of its
    // own on this record. A judged frame's CDS interval is a whole number of ripple periods and a
    // half, so that its two samples sit on opposite levels, and its SBEF fall sits at the phase
    // given below.
    localparam int FRAMES   = 8;
    localparam int PERIOD   = 100;     // ripple period
    localparam int RELEASE  = 200;     // RST_N release
    localparam int FIRST    = 500;     // first IRST rise
    localparam int RESET    = 1000;    // IRST high
    localparam int WAIT     = 9400;    // IRST fall to SBEF fall, reset hold and 5 tau_total at slow_cold
    localparam int INTERVAL = 5000;    // CDS interval, whole periods
    localparam int GAP      = 300;     // SAFT fall to the next IRST rise
    localparam int SELECT   = 100;     // AB_SEL change before IRST rise
    localparam int TAIL     = 1800;    // last IRST rise to the end, past its read slot
    localparam int CODE     = 1;       // 133 fF

    // SBEF phase on the 10 ns grid, -1 where any phase will do. A judged frame's shift keeps its
    // size and changes sign half a period later, so 10 to 40 ns cover the period at 10 ns steps
    // (0 ns is 50 ns with the sign changed). A frame is read in the next frame's slot, whose
    // phase moves the shift too, so the frame at 20 ns is read at 30 ns, where the largest
    // shifts were found.
    int phase[FRAMES] = '{-1, -1, -1, 20, 30, 40, 10, -1};

    function automatic longint wrap(longint value);
        return ((value % PERIOD) + PERIOD) % PERIOD;
    endfunction

    // ------------------------------------------------------------------------
    // Pins
    // ------------------------------------------------------------------------

    sequencer_record record ();

    initial begin
        longint start, before_at, after_at, shift;

        record.cf = CODE;
        #(RELEASE) record.rst_n = 1'b1;

        start = FIRST;
        for (int k = 0; k < FRAMES; k++) begin
            before_at = start + RESET + WAIT;
            after_at  = before_at + INTERVAL;
            if (phase[k] >= 0) begin
                shift      = wrap(phase[k] - before_at);
                start     += shift;
                before_at += shift;
                after_at   = before_at + INTERVAL + PERIOD / 2;
            end

            #(start - SELECT - $time) record.ab_sel = k % 2;
            if (k < FRAMES - 1)
                record.frame(k, start, before_at, after_at);
            else
                record.last_frame(k, start);
            if (k > 0) record.read(start);
            #(start - $time);

            start = after_at + GAP;
        end

        #(TAIL) record.finish();
    end

endmodule
