// Self-checking bench of the trim logic: slicer_ctrl, by its ports only, against a behavioural
// receiver (receiver_comparator) whose parameters come from comparator_params.svh.
//
// A reference model of the specified search runs beside the DUT clock for clock, from the inputs
// that the DUT sees on each edge and the DOUT samples that it takes, and after every edge the
// four outputs must equal the model's; each counted sample must come from a decision made at the
// search's own code with its half step, never at a fused code. Each case also checks its result
// against a prediction made here from the parameters: the code where the half-step trip point
// crosses zero, saturated at 15 or -16; a forced tie's trial bit; the counted ones under noise.
//
// Plusargs: +reset_test runs the reset test instead, which asserts rst_n at seeded random points
// of searches and counts unknown outputs from the first reset on ("reset_unknowns = N");
// +no_unknown_dout leaves out the cases with DOUT at x, which only the RTL reads as a zero.
// Either run ends with the line "failures = N"; a run that passes MAX_CLOCKS stops with a
// failure and exit status 1. Compile with -DTRIM_SETTLE=N to override slicer_ctrl's SETTLE.
`timescale 1ps / 1ps

module logic_tb;

    `include "comparator_params.svh"

`ifdef TRIM_SETTLE
    localparam int SETTLE = `TRIM_SETTLE;
`else
    localparam int SETTLE = 3;  // slicer_ctrl's default
`endif
    localparam int PERIOD        = 1250;               // 800 MHz, ps
    localparam int CHECK_DELAY   = 400;                // outputs checked this long after each edge
    localparam int BIT_CLOCKS    = SETTLE + 16;        // clocks a trial bit
    localparam int SEARCH_CLOCKS = 5 * BIT_CLOCKS;     // start edge to result edge
    localparam int START_EDGES   = 3;                  // two resync flops and the edge detect
    localparam int MAX_CLOCKS    = 1_000_000;
    localparam int PRINTED       = 40;                 // failures printed in full

    // force modes
    localparam int FORCE_NONE    = 0;
    localparam int FORCE_TIE     = 1;  // one trial bit's samples from a pattern
    localparam int FORCE_UNKNOWN = 2;  // every third counted sample x

    logic clk = 1'b0;
    always #(PERIOD / 2) clk = ~clk;

    // DUT
    logic       rst_n;                // x until the bench drives it
    logic       trim_start  = 1'b0;
    logic [4:0] fuse_code   = 5'd0;
    logic       fuse_valid  = 1'b0;
    logic       dout;
    logic [4:0] dac_code, code_out;
    logic       dac_search, done;

`ifdef TRIM_SETTLE
    slicer_ctrl #(
        .SETTLE(SETTLE)
    ) dut (
`else
    slicer_ctrl dut (
`endif
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .fuse_code  (fuse_code),
        .fuse_valid (fuse_valid),
        .dout       (dout),
        .dac_code   (dac_code),
        .dac_search (dac_search),
        .code_out   (code_out),
        .done       (done)
    );

    // receiver
    int         offset_uv   = 0;
    logic       noise_on    = 1'b0;
    logic       force_on    = 1'b0;
    logic       force_value = 1'b0;
    logic [5:0] tag;

    receiver_comparator #(
        .SEED(20231)
    ) receiver (
        .clk         (clk),
        .offset_uv   (offset_uv),
        .noise_on    (noise_on),
        .force_on    (force_on),
        .force_value (force_value),
        .code        (dac_code),
        .search      (dac_search),
        .dout        (dout),
        .tag         (tag)
    );

    // tallies
    int    failures       = 0;
    int    checks         = 0;
    int    reset_unknowns = 0;
    int    clocks         = 0;
    int    seed           = 4242;  // the bench's own draws
    bit    reset_test     = 1'b0;
    bit    unknown_dout   = 1'b1;
    string case_name      = "reset";

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= PRINTED)
                $display("FAIL clock %0d, %s: %s", clocks, case_name, what);
            else if (failures == PRINTED + 1)
                $display("FAIL further failures counted, not printed");
        end
    endtask

    // ---------------------------------------------------------------- reference model
    // State after each edge, stepped CHECK_DELAY after it from what the DUT saw on it.
    logic [1:0] model_reset_sync;      // reset release, two flops
    logic [1:0] model_start_sync;      // trim_start, two flops
    bit         model_start_q;         // search start on the previous edge
    int         model_code_ob;              // code + 16 (offset binary)
    int         model_bit;             // bit on trial, 4 to 0; -1 when none
    int         model_timer;           // edges since the code changed, less one
    int         model_ones;            // ones counted for the trial bit
    bit         model_search, model_done;
    int         model_result;
    int         model_bit_ones [5];    // ones counted a trial bit, MSB first
    int         model_start_clock = 0; // edge of the last search start
    int         model_searches = 0;    // searches started
    bit         model_fuse_seen;       // fuse_valid on the previous edge
    int         model_stops    = 0;    // searches stopped by fuse_valid
    int         mixed_bits = 0;      // trial bits with 1 to 15 ones
    int         tie_bits   = 0;      // trial bits with 7 or 8 ones

    // inputs on the edge, and the outputs before it
    logic       edge_rst_n, edge_start, edge_fuse_valid, edge_dout;
    logic [4:0] edge_fuse_code;
    logic [5:0] edge_tag;
    bit         reset_fell  = 1'b0;  // rst_n fell since the last step
    bit         armed       = 1'b0;  // a reset has asserted

    // forced decisions
    int          force_mode    = FORCE_NONE;
    int          force_bit     = 0;       // trial bit whose samples come from the pattern
    logic [15:0] pattern_ones  = '0;      // sample i a one
    logic [15:0] pattern_x     = '0;      // sample i unknown
    logic        pattern_fill  = 1'b0;    // the dropped samples around the pattern

    task automatic model_reset();
        model_reset_sync = 2'b00;
        model_start_sync = 2'b00;
        model_start_q    = 1'b0;
        model_fuse_seen  = 1'b0;
        model_code_ob    = 16;
        model_bit        = -1;
        model_timer      = 0;
        model_ones       = 0;
        model_search     = 1'b0;
        model_done       = 1'b0;
        model_result     = 0;
    endtask

    task automatic model_step();
        bit core_running, search_start, search_rise, fuse_stop;
        if (reset_fell || edge_rst_n !== 1'b1) begin
            // asynchronous reset, on this edge or since it
            reset_fell = 1'b0;
            armed      = 1'b1;
            model_reset();
            return;
        end
        core_running     = model_reset_sync[1];
        model_reset_sync = {model_reset_sync[0], 1'b1};
        if (!core_running)
            return;
        // fuse_valid on the previous edge holds the start, and stops a running search unless
        // this edge decides a trial bit: then the bit is decided, and a fuse_valid still high
        // stops the search on the next edge
        search_start     = model_start_sync[1] && !model_fuse_seen;
        search_rise      = search_start && !model_start_q;
        fuse_stop        = model_fuse_seen && model_timer < SETTLE + 15;
        model_start_sync = {model_start_sync[0], edge_start};
        model_start_q    = search_start;
        model_fuse_seen  = edge_fuse_valid;
        if (search_rise) begin
            // a rising start (re)starts the search: code 0, sign bit on trial
            model_code_ob     = 16;
            model_bit         = 4;
            model_timer       = 0;
            model_ones        = 0;
            model_search      = 1'b1;
            model_done        = 1'b0;
            model_start_clock = clocks;
            model_searches++;
            for (int i = 0; i < 5; i++)
                model_bit_ones[i] = 0;
        end else if (model_search && fuse_stop) begin
            // stopped: no result, done still low, the code back to the last result
            model_bit     = -1;
            model_search  = 1'b0;
            model_code_ob = model_result + 16;
            model_stops++;
        end else if (model_search) begin
            if (model_timer >= SETTLE) begin
                // counted sample: x is no one
                if (edge_dout === 1'b1)
                    model_ones++;
                check(edge_tag === {5'(model_code_ob - 16), 1'b1},
                      $sformatf("sample at code %0d from a decision at code %0d search %b",
                                model_code_ob - 16, $signed(edge_tag[5:1]), edge_tag[0]));
            end
            if (model_timer < SETTLE + 15) begin
                model_timer++;
            end else begin
                // 16 samples: 8 or more ones clear the trial bit
                model_bit_ones[4 - model_bit] = model_ones;
                if (model_ones > 0 && model_ones < 16)
                    mixed_bits++;
                if (model_ones == 7 || model_ones == 8)
                    tie_bits++;
                if (model_ones >= 8)
                    model_code_ob -= 1 << model_bit;
                model_timer = 0;
                model_ones  = 0;
                if (model_bit > 0) begin
                    model_code_ob += 1 << (model_bit - 1);
                    model_bit--;
                end else begin
                    model_bit    = -1;
                    model_search = 1'b0;
                    model_done   = 1'b1;
                    model_result = model_code_ob - 16;
                end
            end
        end
    endtask

    // the outputs against the model, and the reset test's count of unknowns
    task automatic compare();
        logic [4:0] want_code;
        logic       want_search;
        if (armed) begin
            want_code   = edge_fuse_valid ? edge_fuse_code : 5'(model_code_ob - 16);
            want_search = model_search && !edge_fuse_valid;
            check(dac_code === want_code && dac_search === want_search
                  && code_out === 5'(model_result) && done === model_done,
                  $sformatf("dac_code %b search %b code_out %b done %b, the model %b %b %b %b",
                            dac_code, dac_search, code_out, done, want_code, want_search,
                            5'(model_result), model_done));
            reset_unknowns += $isunknown(dac_code) + $isunknown(dac_search)
                              + $isunknown(code_out) + $isunknown(done);
        end
    endtask

    // the decision made on the next edge reaches the DUT two edges after it
    task automatic schedule_force();
        int since_start, index, position;
        force_on    = 1'b0;
        force_value = 1'b0;
        if (force_mode == FORCE_NONE || !model_search)
            return;
        // that sample's edge is clocks + 3; since_start counts from the first after the start
        since_start = clocks + 3 - model_start_clock - 1;
        index       = since_start / BIT_CLOCKS;           // trial bit, MSB first
        position    = since_start % BIT_CLOCKS - SETTLE;  // counted sample, from 0
        if (force_mode == FORCE_TIE) begin
            if (index == 4 - force_bit && position >= 0) begin
                force_on    = 1'b1;
                force_value = pattern_x[position] ? 1'bx : pattern_ones[position];
            end else if ((index == 4 - force_bit || index == 5 - force_bit) && position < 0) begin
                force_on    = 1'b1;
                force_value = pattern_fill;
            end
        end else if (force_mode == FORCE_UNKNOWN) begin
            if (index < 5 && position >= 0 && position % 3 == 1) begin
                force_on    = 1'b1;
                force_value = 1'bx;
            end
        end
    endtask

    always @(negedge rst_n)
        reset_fell = 1'b1;

    always @(posedge clk) begin
        clocks++;
        edge_rst_n      = rst_n;
        edge_start      = trim_start;
        edge_fuse_valid = fuse_valid;
        edge_fuse_code  = fuse_code;
        edge_dout       = dout;
        edge_tag        = tag;
        if (clocks > MAX_CLOCKS) begin
            $display("FAIL time-out: %0d clocks in %s", clocks, case_name);
            failures++;
            $display("failures = %0d", failures);
            $fatal(1, "logic_tb did not finish");
        end
        #(CHECK_DELAY);
        model_step();
        compare();
        schedule_force();
    end

    // ---------------------------------------------------------------- predictions
    function automatic int floor_div(input int a, input int b);
        return (a >= 0) ? a / b : -((-a + b - 1) / b);
    endfunction

    // the clean search's code: the highest whose half-step trip point is not below zero
    function automatic int unclamped_code(input int offset);
        return floor_div(offset + HALF_STEP_UV, STEP_UV);
    endfunction

    function automatic int expected_code(input int offset);
        int c;
        c = unclamped_code(offset);
        return (c > 15) ? 15 : (c < -16) ? -16 : c;
    endfunction

    // bit by bit with one trial bit's decision given: a forced tie
    function automatic int predict_code(input int offset, input int forced_bit,
                                        input bit forced_high);
        int code_ob;
        bit high;
        code_ob = 0;
        for (int b = 4; b >= 0; b--) begin
            code_ob += 1 << b;
            if (b == forced_bit)
                high = forced_high;
            else
                high = (0 > offset - STEP_UV * (code_ob - 16) + HALF_STEP_UV);
            if (high)
                code_ob -= 1 << b;
        end
        return code_ob - 16;
    endfunction

    // the code that the ones counted give, MSB first
    function automatic int rule_code();
        int code_ob;
        code_ob = 0;
        for (int i = 0; i < 5; i++)
            if (model_bit_ones[i] < 8)
                code_ob += 16 >> i;
        return code_ob - 16;
    endfunction

    // ---------------------------------------------------------------- stimulus
    // every input changes on a falling edge; the DUT and the model take it on the next rising one
    task automatic wait_clocks(input int n);
        repeat (n) @(negedge clk);
    endtask

    // start one search, wait for its result (by count) and check it
    task automatic run_search(input int offset, input bit noisy, input bit clean);
        int started, expected_start, waited, c;
        @(negedge clk);
        offset_uv      = offset;
        noise_on       = noisy;
        started        = model_searches;
        expected_start = clocks + START_EDGES;
        trim_start     = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        waited     = 0;
        while (!(model_searches > started && model_done)
               && waited < START_EDGES + SEARCH_CLOCKS + 8) begin
            @(negedge clk);
            waited++;
        end
        check(model_searches > started && model_start_clock == expected_start,
              $sformatf("%0d searches started, the last on clock %0d, not on clock %0d",
                        model_searches - started, model_start_clock, expected_start));
        check(done === 1'b1 && dac_search === 1'b0,
              $sformatf("offset %0d uV: no result after %0d clocks", offset, waited));
        check(dac_code === code_out, "the DAC's code differs from the result");
        c = int'($signed(code_out));
        check(c == rule_code(), $sformatf("offset %0d uV: code %0d, the counted ones give %0d",
                                          offset, c, rule_code()));
        if (clean)
            check_clean_result(offset, c);
    endtask

    // clean comparator: the predicted code, and where it lands
    task automatic check_clean_result(input int offset, input int c);
        int residual, raw;
        raw = unclamped_code(offset);
        check(c == expected_code(offset), $sformatf("offset %0d uV: code %0d, predicted %0d",
                                                    offset, c, expected_code(offset)));
        residual = offset - STEP_UV * c;
        if (raw > 15)
            check(c == 15, $sformatf("offset %0d uV above the range: code %0d, not 15", offset, c));
        else if (raw < -16)
            check(c == -16,
                  $sformatf("offset %0d uV below the range: code %0d, not -16", offset, c));
        else
            // within half a step when the search half step is half a step
            check(residual >= -HALF_STEP_UV && residual < STEP_UV - HALF_STEP_UV,
                  $sformatf("offset %0d uV: residual %0d uV at code %0d", offset, residual, c));
    endtask

    task automatic reset_pulse(input int n);
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        check(dac_code === (fuse_valid ? fuse_code : 5'd0) && dac_search === 1'b0
              && code_out === 5'd0 && done === 1'b0, "outputs not cleared at once by reset");
        wait_clocks(n);
        rst_n = 1'b1;
        wait_clocks(3);
    endtask

    // a search with one trial bit's 16 samples from a pattern
    task automatic run_tie(input int offset, input int b, input logic [15:0] ones,
                           input logic [15:0] unknown, input logic fill);
        int c, counted;
        bit high;
        counted = 0;
        for (int i = 0; i < 16; i++)
            counted += (ones[i] && !unknown[i]);
        high = (counted >= 8);
        force_bit    = b;
        pattern_ones = ones;
        pattern_x    = unknown;
        pattern_fill = fill;
        force_mode   = FORCE_TIE;
        run_search(offset, 1'b0, 1'b0);
        force_mode   = FORCE_NONE;
        c = int'($signed(code_out));
        check(model_bit_ones[4 - b] == counted,
              $sformatf("bit %0d: %0d ones counted by the model, %0d in the pattern", b,
                        model_bit_ones[4 - b], counted));
        check(((c + 16) >> b & 1) == !high,
              $sformatf("bit %0d with %0d of 16 ones: code %0d, the bit not %0d", b, counted, c,
                        !high));
        check(c == predict_code(offset, b, high),
              $sformatf("bit %0d with %0d of 16 ones, offset %0d uV: code %0d, predicted %0d", b,
                        counted, offset, c, predict_code(offset, b, high)));
    endtask

    // ---------------------------------------------------------------- cases
    task automatic sweep_cases();
        case_name = "coarse sweep";
        for (int k = -24; k <= 24; k++)
            run_search(k * STEP_UV, 1'b0, 1'b1);
        run_search( 40 * STEP_UV, 1'b0, 1'b1);
        run_search(-40 * STEP_UV, 1'b0, 1'b1);
        run_search( 1_000_000, 1'b0, 1'b1);
        run_search(-1_000_000, 1'b0, 1'b1);

        case_name = "fine sweep";
        for (int k = -175; k <= 165; k++)
            run_search(k * STEP_UV / 10, 1'b0, 1'b1);

        // each code's lower edge: the half-step trip point at zero, and 1 uV either side
        case_name = "code edges";
        for (int c = -17; c <= 16; c++)
            for (int d = -1; d <= 1; d++)
                run_search(c * STEP_UV - HALF_STEP_UV + d, 1'b0, 1'b1);

        case_name = "half-step cases";
        run_search( 2 * STEP_UV / 5, 1'b0, 1'b1);
        run_search(-2 * STEP_UV / 5, 1'b0, 1'b1);
        run_search(3270, 1'b0, 1'b1);

        case_name = "raw offsets";
        for (int k = 0; k < 100; k++)
            run_search($dist_normal(seed, 0, SIGMA_RAW_UV), 1'b0, 1'b1);
    endtask

    task automatic tie_cases();
        int offsets [4];
        offsets = '{3 * STEP_UV + STEP_UV / 3, -7 * STEP_UV - STEP_UV / 4, 11 * STEP_UV,
                    -STEP_UV / 5};
        case_name = "ties";
        for (int b = 4; b >= 0; b--) begin
            // 8 of 16, the eighth one last; the samples either side zeros
            run_tie(offsets[b % 4], b, 16'b1001_0101_0101_0101, 16'h0000, 1'b0);
            // 8 of 16, the eighth one on sample 7, then zeros
            run_tie(offsets[(b + 1) % 4], b, 16'b0000_0000_1111_1111, 16'h0000, 1'b0);
            // 7 of 16, zeros on the first and last samples; the samples either side ones
            run_tie(offsets[(b + 2) % 4], b, 16'b0000_0000_1111_1110, 16'h0000, 1'b1);
            run_tie(offsets[(b + 3) % 4], b, 16'b0111_1111_0000_0000, 16'h0000, 1'b1);
            if (unknown_dout) begin
                // 8 of 16 with x for every other sample, and 7 of 16 with x for the rest
                run_tie(offsets[b % 4], b, 16'b1001_0101_0101_0101, 16'b0110_1010_1010_1010, 1'b0);
                run_tie(offsets[(b + 2) % 4], b, 16'b0000_0000_1111_1110, 16'b1111_1111_0000_0001,
                        1'b1);
            end
        end
    endtask

    // x for every third counted sample: no code changes, as x counts as no one
    task automatic unknown_dout_cases();
        case_name = "unknown dout";
        force_mode = FORCE_UNKNOWN;
        for (int k = -18; k <= 18; k += 3)
            run_search(k * STEP_UV + STEP_UV / 7, 1'b0, 1'b1);
        force_mode = FORCE_NONE;
    endtask

    task automatic fuse_cases();
        int result, searches;
        case_name = "fuse";
        run_search(5 * STEP_UV + 100, 1'b0, 1'b1);
        result   = int'($signed(code_out));
        searches = model_searches;
        @(negedge clk);
        fuse_valid = 1'b1;
        for (int f = 0; f < 32; f++) begin
            @(negedge clk);
            fuse_code  = 5'(f);
            trim_start = (f % 3 == 0);  // pulses and levels: none may start a search
            wait_clocks(4);
            check(dac_code === 5'(f) && dac_search === 1'b0,
                  $sformatf("fuse code %0d: dac_code %b search %b", f, dac_code, dac_search));
            check(int'($signed(code_out)) == result && done === 1'b1,
                  $sformatf("fuse code %0d: code_out %b done %b, not the search's result", f,
                            code_out, done));
        end
        // start held under fuse_valid for a whole search
        @(negedge clk);
        trim_start = 1'b1;
        wait_clocks(SEARCH_CLOCKS + 10);
        trim_start = 1'b0;
        wait_clocks(START_EDGES + 1);
        check(model_searches == searches && int'($signed(code_out)) == result && done === 1'b1,
              "a search ran under fuse_valid");
        @(negedge clk);
        fuse_valid = 1'b0;
        wait_clocks(SEARCH_CLOCKS);
        check(model_searches == searches && int'($signed(code_out)) == result
              && int'($signed(dac_code)) == result,
              "after fuse_valid the search's result is not back on the DAC");

        // a fused part from reset on: no search at all
        case_name = "fuse from reset";
        @(negedge clk);
        fuse_valid = 1'b1;
        fuse_code  = 5'b10110;
        reset_pulse(3);
        for (int k = 0; k < 4; k++) begin
            @(negedge clk);
            trim_start = 1'b1;
            wait_clocks(2 + k);
            trim_start = 1'b0;
            wait_clocks(SEARCH_CLOCKS / 4);
        end
        wait_clocks(SEARCH_CLOCKS);
        check(model_searches == searches && code_out === 5'd0 && done === 1'b0
              && dac_code === 5'b10110 && dac_search === 1'b0,
              "fused part: a search ran, or the outputs moved");
        @(negedge clk);
        fuse_valid = 1'b0;
        fuse_code  = 5'd0;
        wait_clocks(2);
    endtask

    // fuse_valid first sampled on each edge from the one before a search's start edge (no
    // search) to the one after its result: the fused code on the DAC at once, without the half
    // step; the search stopped on the next edge or the one after with done low and code_out as
    // before it, unless its LSB is decided on the next; once fuse_valid falls, the DAC back on
    // code_out and a search runs again
    task automatic fuse_stop_cases();
        int keep, offset, start_edge, rise_edge, searches, stops;
        logic [4:0] fused;
        case_name = "fuse in a search";
        noise_on  = 1'b0;
        for (int r = -1; r <= SEARCH_CLOCKS + 1; r++) begin
            // a result to keep, and a search towards another code
            run_search((r % 23 - 11) * STEP_UV + STEP_UV / 7, 1'b0, 1'b1);
            keep     = int'($signed(code_out));
            offset   = (10 - (r + 21) % 21) * STEP_UV - STEP_UV / 5;
            fused    = 5'(r * 13 + 7);
            searches = model_searches;
            stops    = model_stops;
            @(negedge clk);
            offset_uv  = offset;
            trim_start = 1'b1;
            start_edge = clocks + START_EDGES;
            rise_edge  = start_edge + r;
            @(negedge clk);
            trim_start = 1'b0;
            while (clocks + 1 < rise_edge)
                @(negedge clk);
            fuse_code  = fused;
            fuse_valid = 1'b1;
            #1;
            check(dac_code === fused && dac_search === 1'b0,
                  $sformatf("fuse_valid %0d edges into a search: dac_code %b search %b, not %b 0",
                            r, dac_code, dac_search, fused));
            // past the edge of the search's result
            wait_clocks(SEARCH_CLOCKS + 4);
            check(!$isunknown({dac_code, dac_search, code_out, done}),
                  $sformatf("fuse_valid %0d edges into a search: unknown outputs", r));
            check(dac_code === fused && dac_search === 1'b0 && !model_search,
                  $sformatf("fuse_valid %0d edges into a search: dac_code %b search %b, running %b",
                            r, dac_code, dac_search, model_search));
            if (r < 0)
                check(model_searches == searches && done === 1'b1
                      && int'($signed(code_out)) == keep,
                      $sformatf({"fuse_valid on the edge before the start: %0d searches, ",
                                 "code_out %0d done %b"}, model_searches - searches,
                                $signed(code_out), done));
            else if (r + 1 < SEARCH_CLOCKS)
                check(model_searches == searches + 1 && model_stops == stops + 1
                      && done === 1'b0 && int'($signed(code_out)) == keep,
                      $sformatf({"fuse_valid %0d edges into a search: %0d stops, code_out %0d ",
                                 "done %b, not %0d 0"}, r, model_stops - stops,
                                $signed(code_out), done, keep));
            else begin
                // the LSB decided on the edge after the first that samples fuse_valid, or before
                check(model_searches == searches + 1 && model_stops == stops && done === 1'b1,
                      $sformatf("fuse_valid %0d edges into a search: %0d stops, done %b", r,
                                model_stops - stops, done));
                check_clean_result(offset, int'($signed(code_out)));
            end
            @(negedge clk);
            fuse_valid = 1'b0;
            wait_clocks(2);
            check(dac_code === code_out && dac_search === 1'b0
                  && done === (r < 0 || r + 1 >= SEARCH_CLOCKS),
                  $sformatf({"fuse_valid %0d edges into a search, then low: dac_code %b ",
                             "search %b done %b"}, r, dac_code, dac_search, done));
        end

        // fuse_valid for one edge, at each edge of a search: stopped on the next edge, unless
        // that edge decides a bit; then the search goes on, the samples at the fused code
        // among those dropped after the code changes
        case_name = "fuse for one edge";
        for (int r = 0; r <= SEARCH_CLOCKS; r++) begin
            run_search((r % 19 - 9) * STEP_UV - STEP_UV / 9, 1'b0, 1'b1);
            keep     = int'($signed(code_out));
            offset   = (8 - r % 17) * STEP_UV + STEP_UV / 3;
            searches = model_searches;
            stops    = model_stops;
            @(negedge clk);
            offset_uv  = offset;
            trim_start = 1'b1;
            start_edge = clocks + START_EDGES;
            rise_edge  = start_edge + r;
            @(negedge clk);
            trim_start = 1'b0;
            while (clocks + 1 < rise_edge)
                @(negedge clk);
            fuse_code  = 5'(r * 7 + 3);
            fuse_valid = 1'b1;
            @(negedge clk);
            fuse_valid = 1'b0;
            wait_clocks(SEARCH_CLOCKS + 4);
            if ((r + 1) % BIT_CLOCKS != 0 && r < SEARCH_CLOCKS)
                check(model_stops == stops + 1 && done === 1'b0
                      && int'($signed(code_out)) == keep && dac_code === code_out
                      && dac_search === 1'b0,
                      $sformatf({"fuse_valid for one edge, %0d into a search: %0d stops, ",
                                 "code_out %0d done %b, not %0d 0"}, r, model_stops - stops,
                                $signed(code_out), done, keep));
            else begin
                check(model_stops == stops && done === 1'b1 && dac_code === code_out,
                      $sformatf("fuse_valid for one edge, %0d into a search: %0d stops, done %b",
                                r, model_stops - stops, done));
                check_clean_result(offset, int'($signed(code_out)));
            end
        end

        // trim_start held as fuse_valid falls: a search starts on the next edge
        case_name = "start held as fuse_valid falls";
        @(negedge clk);
        offset     = 7 * STEP_UV - 100;
        offset_uv  = offset;
        fuse_code  = 5'b00111;
        fuse_valid = 1'b1;
        trim_start = 1'b1;
        wait_clocks(8);
        searches   = model_searches;
        stops      = model_stops;
        start_edge = clocks + 2;
        fuse_valid = 1'b0;
        wait_clocks(SEARCH_CLOCKS + 4);
        check(model_searches == searches + 1 && model_start_clock == start_edge
              && model_stops == stops && done === 1'b1,
              $sformatf("start held as fuse_valid falls: %0d searches, %0d stops, done %b",
                        model_searches - searches, model_stops - stops, done));
        check_clean_result(offset, int'($signed(code_out)));
        trim_start = 1'b0;

        // fuse_valid for one edge in a search, the one before a second start's: the search
        // stopped, and the start held as under any fuse_valid
        case_name = "fuse pulse before a start";
        keep = int'($signed(code_out));
        @(negedge clk);
        offset_uv  = 9 * STEP_UV;
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        wait_clocks(2 * BIT_CLOCKS);
        searches   = model_searches;
        stops      = model_stops;
        trim_start = 1'b1;
        @(negedge clk);
        trim_start = 1'b0;
        fuse_valid = 1'b1;
        @(negedge clk);
        fuse_valid = 1'b0;
        wait_clocks(SEARCH_CLOCKS + 4);
        check(model_searches == searches && model_stops == stops + 1 && done === 1'b0
              && int'($signed(code_out)) == keep && dac_code === code_out,
              $sformatf("fuse pulse before a start: %0d searches, %0d stops, done %b",
                        model_searches - searches, model_stops - stops, done));

        // and once more a search after the last
        case_name = "fuse in a search";
        run_search(-5 * STEP_UV, 1'b0, 1'b1);
    endtask

    // the next start on a given edge from the last search's result edge (0: that edge)
    task automatic back_to_back_cases();
        int result_edge, first, second;
        case_name = "back to back";
        noise_on  = 1'b0;
        for (int gap = -4; gap <= 4; gap++) begin
            first  = (gap + 20) * 911 - 9000;
            second = -first / 2 + 3 * STEP_UV;
            @(negedge clk);
            offset_uv   = first;
            trim_start  = 1'b1;
            result_edge = clocks + START_EDGES + SEARCH_CLOCKS;
            @(negedge clk);
            trim_start = 1'b0;
            // rise so that the restart edge is result_edge + gap
            while (clocks + START_EDGES < result_edge + gap)
                @(negedge clk);
            offset_uv  = second;
            trim_start = 1'b1;
            @(negedge clk);
            trim_start = 1'b0;
            while (!(model_done && model_start_clock == result_edge + gap)
                   && clocks < result_edge + gap + SEARCH_CLOCKS + 8)
                @(negedge clk);
            check(model_start_clock == result_edge + gap,
                  $sformatf("gap %0d: the second search started on clock %0d, not %0d", gap,
                            model_start_clock, result_edge + gap));
            check(done === 1'b1, $sformatf("gap %0d: no second result", gap));
            check_clean_result(second, int'($signed(code_out)));
        end
        // five searches in a row, each started as the last ends
        for (int k = 0; k < 5; k++)
            run_search((k - 2) * 5 * STEP_UV + 300 * k, 1'b0, 1'b1);
    endtask

    // a second rising trim_start on each clock of a search: the second offset's code
    task automatic restart_cases();
        int first, second, start_edge, searches;
        case_name = "restart";
        noise_on  = 1'b0;
        for (int r = 2; r <= SEARCH_CLOCKS + 1; r++) begin
            first    = (r % 2) ? -9000 : 14 * STEP_UV;
            second   = 12345 - 700 * (r % 37);
            searches = model_searches;
            @(negedge clk);
            offset_uv  = first;
            trim_start = 1'b1;
            start_edge = clocks + START_EDGES;
            @(negedge clk);
            trim_start = 1'b0;
            // run_search raises trim_start on the next falling edge: restart on start_edge + r
            while (clocks + 1 + START_EDGES < start_edge + r)
                @(negedge clk);
            run_search(second, 1'b0, 1'b1);
            check(model_searches == searches + 2,
                  $sformatf("restart %0d clocks into a search: %0d searches, not 2", r,
                            model_searches - searches));
        end
    endtask

    // trim_start held high: one search, then the result held
    task automatic level_cases();
        int searches;
        case_name = "start held";
        noise_on = 1'b0;
        searches = model_searches;
        @(negedge clk);
        offset_uv  = 4321;
        trim_start = 1'b1;
        wait_clocks(3 * SEARCH_CLOCKS);
        check(model_searches == searches + 1 && done === 1'b1 && dac_search === 1'b0,
              $sformatf("start held: %0d searches, done %b", model_searches - searches, done));
        check_clean_result(4321, int'($signed(code_out)));
        @(negedge clk);
        trim_start = 1'b0;
        wait_clocks(SEARCH_CLOCKS);
        check(model_searches == searches + 1 && done === 1'b1, "start released: the result moved");

        // held through reset: one search once reset has been released
        case_name = "start held through reset";
        @(negedge clk);
        offset_uv  = -6543;
        trim_start = 1'b1;
        reset_pulse(4);
        wait_clocks(2 * SEARCH_CLOCKS);
        check(model_searches == searches + 2 && done === 1'b1,
              $sformatf("held through reset: %0d searches", model_searches - searches - 1));
        check_clean_result(-6543, int'($signed(code_out)));
        @(negedge clk);
        trim_start = 1'b0;
        wait_clocks(4);
    endtask

    // reset on a few clocks of a search: cleared at once, then a whole search
    task automatic reset_cases();
        case_name = "reset in a search";
        noise_on  = 1'b0;
        for (int r = 1; r <= SEARCH_CLOCKS + 4; r += 13) begin
            @(negedge clk);
            offset_uv  = 8800;
            trim_start = 1'b1;
            @(negedge clk);
            trim_start = 1'b0;
            wait_clocks(r);
            reset_pulse(1 + r % 3);
            check(model_done == 1'b0 && done === 1'b0, "done after reset");
            run_search(-2 * STEP_UV - 77, 1'b0, 1'b1);
        end
    endtask

    // Gaussian noise near each code's edge and on raw offsets: the rule on the counted samples
    task automatic noise_cases();
        int codes [9];
        int mixed;
        codes = '{-16, -9, -3, -1, 0, 1, 2, 7, 15};
        case_name = "noise";
        mixed = mixed_bits;
        for (int i = 0; i < 9; i++)
            for (int j = -6; j <= 6; j++)
                run_search(codes[i] * STEP_UV - HALF_STEP_UV + j * NOISE_UV / 2, 1'b1, 1'b0);
        for (int k = 0; k < 100; k++)
            run_search($dist_normal(seed, 0, SIGMA_RAW_UV), 1'b1, 1'b0);
        // the case must have met noisy decisions to test the rule at all
        check(mixed_bits - mixed > 20,
              $sformatf("only %0d trial bits with mixed decisions", mixed_bits - mixed));
    endtask

    // a seeded random time after a falling edge, clear of both edges and of the check instant
    function automatic int pick_phase();
        int phase;
        phase = $dist_uniform(seed, 20, PERIOD - 20);
        if (phase > PERIOD / 2 - 20 && phase < PERIOD / 2 + 20)
            phase += 40;
        if (phase > PERIOD / 2 + CHECK_DELAY - 20 && phase < PERIOD / 2 + CHECK_DELAY + 20)
            phase += 40;
        return phase;
    endfunction

    // reset at seeded random points and phases of searches, unknowns counted from the first
    task automatic reset_test_cases();
        int at;
        case_name = "reset test";
        // outputs unknown before the first reset, which asserts between edges
        wait_clocks(3);
        #(pick_phase());
        rst_n = 1'b0;
        wait_clocks(3);
        rst_n = 1'b1;
        wait_clocks(3);
        for (int k = 0; k < 60; k++) begin
            @(negedge clk);
            fuse_valid = (k % 8 == 7);
            fuse_code  = 5'($dist_uniform(seed, 0, 31));
            offset_uv  = $dist_normal(seed, 0, SIGMA_RAW_UV);
            noise_on   = (k % 2 == 1);
            trim_start = 1'b1;
            @(negedge clk);
            trim_start = 1'b0;
            at         = $dist_uniform(seed, 0, START_EDGES + SEARCH_CLOCKS + 4);
            wait_clocks(at);
            #(pick_phase());
            rst_n = 1'b0;
            wait_clocks($dist_uniform(seed, 1, 4));
            #(pick_phase());
            rst_n = 1'b1;
            wait_clocks(3);
            check(done === 1'b0 && code_out === 5'd0, "result not cleared by reset");
            if (!fuse_valid)
                run_search($dist_normal(seed, 0, SIGMA_RAW_UV), 1'b0, 1'b1);
            @(negedge clk);
            fuse_valid = 1'b0;
        end
    endtask

    initial begin
        model_reset();
        if ($test$plusargs("reset_test"))
            reset_test = 1'b1;
        rst_n = reset_test;  // x to 0 resets the main run; the reset test starts unknown
        if ($test$plusargs("no_unknown_dout"))
            unknown_dout = 1'b0;
        if (reset_test) begin
            reset_test_cases();
            wait_clocks(4);
            $display("logic_tb reset test: SETTLE %0d, %0d checks, %0d searches, %0d failed",
                     SETTLE, checks, model_searches, failures);
            $display("failures = %0d", failures);
            $display("reset_unknowns = %0d", reset_unknowns);
        end else begin
            wait_clocks(4);
            check(dac_code === 5'd0 && code_out === 5'd0 && dac_search === 1'b0 && done === 1'b0,
                  $sformatf("outputs in reset: dac_code %b search %b code_out %b done %b",
                            dac_code, dac_search, code_out, done));
            @(negedge clk);
            rst_n = 1'b1;
            wait_clocks(3);
            sweep_cases();
            tie_cases();
            if (unknown_dout)
                unknown_dout_cases();
            else
                $display("note: the cases with DOUT at x are left out (+no_unknown_dout)");
            fuse_cases();
            fuse_stop_cases();
            back_to_back_cases();
            restart_cases();
            level_cases();
            reset_cases();
            noise_cases();
            wait_clocks(4);
            $display({"logic_tb: SETTLE %0d, %0d checks, %0d searches, %0d stopped by fuse_valid, ",
                      "%0d trial bits of mixed decisions, %0d near a tie, %0d failed"},
                     SETTLE, checks, model_searches, model_stops, mixed_bits, tie_bits, failures);
            $display("failures = %0d", failures);
        end
        $finish;
    end

endmodule
