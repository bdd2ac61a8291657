// Trim control: the fused code when fuse_valid is high, otherwise the trim search on a rising
// trim_start, with its trial code and search flag to the DAC and its result to the fuse pins.
// Reset asserts at once and is released through two flops; trim_start is resynchronised by two.
//
// A fuse_valid that rises during a search puts the fused code on the DAC at once, without the
// half step, and through one flop stops the search on the next edge, with done low and code_out
// as before the search; when that edge decides a trial bit, the bit is decided and the search
// stops on the edge after, or ends with its result if the bit is the LSB. A decision made at
// the fused code would be counted two edges after fuse_valid is first sampled (the receiver's
// latency), so none is. The same flop holds the start: a search starts on an edge after one
// with fuse_valid low, and a start and a stop never meet. fuse_valid itself reaches only that
// flop, the start's and the DAC pins. One flop, as the flag is static once the fuses are read
// and its paths are timed to their flops within a period.
`timescale 1ps / 1ps

module slicer_ctrl #(
    parameter int SETTLE = 3  // trim search: dropped samples after each code change
) (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous, active low
    input  logic       trim_start,  // rising edge runs the trim search
    input  logic [4:0] fuse_code,   // fused code, two's complement
    input  logic       fuse_valid,  // fused part
    input  logic       dout,        // retimed receiver decision
    output logic [4:0] dac_code,    // to the trim DAC, two's complement
    output logic       dac_search,  // DAC half step up during the search
    output logic [4:0] code_out,    // pins for fusing
    output logic       done         // trim result held
);

    logic [1:0] reset_sync;     // reset release
    logic       core_rst_n;
    logic [1:0] start_sync;     // trim_start resynchronised
    logic       fuse_seen;      // fuse_valid on the previous edge: no start, a running search stops
    logic       search_start;
    logic       start_rising;   // search_start rises on this edge
    logic [4:0] search_code;
    logic       search_run;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign core_rst_n = reset_sync[1];

    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) start_sync <= 2'b00;
        else             start_sync <= {start_sync[0], trim_start};
    end
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) fuse_seen <= 1'b0;
        else             fuse_seen <= fuse_valid;
    end
    assign search_start = start_sync[1] && !fuse_seen;

    // A rising search_start, as a register: the synchroniser's first flop and fuse_valid tell
    // one edge ahead whether it rises.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) start_rising <= 1'b0;
        else             start_rising <= start_sync[0] && !fuse_valid && !search_start;
    end

    trim_search #(
        .SETTLE(SETTLE)
    ) trim (
        .clk    (clk),
        .rst_n  (core_rst_n),
        .restart(start_rising),
        .stop   (fuse_seen),
        .dout   (dout),
        .code   (search_code),
        .search (search_run),
        .done   (done),
        .result (code_out)
    );

    // search_code equals the result once the search is over or stopped
    assign dac_code   = fuse_valid ? fuse_code : search_code;
    assign dac_search = search_run && !fuse_valid;

endmodule
