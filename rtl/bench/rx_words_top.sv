// -----------------------------------------------------------------------------
// rx_words_top.sv     rx_gear fed from a byte file, words logged
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Plusargs: +in (one hex byte a line, one line an rx_clk250 cycle), +count
// (lines to use), +burst and +out (log file). The log has one line a core_clk
// cycle: word, valid, idle, aligned, slip and overflow.
module rx_words_top;

  localparam real RX_PERIOD   = 4.0;
  localparam real CORE_PERIOD = 8.0;
  localparam int  MAX_BYTES   = 1 << 16;
  localparam int  FLUSH       = 64;

  // ---------------------------------------------------------------- settings
  int    count;
  int    burst;
  string in_path;
  string out_path;
  int    log;

  logic [7:0] bytes_in [MAX_BYTES];

  // ---------------------------------------------------------------- clocks
  // core_clk runs at exactly half the byte rate with a fixed phase, so the
  // FIFO level and the word latency stay constant through a run.
  logic rx_clk250  = 1'b0;
  logic core_clk   = 1'b0;
  logic rx_rst_n   = 1'b1;
  logic core_rst_n = 1'b1;

  always #(RX_PERIOD / 2) rx_clk250 = ~rx_clk250;

  initial begin
    #(1.3);
    forever #(CORE_PERIOD / 2) core_clk = ~core_clk;
  end

  // ---------------------------------------------------------------- gearbox
  logic [7:0]  q = 8'd0;
  logic [15:0] word_out;
  logic        valid;
  logic        idle;
  logic        aligned;
  logic [3:0]  slip;
  logic        overflow;

  rx_gear dut (
    .rx_clk250  (rx_clk250),
    .rx_rst_n   (rx_rst_n),
    .q          (q),
    .core_clk   (core_clk),
    .core_rst_n (core_rst_n),
    .align      (1'b1),
    .burst_en   (burst != 0),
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

  // ---------------------------------------------------------------- log
  always @(posedge core_clk) begin
    if (core_rst_n) #0.1 $fdisplay(log, "%h %b %b %b %h %b", word_out, valid, idle, aligned, slip, overflow);
  end

  // ---------------------------------------------------------------- run
  initial begin
    if (!$value$plusargs("in=%s", in_path))   $fatal(1, "rx_words_top: +in missing");
    if (!$value$plusargs("count=%d", count))  $fatal(1, "rx_words_top: +count missing");
    if (!$value$plusargs("burst=%d", burst))  $fatal(1, "rx_words_top: +burst missing");
    if (!$value$plusargs("out=%s", out_path)) $fatal(1, "rx_words_top: +out missing");
    if (count < 1 || count > MAX_BYTES) $fatal(1, "rx_words_top: +count out of range");
    $readmemh(in_path, bytes_in, 0, count - 1);
    log = $fopen(out_path, "w");
    if (log == 0) $fatal(1, "rx_words_top: cannot open %s", out_path);

    // The asynchronous resets act on falling edges, so both start high.
    // Each is released between edges of its own clock.
    #(0.5) {rx_rst_n, core_rst_n} = 2'b00;
    #(4 * RX_PERIOD) rx_rst_n = 1'b1;
    @(negedge core_clk) core_rst_n = 1'b1;

    // Byte k is on q during rx_clk250 cycle k. Bytes past the end are
    // unknown, so any word built from them shows as unknown in the log.
    @(posedge rx_clk250);
    for (int k = 0; k < count; k++) begin
      #0.2 q = bytes_in[k];
      @(posedge rx_clk250);
    end
    #0.2 q = 8'bx;
    repeat (FLUSH) @(posedge rx_clk250);
    #1 $fclose(log);
    $finish;
  end

endmodule
