// akara-slicer trim bench top: the trim logic and the bench's offset instrument, for d_cosim
//
// d_cosim maps the ports in this order, each vector MSB first:
//   d_in   clk dec dout
//   d_out  level[11:0] common_mode[4:0] phase[3:0] trim_code[4:0] search saturated
//          invalid done
// Every .vvp of this module is compiled with -s trim_top so that it is the only root.
//
// Settle counts: BTRIM and the latch common mode settle with a time constant near 40 ns after
// the start and after each common-mode step, so no count short of about 150 clocks settles
// them to the 0.05 mV grid. Against a run with 160, 144 and 48 clocks (same two samples) these
// counts left the offsets within 2 grid steps at tt, the former 64, 48 and 8 within 3; at
// slow_cold, where the comparator's decision follows its history, within 6 and 3.
`timescale 1ps / 1ps

module trim_top #(
    parameter int SETTLE       = 3,    // trim search: dropped samples a code
    parameter int SETTLE_START = 16,   // instrument: clocks before phase 1
    parameter int SETTLE_CM    = 16,   // instrument: clocks after a common-mode step
    parameter int SETTLE_CODE  = 4,    // instrument: clocks after a code change
    parameter int SETTLE_STEP  = 1,    // instrument: decisions dropped a level
    parameter int DECISIONS    = 1     // instrument: decisions a level
) (
    input  logic               clk,
    input  logic               dec,          // comparator latch output
    input  logic               dout,         // retimed decision
    output logic signed [11:0] level,        // differential input, LSB 0.05 mV
    output logic [4:0]         common_mode,  // input common mode, LSB 0.1 V
    output logic [3:0]         phase,        // results complete
    output logic [4:0]         trim_code,    // T[4:0] to the trim DAC
    output logic               search,       // SRCH to the trim DAC
    output logic               saturated,
    output logic               invalid,
    output logic               done
);

    logic       rst_n;
    logic       fuse_valid;
    logic [4:0] fuse_code;
    logic       trim_start;
    logic [4:0] code_out;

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

    offset_probe #(
        .SETTLE_START (SETTLE_START),
        .SETTLE_CM    (SETTLE_CM),
        .SETTLE_CODE  (SETTLE_CODE),
        .SETTLE_STEP  (SETTLE_STEP),
        .DECISIONS    (DECISIONS)
    ) probe (
        .clk         (clk),
        .dec         (dec),
        .dout        (dout),
        .code        (trim_code),
        .search      (search),
        .done        (done),
        .rst_n       (rst_n),
        .fuse_valid  (fuse_valid),
        .fuse_code   (fuse_code),
        .trim_start  (trim_start),
        .level       (level),
        .common_mode (common_mode),
        .phase       (phase),
        .saturated   (saturated),
        .invalid     (invalid),
        .search_force ()
    );

endmodule
