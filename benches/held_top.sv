// akara-slicer held-offset bench top: the trim logic and the tester's fuse, for d_cosim
//
// d_cosim maps the ports in this order, each vector MSB first:
//   d_in   clk dout go
//   d_out  trim_code[4:0] search held invalid
// Every .vvp of this module is compiled with -s held_top so that it is the only root.
//
// The tester as in production: fuse code 0 with fuse_valid high until go, then the trim
// search at the input the deck holds (0 V), then the found code (code_out) on fuse_code with
// fuse_valid high, and held high. The deck reads the offsets itself, by bisection on the input
// it holds, before go (fuse code 0) and once held is high (the fused code). invalid: done
// never came, or DOUT was unknown during the search, or code_out was unknown.
// Icarus runs once a process (libvvp), so this top serves one analysis of the deck.
`timescale 1ps / 1ps

module held_top #(
    parameter int SETTLE       = 3,    // trim search: dropped samples a code
    parameter int SETTLE_CODE  = 4,    // clocks after fuse_valid falls, before trim_start
    parameter int TRIM_TIMEOUT = 160,  // clocks to wait for done (the search takes about 100)
    parameter int RESET_CLOCKS = 4     // clocks of reset at the start
) (
    input  logic       clk,
    input  logic       dout,       // retimed decision
    input  logic       go,         // from the deck: run the search
    output logic [4:0] trim_code,  // T[4:0] to the trim DAC
    output logic       search,     // SRCH to the trim DAC
    output logic       held,       // found code fused
    output logic       invalid
);

    logic       rst_n;
    logic       fuse_valid;
    logic [4:0] fuse_code;
    logic       trim_start;
    logic [4:0] code_out;
    logic       done;
    logic       seen;
    logic       unknown;
    int         waited;

    slicer_ctrl #(
        .SETTLE(SETTLE)
    ) control (
        .clk        (clk),
        .rst_n      (rst_n),
        .trim_start (trim_start),
        .fuse_code  (fuse_code),
        .fuse_valid (fuse_valid),
        .dout       (dout),
        .dac_code   (trim_code),
        .dac_search (search),
        .code_out   (code_out),
        .done       (done)
    );

    initial begin
        rst_n      = 1'b0;
        fuse_valid = 1'b1;
        fuse_code  = 5'd0;
        trim_start = 1'b0;
        held       = 1'b0;
        invalid    = 1'b0;
        repeat (RESET_CLOCKS) @(posedge clk);
        rst_n <= 1'b1;

        // fuse code 0 until the deck has read the raw offset
        do @(posedge clk); while (go !== 1'b1);

        // trim search at the held input
        fuse_valid <= 1'b0;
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
        if (!(seen && done === 1'b1) || ^code_out === 1'bx)
            unknown = 1'b1;
        trim_start <= 1'b0;

        // the found code fused
        fuse_code  <= code_out;
        fuse_valid <= 1'b1;
        invalid    <= unknown;
        held       <= 1'b1;
    end

endmodule
