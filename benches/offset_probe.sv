// akara-slicer trim bench instrument: offsets by bisection around the trim search
//
// Bench code, run inside ngspice through d_cosim: it drives the differential input level,
// the common mode and the trim logic's fuse inputs, reads the comparator's DEC, and steps
// phase as each result is complete. The deck reads the held level (and saturated, invalid)
// at the instant phase steps. Sequence, clocked at 800 MHz:
//   phase 1  offset at fuse code 0, 1.2 V, after SETTLE_START clocks
//   phase 2  offset at fuse code -1 (the raw offset is the mean of phases 1 and 2)
//   phase 3  trim search at exactly 0 V: level 0, the found code on T, saturated if the
//            code is at an end of its range, invalid if done never came or DOUT was unknown
//   phase 4  offset at the found code, 1.2 V
//   phase 5, 6  offset at 0.2 and 2.2 V common mode, SETTLE_CM clocks each
//
// Offset: the input at which the decisions turn from 0 to 1 (DEC = 1 iff input > trip).
// A successive approximation over a window of 2^n levels finds the level L with the trip
// point in [L, L + 0.05 mV): it reads 0 to 0.05 mV low (L + 0.025 mV is the bracket's
// centre). Where L is at an end of the window, one more decision there tells a trip point
// beyond it: the result is then the window's end and saturated is set. Windows, all on the
// same 0.05 mV grid within -51.2 .. +51.2 mV: phase 1 the whole range (11 bits); phase 2
// +-6.4 mV around phase 1 (one trim step away); phase 4 +-6.4 mV around 0 (trimmed); phases
// 5 and 6 +-12.8 mV around phase 4 (a shift beyond that fails its row either way). Inside its
// window a trip point gives the same L as over the whole range. Each step holds its level,
// drops SETTLE_STEP decisions and takes the majority of DECISIONS; DEC read on a rising edge
// shows the previous edge's decision. A DEC that reads x or z in any counted decision makes
// the result invalid. MODE 1 searches the whole range each time, and always spends the
// decision at the end of the range.
`timescale 1ps / 1ps

module offset_probe #(
    parameter int SETTLE_START = 160,  // clocks at 1.2 V and fuse code 0 before phase 1
    parameter int SETTLE_CM    = 48,   // clocks after each common-mode step
    parameter int SETTLE_CODE  = 8,    // clocks after a change of code or of fuse_valid
    parameter int SETTLE_STEP  = 1,    // decisions dropped after each level change
    parameter int DECISIONS    = 1,    // decisions a step, majority
    parameter int TRIM_TIMEOUT = 400,  // clocks to wait for done
    parameter int HOLD         = 2,    // clocks a result stays after phase steps
    parameter int RESET_CLOCKS = 4,    // clocks of reset at the start
    parameter int STEP_BITS    = 8,    // phase 2: window of 2^STEP_BITS levels around phase 1
    parameter int TRIM_BITS    = 8,    // phase 4: window around 0
    parameter int CM_BITS      = 9,    // phases 5, 6: window around phase 4
    parameter int MODE         = 0     // 0: the trim sequence; 1: the DAC's step and range
) (
    input  logic               clk,
    input  logic               dec,          // comparator decision, latched
    input  logic               dout,         // retimed decision, watched during the search
    input  logic [4:0]         code,         // trim code at the DAC
    input  logic               search,       // trim search running
    input  logic               done,         // trim result held
    output logic               rst_n,        // to the trim logic
    output logic               fuse_valid,
    output logic [4:0]         fuse_code,
    output logic               trim_start,
    output logic signed [11:0] level,        // differential input, LSB 0.05 mV
    output logic [4:0]         common_mode,  // input common mode, LSB 0.1 V
    output logic [3:0]         phase,        // results complete
    output logic               saturated,    // result at an end of the range
    output logic               invalid,      // result is no number
    output logic               search_force  // MODE 1: the DAC's search half step, driven directly
);

    localparam logic signed [11:0] BOTTOM = -12'sd1024;  // -51.2 mV
    localparam logic signed [11:0] TOP    =  12'sd1024;  // +51.2 mV

    // one step: hold value, drop the settle decisions, majority of the rest
    task automatic decide(input logic signed [11:0] value, output logic high,
                          inout logic unknown);
        int ones;
        level <= value;
        repeat (SETTLE_STEP + 1) @(posedge clk);
        ones = 0;
        repeat (DECISIONS) begin
            @(posedge clk);
            if (dec === 1'b1)      ones++;
            else if (dec !== 1'b0) unknown = 1'b1;
        end
        high = (2 * ones > DECISIONS);
    endtask

    // offset by successive approximation over 2^bits levels around centre, kept within
    // BOTTOM .. TOP, then the check beyond an end that the search reached
    task automatic bisect(input logic signed [11:0] centre, input int bits,
                          output logic signed [11:0] trip, output logic sat,
                          output logic unknown);
        int   low, word, top;
        logic high;
        unknown = 1'b0;
        sat     = 1'b0;
        low     = int'(centre) - (1 << (bits - 1));
        if (low < int'(BOTTOM))
            low = int'(BOTTOM);
        if (low + (1 << bits) > int'(TOP))
            low = int'(TOP) - (1 << bits);
        top  = low + (1 << bits);
        word = 0;
        for (int b = bits - 1; b >= 0; b--) begin
            word += 1 << b;
            decide(12'(low + word), high, unknown);
            if (high)
                word -= 1 << b;  // input above the trip point
        end
        trip = 12'(low + word);
        if (word == 0) begin
            decide(12'(low), high, unknown);
            if (high)
                sat = 1'b1;      // a 1 at the bottom: trip point below the window
        end else if (word == (1 << bits) - 1 || MODE == 1) begin
            decide(12'(top), high, unknown);
            if (!high && word == (1 << bits) - 1) begin
                sat  = 1'b1;     // a 0 at the top: trip point above the window
                trip = 12'(top);
            end
        end
    endtask

    // hold a result for a clock, then step phase
    task automatic publish(input logic signed [11:0] value, input logic sat,
                           input logic unknown);
        level     <= value;
        saturated <= sat;
        invalid   <= unknown;
        @(posedge clk);
        phase <= phase + 4'd1;
        repeat (HOLD) @(posedge clk);
    endtask

    // common mode of phases 5 and 6, LSB 0.1 V
    function automatic logic [4:0] cm_step(input int i);
        return (i == 0) ? 5'd2 : 5'd22;
    endfunction

    // fuse codes of MODE 1
    function automatic logic [4:0] dac_code_step(input int i);
        case (i)
            0:       return 5'b10000;  // -16
            1:       return 5'b11111;  // -1
            2:       return 5'b00000;  // 0
            3:       return 5'b01111;  // 15
            default: return 5'b00000;  // 0, search half step
        endcase
    endfunction

    logic signed [11:0] trip;
    logic signed [11:0] trimmed;  // phase 4: the centre of phases 5 and 6
    logic               sat;
    logic               unknown;
    logic               seen;
    int                 waited;

    initial begin
        rst_n       = 1'b0;
        fuse_valid  = 1'b1;
        fuse_code   = 5'd0;
        trim_start  = 1'b0;
        level       = 12'sd0;
        common_mode = 5'd12;
        phase       = 4'd0;
        saturated   = 1'b0;
        invalid     = 1'b0;
        search_force = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        rst_n <= 1'b1;

        // MODE 1: offsets at codes -16, -1, 0, 15, then 0 with the search half step
        if (MODE == 1) begin
            repeat (SETTLE_START) @(posedge clk);
            for (int i = 0; i < 5; i++) begin
                fuse_code    <= dac_code_step(i);
                search_force <= (i == 4);
                repeat (SETTLE_CODE) @(posedge clk);
                bisect(12'sd0, 11, trip, sat, unknown);
                publish(trip, sat, unknown);
            end
        end else begin

        // settle at 1.2 V, fuse code 0
        repeat (SETTLE_START) @(posedge clk);
        bisect(12'sd0, 11, trip, sat, unknown);
        publish(trip, sat, unknown);

        // fuse code -1, one step from code 0
        fuse_code <= 5'b11111;
        repeat (SETTLE_CODE) @(posedge clk);
        bisect(trip, STEP_BITS, trip, sat, unknown);
        publish(trip, sat, unknown);

        // trim search at exactly 0 V
        fuse_valid <= 1'b0;
        fuse_code  <= 5'd0;
        level      <= 12'sd0;
        repeat (SETTLE_CODE) @(posedge clk);
        trim_start <= 1'b1;
        unknown = 1'b0;
        seen    = 1'b0;
        waited  = 0;
        while (!(seen && done === 1'b1) && waited < TRIM_TIMEOUT) begin
            @(posedge clk);
            waited++;
            if (search === 1'b1) begin
                seen = 1'b1;
                if (dout !== 1'b0 && dout !== 1'b1)
                    unknown = 1'b1;
            end
        end
        if (!(seen && done === 1'b1) || ^code === 1'bx)
            unknown = 1'b1;
        trim_start <= 1'b0;
        publish(12'sd0, code === 5'b01111 || code === 5'b10000, unknown);

        // found code at 1.2 V
        repeat (SETTLE_CODE) @(posedge clk);
        bisect(12'sd0, TRIM_BITS, trip, sat, unknown);
        publish(trip, sat, unknown);
        trimmed = trip;

        // common mode 0.2 and 2.2 V
        for (int i = 0; i < 2; i++) begin
            common_mode <= cm_step(i);
            repeat (SETTLE_CM) @(posedge clk);
            bisect(trimmed, CM_BITS, trip, sat, unknown);
            publish(trip, sat, unknown);
        end
        end
    end

endmodule
