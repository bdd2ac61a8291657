// Trim search: finds the 5-bit signed trim code bit by bit, from the sign bit down in
// offset-binary order, while the input is held at zero. Each trial bit is kept unless 8 or
// more of 16 retimed decisions are ones, which means the code is too high. While it runs,
// search is high and the DAC adds half a step, so the result ends within half a step of the
// trip point.
//
// SETTLE covers the receiver's latency: a code set on edge k is decided on edge k+1 and shows
// on DOUT after edge k+2, so samples on edges k+1 .. k+SETTLE are dropped. A restart pulse
// (re)starts the search; an unknown dout counts as a zero. A high stop ends a running search
// on an edge that decides no trial bit, without a result: done stays low, result keeps the last
// one and the code goes back to it. On an edge that decides one, the bit is decided as usual
// (the LSB ends the search with its result) and a stop still high ends it on the next. A
// restart on the same edge wins.
//
// Built for 800 MHz at the slow corner, where a path from a register has room for about three
// gates and dout arrives late. The timer is a free-running Johnson counter whose decodes are
// registers set one edge ahead, and the ones are counted one edge late, so that dout only
// reaches the sample's register and the verdict's, each through one gate: the verdict's last
// gate is a module of its own, which synthesis keeps, as it is not told that dout arrives
// late. The trial bit's verdict is a register that clears the bit at the code output through
// one gate, and in code_ob on the next edge. Once done, the code is the result, which the
// result register follows, to show it while a search runs. A stop waits for an edge without
// a verdict, read from three registers, so that it stays off dout's paths. Timer and trial
// bit, which no output shows, are set on the edge after a restart.
`timescale 1ps / 1ps

module trim_search #(
    parameter int SETTLE = 3  // dropped samples a code change: 2 is the latency, keep 3 or more
) (
    input  logic       clk,
    input  logic       rst_n,    // asynchronous, active low
    input  logic       restart,  // (re)starts the search on this edge
    input  logic       stop,     // ends a running search on this edge if it decides no bit
    input  logic       dout,     // retimed receiver decision
    output logic [4:0] code,     // two's complement, to the DAC
    output logic       search,   // high while the search runs
    output logic       done,     // high once a result is held
    output logic [4:0] result    // found code, two's complement
);

    localparam int COUNT = 16;               // samples per trial bit
    localparam int LAST  = SETTLE + COUNT - 1;
    localparam int TW    = LAST / 2 + 1;     // Johnson timer: 2 * TW states cover 0 .. LAST

    logic          restarted;    // restart on the previous edge
    logic [TW-1:0] timer;        // edges since the code changed, less one, Johnson count
    logic          clear;        // timer back to its start: restarted, or the last sample
    logic          before_last;  // timer == LAST - 1, searching
    logic          in_window;    // this edge's sample is counted: timer >= SETTLE
    logic [4:0]    trial;        // one-hot trial bit
    logic [4:0]    decide;       // the trial bit on its last sample, else zero
    logic          deciding;     // this edge decides a trial bit: decide is not zero
    logic          stopped;      // a running search stops on this edge
    logic          sample;       // this edge's decision, an unknown one as a zero
    logic          counted;      // the previous edge's sample, if counted
    logic [7:0]    ones;         // counted samples before the previous edge: ones[n] is n+1 or more
    logic          ge8, ge7;     // 8, or 7, or more ones counted before this edge
    logic [4:0]    by_ones;      // the bit decided here, no restart, 8 or more ones already
    logic [4:0]    if_one;       // the same with 7: a one now makes 8
    logic [4:0]    too_high;     // the bit decided here, 8 or more of 16 with this edge's sample
    logic [4:0]    cleared;      // the bit decided on the previous edge, if the code was too high
    logic [4:0]    code_ob;      // code + 16, but for cleared
    logic [4:0]    code_ob_now;  // code + 16
    logic [4:0]    result_held;  // the result, while done; the last one while not

    // Johnson state s of the timer: the two bits on either side of its edge of ones
    function automatic logic timer_is(logic [TW-1:0] value, int s);
        if (s == 0)
            return !value[TW-1] && !value[0];
        else if (s < TW)
            return value[s-1] && !value[s];
        else if (s == TW)
            return value[TW-1] && value[0];
        else
            return !value[s-TW-1] && value[s-TW];
    endfunction

    // clear set by before_last, not by a restart, and no stop on that edge
    assign deciding = clear && !restarted && search;
    assign stopped  = stop && search && !deciding;

    assign sample   = (dout === 1'b1);
    assign ge8      = ones[7] || (ones[6] && counted);
    assign ge7      = ones[6] || (ones[5] && counted);
    assign by_ones  = (restart || !ge8) ? 5'b00000 : decide;
    assign if_one   = (restart || !ge7) ? 5'b00000 : decide;

    trim_verdict verdict [4:0] (
        .by_ones (by_ones),
        .if_one  (if_one),
        .sample  (sample),
        .too_high(too_high)
    );

    // the last verdict at the outputs; once done, only the LSB's can be pending
    assign code_ob_now = code_ob & ~cleared;
    assign code        = {~code_ob_now[4], code_ob_now[3:0]};
    assign result      = done ? {~code_ob[4], code_ob[3:1], code_ob[0] && !cleared[0]}
                              : result_held;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            restarted   <= 1'b0;
            timer       <= '0;
            clear       <= 1'b0;
            before_last <= 1'b0;
            in_window   <= 1'b0;
            trial       <= 5'b00000;
            decide      <= 5'b00000;
            counted     <= 1'b0;
            ones        <= '0;
            cleared     <= 5'b00000;
            code_ob     <= 5'b10000;
            search      <= 1'b0;
            done        <= 1'b0;
            result_held <= 5'd0;
        end else begin
            restarted <= restart;

            // timer: state 1 after a restart (its edge was state 0), 0 after the last sample
            if (clear)
                timer <= restarted ? TW'(1) : '0;
            else
                timer <= {timer[TW-2:0], ~timer[TW-1]};

            // decodes of the timer's next state
            clear       <= restart || before_last;
            // a stop here ends the search, as no bit is decided before the last sample
            before_last <= !restart && !stop && !clear && search && timer_is(timer, LAST - 2);
            // After a restart in the window it stays set one edge, which the ones count,
            // cleared outside the window, outlives with SETTLE of 2 or more.
            in_window   <= !clear && search && (in_window || timer_is(timer, SETTLE - 1));

            // trial bit: the MSB after a restart, the next one after the last sample
            if (restarted)
                trial <= 5'b10000;
            else
                trial <= (trial & ~decide) | (decide >> 1);
            decide  <= (!restart && !stop && before_last) ? trial : 5'b00000;

            // ones: thermometer count held at 8, cleared outside the window
            counted <= sample && in_window;
            if (!in_window)
                ones <= '0;
            else if (counted)
                ones <= {ones[6:0], 1'b1};
            // the verdict, which a restart on its edge annuls
            cleared <= too_high;

            // code, search and done, which the outputs show
            if (restart) begin
                // MSB on trial, the rest clear (code 0)
                code_ob <= 5'b10000;
                search  <= 1'b1;
                done    <= 1'b0;
            end else begin
                if (stopped) begin
                    // back to the last result, done still low
                    code_ob <= {~result_held[4], result_held[3:0]};
                    search  <= 1'b0;
                end else begin
                    // the last verdict: the bit cleared if too high; the next on trial
                    code_ob <= code_ob_now | (decide >> 1);
                end
                if (decide[0]) begin
                    // LSB decided (never on a stop): the code is the result
                    search <= 1'b0;
                    done   <= 1'b1;
                end
            end
            if (done)
                result_held <= result;
        end
    end

endmodule

// The verdict's last gate, 8 or more of 16 with this edge's sample: its own module, kept by
// synthesis, so that dout meets one gate before the verdict's register.
(* keep_hierarchy *)
module trim_verdict (
    input  logic by_ones,   // 8 or more before this edge's sample
    input  logic if_one,    // 7 or more before it
    input  logic sample,    // this edge's decision
    output logic too_high
);

    assign too_high = by_ones || (if_one && sample);

endmodule
