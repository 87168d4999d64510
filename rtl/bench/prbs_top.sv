// -----------------------------------------------------------------------------
// prbs_top.sv     prbs_gen into prbs_check with bit flips
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module prbs_top (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        gen_prbs15,
  input  logic [14:0] seed,
  input  logic        load,
  input  logic        advance,
  input  logic [15:0] flip,
  input  logic        check_prbs15,
  input  logic        take,
  input  logic        clear,
  output logic [15:0] word,
  output logic        locked,
  output logic [4:0]  word_errors,
  output logic [31:0] error_count
);

  prbs_gen source (
    .clk        (clk),
    .rst_n      (rst_n),
    .use_prbs15 (gen_prbs15),
    .seed       (seed),
    .load       (load),
    .advance    (advance),
    .word       (word)
  );

  prbs_check check (
    .clk         (clk),
    .rst_n       (rst_n),
    .use_prbs15  (check_prbs15),
    .take        (take),
    .word        (word ^ flip),
    .clear       (clear),
    .locked      (locked),
    .word_errors (word_errors),
    .error_count (error_count)
  );

endmodule
