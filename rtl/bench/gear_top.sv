// -----------------------------------------------------------------------------
// gear_top.sv     tx_gear to rx_gear through a bit-offset wire
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The core behind tx_gear sends a count, one step for each word taken, so
// the words leaving rx_gear must count up with no gap and no repeat.
module gear_top #(
  parameter int DATA_WORDS = 64,
  parameter int IDLE_WORDS = 8
) (
  input  logic        tx_clk250,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic        tx_burst_en,
  input  logic [3:0]  offset,

  input  logic        rx_clk250,
  input  logic        rx_rst_n,
  input  logic        core_clk,
  input  logic        core_rst_n,
  input  logic        align,
  input  logic        rx_burst_en,

  output logic        tx_core_clk,
  output logic [15:0] word_in,
  output logic        ready,
  output logic [7:0]  d,
  output logic [7:0]  q,
  output logic [15:0] word_out,
  output logic        valid,
  output logic        idle,
  output logic        aligned,
  output logic [3:0]  slip,
  output logic        overflow
);

  // ---------------------------------------------------------------- transmit
  always_ff @(posedge tx_clk250 or negedge rst_n) begin
    if (!rst_n) tx_core_clk <= 1'b0;
    else        tx_core_clk <= ~tx_core_clk;
  end

  always_ff @(posedge tx_core_clk or negedge rst_n) begin
    if (!rst_n)     word_in <= '0;
    else if (ready) word_in <= word_in + 1'b1;
  end

  tx_gear #(
    .DATA_WORDS (DATA_WORDS),
    .IDLE_WORDS (IDLE_WORDS)
  ) tx (
    .core_clk      (tx_core_clk),
    .tx_clk250     (tx_clk250),
    .rst_n         (rst_n),
    .mode          (mode),
    .burst_en      (tx_burst_en),
    .word_in       (word_in),
    .ready         (ready),
    .pattern_in    (16'd0),
    .pattern_ready (),
    .d             (d)
  );

  // ---------------------------------------------------------------- wire
  // line[0] is the earliest bit held. q is the byte stream delayed by
  // offset bits.
  logic [23:0] line;

  always_ff @(posedge tx_clk250 or negedge rst_n) begin
    if (!rst_n) line <= '0;
    else        line <= {d, line[23:8]};
  end

  assign q = line[5'd16 - {1'b0, offset} +: 8];

  // ---------------------------------------------------------------- receive
  rx_gear #(
    .DATA_WORDS (DATA_WORDS),
    .IDLE_WORDS (IDLE_WORDS)
  ) rx (
    .rx_clk250  (rx_clk250),
    .rx_rst_n   (rx_rst_n),
    .q          (q),
    .core_clk   (core_clk),
    .core_rst_n (core_rst_n),
    .align      (align),
    .burst_en   (rx_burst_en),
    .word_out   (word_out),
    .valid      (valid),
    .idle       (idle),
    .aligned    (aligned),
    .slip       (slip),
    .overflow   (overflow),
    .line_word  (),
    .line_take  (),
    .line_burst ()
  );

endmodule
