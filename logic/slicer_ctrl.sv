// Trim control: the fused code when fuse_valid is high, otherwise the trim search on a rising
// trim_start, with its trial code and search flag to the DAC and its result to the fuse pins.
// Reset asserts at once and is released through two flops; trim_start is resynchronised by two.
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
    logic       search_start;
    logic       start_rising;   // search_start rises on this edge unless fuse_valid is high
    logic       search_restart;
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
    assign search_start = start_sync[1] && !fuse_valid;

    // A rising search_start, one gate from a register: the synchroniser's first flop tells one
    // edge ahead whether the second rises.
    always_ff @(posedge clk or negedge core_rst_n) begin
        if (!core_rst_n) start_rising <= 1'b0;
        else             start_rising <= start_sync[0] && !search_start;
    end
    assign search_restart = start_rising && !fuse_valid;

    trim_search #(
        .SETTLE(SETTLE)
    ) trim (
        .clk    (clk),
        .rst_n  (core_rst_n),
        .restart(search_restart),
        .dout   (dout),
        .code   (search_code),
        .search (search_run),
        .done   (done),
        .result (code_out)
    );

    // search_code equals the result once the search is over
    assign dac_code   = fuse_valid ? fuse_code : search_code;
    assign dac_search = search_run && !fuse_valid;

endmodule
