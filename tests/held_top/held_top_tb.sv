// Test of the held bench's Icarus top: held_top against behavioural comparators
//
// Each case holds the input at 0 V. Before go: fuse code 0 on T, SRCH low, held low. After go:
// held rises within the timeout with the code the search must find on T, SRCH low and invalid
// low, and T keeps that code. DOUT held at x (comparator MODE 1): held rises with invalid high.
`timescale 1ps / 1ps

module held_case #(
    parameter int TRIP_UV = 0,    // trip point at code 0
    parameter int MODE    = 0,    // comparator_model MODE
    parameter int STEP_UV = 1600
) (
    input  logic clk,
    input  logic go,
    output int   passed,
    output int   failed,
    output logic finished
);

    logic [4:0] trim_code;
    logic       search, held, invalid, dec, dout;

    held_top top (
        .clk(clk), .dout(dout), .go(go), .trim_code(trim_code), .search(search), .held(held),
        .invalid(invalid)
    );

    comparator_model #(
        .STEP_UV(STEP_UV), .MODE(MODE)
    ) comparator (
        .clk(clk), .trip_uv(TRIP_UV), .level(12'sd0), .common_mode(5'd12), .code(trim_code),
        .search(search), .dec(dec), .dout(dout)
    );

    // code the search must find: the highest with the half-step trip point >= 0
    function automatic int expected_code();
        int c;
        c = 15;
        while (c > -16 && TRIP_UV - STEP_UV * c + STEP_UV / 2 < 0)
            c--;
        return c;
    endfunction

    task automatic check(input logic ok, input string what);
        if (ok) passed++;
        else begin
            failed++;
            $display("FAIL trip %0d uV mode %0d: %s (code %0d, search %b, held %b, invalid %b)",
                     TRIP_UV, MODE, what, $signed(trim_code), search, held, invalid);
        end
    endtask

    initial begin
        int clocks;
        logic [4:0] fused;
        passed   = 0;
        failed   = 0;
        finished = 0;
        wait (go === 1'b1);
        @(negedge clk);
        check(trim_code === 5'd0 && search === 1'b0 && held === 1'b0, "fuse code 0 before go");
        clocks = 0;
        while (held !== 1'b1 && clocks < 200) begin
            @(negedge clk);
            clocks++;
        end
        check(held === 1'b1, "held within 200 clocks");
        if (MODE == 0) begin
            check(invalid === 1'b0, "invalid low");
            check($signed(trim_code) == expected_code(), "the code the search must find");
        end else begin
            check(invalid === 1'b1, "invalid high");
        end
        check(search === 1'b0, "SRCH low once fused");
        fused = trim_code;
        repeat (20) @(negedge clk);
        check(trim_code === fused && search === 1'b0 && held === 1'b1, "the code held");
        finished = 1;
    end

endmodule

module held_top_tb;

    localparam int CASES = 5;

    logic clk = 1'b0;
    logic go  = 1'b0;
    int   passed [CASES];
    int   failed [CASES];
    logic finished [CASES];
    logic all_finished;

    assign all_finished = finished[0] && finished[1] && finished[2] && finished[3] && finished[4];

    always #625 clk = ~clk;

    held_case #(.TRIP_UV(2330), .STEP_UV(600))   c0 (clk, go, passed[0], failed[0], finished[0]);
    held_case #(.TRIP_UV(-5000), .STEP_UV(1600)) c1 (clk, go, passed[1], failed[1], finished[1]);
    held_case #(.TRIP_UV(40000), .STEP_UV(1600)) c2 (clk, go, passed[2], failed[2], finished[2]);
    held_case #(.TRIP_UV(-40000), .STEP_UV(1600)) c3 (clk, go, passed[3], failed[3], finished[3]);
    held_case #(.TRIP_UV(0), .MODE(1))           c4 (clk, go, passed[4], failed[4], finished[4]);

    initial begin
        int p, f;
        repeat (30) @(posedge clk);
        #10 go = 1'b1;
        fork
            begin
                wait (all_finished);
            end
            begin
                repeat (400) @(posedge clk);
            end
        join_any
        p = 0;
        f = 0;
        for (int i = 0; i < CASES; i++) begin
            p += passed[i];
            f += failed[i];
            if (!finished[i]) begin
                $display("FAIL case %0d did not finish", i);
                f++;
            end
        end
        $display("held_top: %0d passed, %0d failed", p, f);
        $finish;
    end

endmodule
