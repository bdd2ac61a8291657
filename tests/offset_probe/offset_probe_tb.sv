// Test of the trim bench instrument: trim_top against behavioural comparators
//
// Each case runs the whole trim sequence against a comparator of known trip point and
// reads every result at the instant phase steps, as the deck does. Clean cases: each
// offset in [-50, 0] uV of the trip point (the instrument's LSB), no flag, where the trip
// point lies in the phase's window; a trip point beyond the window saturated at the window's
// end. Windows, in LSB of 50 uV: phase 1 [-1024, 1024); phase 2 256 levels around phase 1's
// result; phase 4 256 around 0; phases 5 and 6 512 around phase 4's result; each kept within
// [-1024, 1024]. The found code as predicted and, in range, within half a step of zero. DEC
// held at x, at z or garbled: every result flagged invalid.
`timescale 1ps / 1ps

module probe_case #(
    parameter int TRIP_UV = 0,    // trip point at code 0, 1.2 V
    parameter int CM_UV   = 0,    // trip shift a 0.1 V of common mode
    parameter int MODE    = 0,    // comparator_model MODE
    parameter int STEP_UV = 1600
) (
    input  logic clk,
    output int   passed,
    output int   failed,
    output logic finished
);

    logic signed [11:0] level;
    logic [4:0]         common_mode;
    logic [3:0]         phase;
    logic [4:0]         trim_code;
    logic               search, saturated, invalid, done;
    logic               dec, dout;
    int                 found;      // code found in phase 3
    int                 raw;        // phase 1's result, LSB: the centre of phase 2's window
    int                 trimmed;    // phase 4's result, LSB: the centre of phases 5..8

    trim_top top (
        .clk(clk), .dec(dec), .dout(dout), .level(level), .common_mode(common_mode),
        .phase(phase), .trim_code(trim_code), .search(search), .saturated(saturated),
        .invalid(invalid), .done(done)
    );

    comparator_model #(
        .STEP_UV(STEP_UV), .CM_UV(CM_UV), .MODE(MODE)
    ) comparator (
        .clk(clk), .trip_uv(TRIP_UV), .level(level), .common_mode(common_mode),
        .code(trim_code), .search(search), .dec(dec), .dout(dout)
    );

    function automatic int trip_at(input int c, input int cm);
        return TRIP_UV - STEP_UV * c + CM_UV * (cm - 12);
    endfunction

    // code the search must find: the highest with the half-step trip point >= 0
    function automatic int expected_code();
        int c;
        c = 15;
        while (c > -16 && trip_at(c, 12) + STEP_UV / 2 < 0)
            c--;
        return c;
    endfunction

    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL case trip %0d uV mode %0d: %s", TRIP_UV, MODE, what);
        end
    endtask

    // the window of 2^bits levels around centre, kept within [-1024, 1024], in LSB
    task automatic window(input int centre, input int bits, output int low, output int top);
        low = centre - (1 << (bits - 1));
        if (low < -1024)
            low = -1024;
        if (low + (1 << bits) > 1024)
            low = 1024 - (1 << bits);
        top = low + (1 << bits);
    endtask

    task automatic check_offset(input int k, input int trip, input int centre, input int bits);
        int got, low, top;
        got = int'(level) * 50;
        window(centre, bits, low, top);
        if (trip >= top * 50) begin
            check(saturated === 1'b1 && int'(level) == top,
                  $sformatf("phase %0d: trip %0d uV above the window, got %0d uV sat %b",
                            k, trip, got, saturated));
        end else if (trip < low * 50) begin
            check(saturated === 1'b1 && int'(level) == low,
                  $sformatf("phase %0d: trip %0d uV below the window, got %0d uV sat %b",
                            k, trip, got, saturated));
        end else begin
            check(saturated === 1'b0 && got - trip <= 0 && got - trip > -50
                  && (got - trip <= 100 && got - trip >= -100),
                  $sformatf("phase %0d: trip %0d uV, got %0d uV sat %b",
                            k, trip, got, saturated));
        end
        check(invalid === 1'b0, $sformatf("phase %0d: invalid set", k));
    endtask

    initial begin
        passed   = 0;
        failed   = 0;
        finished = 1'b0;
        found    = 0;
    end

    // read every result where the deck reads it: as phase steps
    always @(phase) begin
        int k, c;
        k = int'(phase);
        if (k > 0) begin
            if (MODE != 0) begin
                check(invalid === 1'b1,
                      $sformatf("phase %0d: DEC unknown but result not invalid", k));
            end else begin
                case (k)
                    1: begin
                        check_offset(k, trip_at(0, 12), 0, 11);
                        raw = int'(level);
                    end
                    2: check_offset(k, trip_at(-1, 12), raw, 8);
                    3: begin
                        c = int'($signed(trim_code));
                        found = c;
                        check(done === 1'b1 && search === 1'b0, "phase 3: done not set");
                        check(invalid === 1'b0, "phase 3: invalid set");
                        check(c == expected_code(),
                              $sformatf("phase 3: code %0d, expected %0d", c,
                                        expected_code()));
                        check(saturated === (c == 15 || c == -16),
                              $sformatf("phase 3: code %0d, sat %b", c, saturated));
                        if (TRIP_UV + STEP_UV / 2 >= -16 * STEP_UV
                            && TRIP_UV + STEP_UV / 2 < 16 * STEP_UV)
                            check(2 * trip_at(c, 12) <= STEP_UV
                                  && 2 * trip_at(c, 12) >= -STEP_UV,
                                  $sformatf("phase 3: residual %0d uV at code %0d",
                                            trip_at(c, 12), c));
                    end
                    4: begin
                        check_offset(k, trip_at(found, 12), 0, 8);
                        trimmed = int'(level);
                    end
                    5: check_offset(k, trip_at(found, 2), trimmed, 9);
                    6: check_offset(k, trip_at(found, 22), trimmed, 9);
                    default: check(0, $sformatf("phase %0d beyond the sequence", k));
                endcase
            end
            if (k == 6)
                finished = 1'b1;
        end
    end

endmodule

// The trim logic never answers: the instrument alone, DONE held low (and SEARCH held as given),
// the code on T is the instrument's fuse code. The search phase must end by the time-out, no
// sooner than TRIM_TIMEOUT clocks, with the result invalid; the offsets before and after it
// stand, at code 0.
module stuck_case #(
    parameter int   TRIP_UV = 2100,
    parameter logic SEARCH  = 1'b0,  // SEARCH held at this level
    parameter logic DONE    = 1'b0   // DONE held at this level
) (
    input  logic clk,
    output int   passed,
    output int   failed,
    output logic finished
);

    logic signed [11:0] level;
    logic [4:0]         common_mode, fuse_code;
    logic [3:0]         phase;
    logic               saturated, invalid, dec, dout;
    logic               rst_n, fuse_valid, trim_start;
    time                started;

    offset_probe probe (
        .clk(clk), .dec(dec), .dout(dout), .code(fuse_code), .search(SEARCH), .done(DONE),
        .rst_n(rst_n), .fuse_valid(fuse_valid), .fuse_code(fuse_code), .trim_start(trim_start),
        .level(level), .common_mode(common_mode), .phase(phase), .saturated(saturated),
        .invalid(invalid), .search_force()
    );

    comparator_model comparator (
        .clk(clk), .trip_uv(TRIP_UV), .level(level), .common_mode(common_mode),
        .code(fuse_code), .search(1'b0), .dec(dec), .dout(dout)
    );

    task automatic check(input bit ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL stuck case search %b done %b: %s", SEARCH, DONE, what);
        end
    endtask

    initial begin
        passed   = 0;
        failed   = 0;
        finished = 1'b0;
        started  = 0;
    end

    always @(posedge trim_start)
        started = $time;

    always @(phase) begin
        int k, got;
        k = int'(phase);
        got = int'(level) * 50;
        case (k)
            0: ;
            1, 2: check(invalid === 1'b0 && saturated === 1'b0
                        && got - (TRIP_UV + (k - 1) * 1600) <= 0
                        && got - (TRIP_UV + (k - 1) * 1600) > -50,
                        $sformatf("phase %0d: got %0d uV, invalid %b", k, got, invalid));
            3: begin
                check(invalid === 1'b1, "phase 3: no answer, yet the result is not invalid");
                check(started != 0 && $time - started >= 400 * 1250,
                      $sformatf("phase 3 came %0t ps after the start, before the time-out",
                                $time - started));
            end
            4, 5, 6:
                check(invalid === 1'b0 && got - TRIP_UV <= 0 && got - TRIP_UV > -50,
                      $sformatf("phase %0d: got %0d uV at code 0, invalid %b", k, got, invalid));
            default: check(0, $sformatf("phase %0d beyond the sequence", k));
        endcase
        if (k == 6)
            finished = 1'b1;
    end

endmodule

module offset_probe_tb;

    localparam int CASES = 23;

    logic clk = 1'b0;
    always #625 clk = ~clk;  // 800 MHz

    int   passed [CASES];
    int   failed [CASES];
    logic finished [CASES];

    // when the whole sequence ends, for the deck's run time
    time last_phase_time = 0;
    always @(c0.phase)
        if (c0.phase == 4'd6)
            last_phase_time = $time;

    // trip points in uV at code 0 and 1.2 V, common-mode shift in uV a 0.1 V
    probe_case #(.TRIP_UV(  3270), .CM_UV(  40)) c0  (clk, passed[0],  failed[0],  finished[0]);
    probe_case #(.TRIP_UV(-12400), .CM_UV( -85)) c1  (clk, passed[1],  failed[1],  finished[1]);
    probe_case #(.TRIP_UV(   640), .CM_UV(   0)) c2  (clk, passed[2],  failed[2],  finished[2]);
    probe_case #(.TRIP_UV(     0), .CM_UV(  10)) c3  (clk, passed[3],  failed[3],  finished[3]);
    probe_case #(.TRIP_UV(   -30), .CM_UV(   0)) c4  (clk, passed[4],  failed[4],  finished[4]);
    probe_case #(.TRIP_UV(-25000), .CM_UV( 300)) c5  (clk, passed[5],  failed[5],  finished[5]);
    probe_case #(.TRIP_UV( 51170), .CM_UV(   0)) c6  (clk, passed[6],  failed[6],  finished[6]);
    probe_case #(.TRIP_UV(-51180), .CM_UV(   0)) c7  (clk, passed[7],  failed[7],  finished[7]);
    probe_case #(.TRIP_UV( 51200), .CM_UV(   0)) c8  (clk, passed[8],  failed[8],  finished[8]);
    probe_case #(.TRIP_UV( 60000), .CM_UV(   0)) c9  (clk, passed[9],  failed[9],  finished[9]);
    probe_case #(.TRIP_UV(-75000), .CM_UV(   0)) c10 (clk, passed[10], failed[10], finished[10]);
    probe_case #(.TRIP_UV(  7777), .CM_UV(6000)) c11 (clk, passed[11], failed[11], finished[11]);
    probe_case #(.TRIP_UV(  3270), .MODE(1))     c12 (clk, passed[12], failed[12], finished[12]);
    probe_case #(.TRIP_UV(  3270), .MODE(2))     c13 (clk, passed[13], failed[13], finished[13]);
    probe_case #(.TRIP_UV(  3270), .MODE(3))     c14 (clk, passed[14], failed[14], finished[14]);
    probe_case #(.TRIP_UV(-12400), .MODE(3))     c15 (clk, passed[15], failed[15], finished[15]);
    // window edges: common-mode shifts of 12.7 and 12.9 mV at the ends, steps of 6.3 and 6.5 mV
    probe_case #(.TRIP_UV(  3270), .CM_UV( 1270)) c19 (clk, passed[19], failed[19], finished[19]);
    probe_case #(.TRIP_UV( -2000), .CM_UV(-1290)) c20 (clk, passed[20], failed[20], finished[20]);
    probe_case #(.TRIP_UV(  1000), .STEP_UV(6300)) c21 (clk, passed[21], failed[21], finished[21]);
    probe_case #(.TRIP_UV(  1000), .STEP_UV(6500)) c22 (clk, passed[22], failed[22], finished[22]);
    stuck_case #(.SEARCH(1'b0))                 c16 (clk, passed[16], failed[16], finished[16]);
    stuck_case #(.SEARCH(1'b1))                 c17 (clk, passed[17], failed[17], finished[17]);
    stuck_case #(.SEARCH(1'b0), .DONE(1'b1))    c18 (clk, passed[18], failed[18], finished[18]);

    initial begin
        int p, f;
        // the stuck cases wait out the 400-clock time-out of phase 3
        #(2000 * 1250);
        p = 0;
        f = 0;
        for (int i = 0; i < CASES; i++) begin
            p += passed[i];
            f += failed[i];
            if (finished[i] !== 1'b1) begin
                f++;
                $display("FAIL case %0d: sequence did not reach phase 6", i);
            end
        end
        $display("phase 6 reached at %0t ps", last_phase_time);
        $display("offset_probe: %0d passed, %0d failed", p, f);
        if (f != 0)
            $fatal(1, "offset_probe test failed");
        $finish;
    end

endmodule
