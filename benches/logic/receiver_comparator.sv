// Behavioural receiver at zero differential input, for the trim logic's bench: the comparator
// with its trim DAC, the SR latch and the retiming flop.
//
// Trip point in uV: trip = offset_uv - STEP_UV * code + (search ? HALF_STEP_UV : 0); a higher
// code lowers it, the search half step raises it. The decision is (noise > trip), the noise
// Gaussian of NOISE_UV rms from a fixed seed while noise_on is high and zero otherwise; a high
// force_on replaces the decision with force_value (x too). Latency as the receiver's: the code
// on the pins before edge k+1 is decided on edge k+1 (DEC 300 ps later) and reaches DOUT 100 ps
// after edge k+2. tag follows DOUT with the code and search flag that made its decision.
`timescale 1ps / 1ps

module receiver_comparator #(
    parameter int SEED = 1  // noise
) (
    input  logic       clk,
    input  int         offset_uv,    // trip point at code 0, no half step
    input  logic       noise_on,
    input  logic       force_on,     // decision from force_value
    input  logic       force_value,
    input  logic [4:0] code,         // T[4:0], two's complement
    input  logic       search,       // half step up
    output logic       dout,
    output logic [5:0] tag           // {code, search} behind dout
);

    `include "comparator_params.svh"

    int         seed = SEED;
    logic [4:0] code_seen   = 5'd0;
    logic       search_seen = 1'b0;
    logic       dec         = 1'b0;
    logic [5:0] dec_tag     = 6'd0;

    initial begin
        dout = 1'b0;
        tag  = 6'd0;
    end

    // pins sampled mid-cycle: a netlist's outputs may move on the edge itself
    always @(negedge clk) begin
        code_seen   = code;
        search_seen = search;
    end

    always @(posedge clk) begin
        int   trip, noise;
        logic decision;
        trip = offset_uv - STEP_UV * int'($signed(code_seen))
               + (search_seen ? HALF_STEP_UV : 0);
        // drawn every edge, so that the sequence does not depend on the case
        noise = $dist_normal(seed, 0, NOISE_UV);
        if (force_on)
            decision = force_value;
        else if (noise_on)
            decision = (noise > trip);
        else
            decision = (0 > trip);
        dout    <= #100 dec;
        tag     <= #100 dec_tag;
        dec     <= #300 decision;
        dec_tag <= #300 {code_seen, search_seen};
    end

endmodule
