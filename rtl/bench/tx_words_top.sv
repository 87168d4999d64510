// -----------------------------------------------------------------------------
// tx_words_top.sv     tx_gear fed by a PRBS7 core, words logged
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Plusargs: +words, +markers, +seed, +burst and +out (log file). The log has
// one line a tx_clk250 cycle ("B cycle byte"), one a word loaded by tx_gear
// ("W cycle word", cycle of its low byte) and one a word taken from the core
// ("A cycle word"). Cycle 0 follows the first tx_clk250 edge out of reset.
module tx_words_top;

  localparam real TX_PERIOD = 4.0;

  // ---------------------------------------------------------------- settings
  int    words;
  int    markers;
  int    seed;
  int    burst;
  string out_path;
  int    log;

  // ---------------------------------------------------------------- clocks
  logic tx_clk250 = 1'b0;
  logic core_clk;
  logic rst_n     = 1'b1;

  always #(TX_PERIOD / 2) tx_clk250 = ~tx_clk250;

  // clk_div2 model
  always_ff @(posedge tx_clk250 or negedge rst_n) begin
    if (!rst_n) core_clk <= 1'b0;
    else        core_clk <= ~core_clk;
  end

  // ---------------------------------------------------------------- core
  logic [1:0]  mode;
  logic [15:0] word_in;
  logic        ready;
  logic [7:0]  d;
  logic        load = 1'b1;
  int          core_edges = 0;
  int          taken = 0;

  assign mode = (core_edges < markers) ? 2'd1 : 2'd2;

  always @(posedge core_clk) begin
    load       <= 1'b0;
    core_edges <= core_edges + 1;
  end

  prbs_gen source (
    .clk        (core_clk),
    .rst_n      (rst_n),
    .use_prbs15 (1'b0),
    .seed       (seed[14:0]),
    .load       (load),
    .advance    (ready && !load),
    .word       (word_in)
  );

  tx_gear dut (
    .core_clk      (core_clk),
    .tx_clk250     (tx_clk250),
    .rst_n         (rst_n),
    .mode          (mode),
    .burst_en      (burst != 0),
    .word_in       (word_in),
    .ready         (ready),
    .pattern_in    (16'd0),
    .pattern_ready (),
    .d             (d)
  );

  // ---------------------------------------------------------------- log
  int cycle = -1;

  always @(posedge tx_clk250) begin
    if (rst_n) begin
      cycle = cycle + 1;
      #0.1 $fdisplay(log, "B %0d %02h", cycle, d);
    end
  end

  always @(posedge core_clk) begin
    if (ready && !load) begin
      $fdisplay(log, "A %0d %04h", cycle + 1, word_in);
      taken = taken + 1;
    end
    #0.1 $fdisplay(log, "W %0d %04h", cycle + 1, dut.word_q);
  end

  // ---------------------------------------------------------------- run
  initial begin
    if (!$value$plusargs("words=%d", words))   $fatal(1, "tx_words_top: +words missing");
    if (!$value$plusargs("markers=%d", markers)) $fatal(1, "tx_words_top: +markers missing");
    if (!$value$plusargs("seed=%d", seed))     $fatal(1, "tx_words_top: +seed missing");
    if (!$value$plusargs("burst=%d", burst))   $fatal(1, "tx_words_top: +burst missing");
    if (!$value$plusargs("out=%s", out_path))  $fatal(1, "tx_words_top: +out missing");
    log = $fopen(out_path, "w");
    if (log == 0) $fatal(1, "tx_words_top: cannot open %s", out_path);

    // The asynchronous resets act on a falling edge of rst_n, so it starts
    // high. It is released a quarter period before a rising edge.
    #(TX_PERIOD / 4) rst_n = 1'b0;
    #(4 * TX_PERIOD) rst_n = 1'b1;

    wait (taken == words);
    repeat (3) @(posedge tx_clk250);
    #1 $fclose(log);
    $finish;
  end

endmodule
