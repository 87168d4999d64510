// -----------------------------------------------------------------------------
// prbs.sv     PRBS7 and PRBS15 word generator and checker
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Generator and checker share this file, so neither name matches it.
/* verilator lint_off DECLFILENAME */

// ---------------------------------------------------------------- generator
// PRBS7 is x^7 + x^6 + 1 and PRBS15 is x^15 + x^14 + 1. Bit 0 of word is the
// first bit in time. seed[0] is the newest bit of the history that the
// sequence continues from, so PRBS7 uses seed[6:0] and PRBS15 all 15 bits.
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        use_prbs15,
  input  logic [14:0] seed,
  input  logic        load,
  input  logic        advance,
  output logic [15:0] word
);

  logic [14:0] history;
  logic [14:0] seed_history;
  logic        seed_zero;

  // seed order
  always_comb begin
    for (int k = 0; k < 15; k++) seed_history[14 - k] = seed[k];
  end

  // An all-zero history would hold the register at zero forever, so such a
  // seed loads all ones instead.
  assign seed_zero = use_prbs15 ? (seed == 15'd0) : (seed[6:0] == 7'd0);

  // next sixteen bits
  function automatic logic [15:0] next_word(logic [14:0] start, logic prbs15);
    logic [30:0] bits;
    bits[14:0] = start;
    for (int i = 15; i < 31; i++) begin
      if (prbs15) bits[i] = bits[i - 14] ^ bits[i - 15];
      else        bits[i] = bits[i - 6]  ^ bits[i - 7];
    end
    return bits[30:15];
  endfunction

  assign word = next_word(history, use_prbs15);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)       history <= '1;
    else if (load)    history <= seed_zero ? '1 : seed_history;
    else if (advance) history <= word[15:1];
  end

endmodule

// ---------------------------------------------------------------- checker
// Self-synchronising: every received bit is predicted from the received bits
// before it, so the checker needs no seed and no word framing. The history
// is primed by the first word taken after reset or clear, and errors are
// counted from the second word on. A single wire error is counted three
// times, once as itself and once at each of the two taps that use it.
module prbs_check #(
  parameter int COUNT_BITS = 32
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  use_prbs15,
  input  logic                  take,
  input  logic [15:0]           word,
  input  logic                  clear,
  output logic                  locked,
  output logic [4:0]            word_errors,
  output logic [COUNT_BITS-1:0] error_count
);

  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

  logic [14:0] history;
  logic        primed;
  logic [30:0] stream;
  logic [15:0] mismatch;
  logic [4:0]  mismatch_count;
  logic [COUNT_BITS:0] count_sum;

  // predicted against received
  // Written as whole-word operations rather than loops, because the checker
  // runs on every received word and loops dominate event-driven simulation.
  assign stream   = {word, history};
  assign mismatch = use_prbs15 ? stream[30:15] ^ stream[16:1] ^ stream[15:0]
                               : stream[30:15] ^ stream[24:9] ^ stream[23:8];

  assign mismatch_count = 5'(mismatch[0])  + 5'(mismatch[1])  + 5'(mismatch[2])  + 5'(mismatch[3])
                        + 5'(mismatch[4])  + 5'(mismatch[5])  + 5'(mismatch[6])  + 5'(mismatch[7])
                        + 5'(mismatch[8])  + 5'(mismatch[9])  + 5'(mismatch[10]) + 5'(mismatch[11])
                        + 5'(mismatch[12]) + 5'(mismatch[13]) + 5'(mismatch[14]) + 5'(mismatch[15]);

  assign count_sum = {1'b0, error_count} + {{(COUNT_BITS - 4){1'b0}}, mismatch_count};

  // history and count
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history     <= '0;
      primed      <= 1'b0;
      locked      <= 1'b0;
      word_errors <= '0;
      error_count <= '0;
    end else if (clear) begin
      primed      <= 1'b0;
      locked      <= 1'b0;
      word_errors <= '0;
      error_count <= '0;
    end else if (take) begin
      history <= word[15:1];
      primed  <= 1'b1;
      if (primed) begin
        locked      <= (mismatch == 16'd0);
        word_errors <= mismatch_count;
        error_count <= count_sum[COUNT_BITS] ? COUNT_FULL : count_sum[COUNT_BITS-1:0];
      end
    end
  end

endmodule

/* verilator lint_on DECLFILENAME */
