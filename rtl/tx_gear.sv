// -----------------------------------------------------------------------------
// tx_gear.sv     16:8 transmit gearbox with idle bursts
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// core_clk is tx_clk250 divided by two and rises on a tx_clk250 rising edge.
// A word loaded on a core_clk edge is taken into the tx_clk250 domain on the
// next tx_clk250 rising edge, half a core cycle later, which leaves a
// quarter-period margin of 4 ns either side. The low byte is on d for the
// tx_clk250 cycle that follows that edge and the high byte for the next one.
module tx_gear #(
  parameter int          DATA_WORDS   = 1024,
  parameter int          IDLE_WORDS   = 32,
  parameter logic [15:0] MARKER       = 16'h00FF,
  parameter logic [15:0] IDLE_PATTERN = 16'h5A3C,
  parameter logic [15:0] START_WORD   = 16'hA5C3
) (
  input  logic        core_clk,
  input  logic        tx_clk250,
  input  logic        rst_n,

  input  logic [1:0]  mode,
  input  logic        burst_en,
  input  logic [15:0] word_in,
  output logic        ready,
  input  logic [15:0] pattern_in,
  output logic        pattern_ready,

  output logic [7:0]  d
);

  // ---------------------------------------------------------------- constants
  localparam logic [1:0] MODE_IDLE    = 2'd0;
  localparam logic [1:0] MODE_MARKER  = 2'd1;
  localparam logic [1:0] MODE_DATA    = 2'd2;
  localparam logic [1:0] MODE_PATTERN = 2'd3;

  localparam int DATA_BITS = (DATA_WORDS > 2) ? $clog2(DATA_WORDS) : 1;
  localparam int IDLE_BITS = (IDLE_WORDS > 2) ? $clog2(IDLE_WORDS) : 1;

  localparam logic [DATA_BITS-1:0] DATA_LAST = DATA_BITS'(DATA_WORDS - 1);
  localparam logic [IDLE_BITS-1:0] IDLE_LAST = IDLE_BITS'(IDLE_WORDS - 1);

  typedef enum logic [2:0] {
    SEND_IDLE,
    SEND_MARKER,
    SEND_START,
    SEND_DATA,
    SEND_BURST,
    SEND_PATTERN
  } send_t;

  // ---------------------------------------------------------------- word plan
  // plan names the kind of the word loaded on the next core_clk edge, one
  // word ahead of the load, so ready comes straight from a register. ready
  // asks the core for word_in and pattern_ready the trainer for pattern_in.
  send_t                plan;
  send_t                plan_free;
  logic [DATA_BITS-1:0] data_count;
  logic [IDLE_BITS-1:0] idle_count;
  logic [15:0]          word_q;
  logic                 word_toggle;

  assign ready         = (plan == SEND_DATA);
  assign pattern_ready = (plan == SEND_PATTERN);

  // Every data run opens with the start word, which differs from the idle
  // pattern and from every rotation of the marker, so rx_gear can tell a
  // run's first word from any number of idle words before it.
  always_comb begin
    case (mode)
      MODE_IDLE:    plan_free = SEND_IDLE;
      MODE_MARKER:  plan_free = SEND_MARKER;
      MODE_DATA:    plan_free = SEND_START;
      MODE_PATTERN: plan_free = SEND_PATTERN;
    endcase
  end

  always_ff @(posedge core_clk or negedge rst_n) begin
    if (!rst_n) begin
      plan        <= SEND_IDLE;
      data_count  <= '0;
      idle_count  <= '0;
      word_q      <= IDLE_PATTERN;
      word_toggle <= 1'b0;
    end else begin
      word_toggle <= ~word_toggle;

      // load
      case (plan)
        SEND_MARKER:  word_q <= MARKER;
        SEND_START:   word_q <= START_WORD;
        SEND_DATA:    word_q <= word_in;
        SEND_PATTERN: word_q <= pattern_in;
        default:      word_q <= IDLE_PATTERN;
      endcase

      // next plan
      // A run once opened is always completed, because rx_gear counts its
      // words. Leaving data mode takes effect at the end of the run, except
      // for markers, which start a new alignment in rx_gear anyway.
      case (plan)
        SEND_START: begin
          plan       <= SEND_DATA;
          data_count <= '0;
        end
        SEND_DATA: begin
          if (mode == MODE_MARKER) begin
            plan <= SEND_MARKER;
          end else if (data_count != DATA_LAST) begin
            data_count <= data_count + 1'b1;
          end else if (burst_en) begin
            plan       <= SEND_BURST;
            idle_count <= '0;
          end else begin
            plan <= plan_free;
          end
        end
        SEND_BURST: begin
          if (mode == MODE_MARKER) begin
            plan <= SEND_MARKER;
          end else if (idle_count != IDLE_LAST) begin
            idle_count <= idle_count + 1'b1;
          end else begin
            plan <= plan_free;
          end
        end
        default: plan <= plan_free;
      endcase
    end
  end

  // ---------------------------------------------------------------- 16:8
  // word_toggle changes on every core_clk edge. It differs from its copy
  // taken one tx_clk250 edge earlier only on the edge half a core cycle
  // after a load, which marks the low byte without depending on the order
  // in which the two domains leave reset.
  logic       toggle_seen;
  logic [7:0] high_byte;

  always_ff @(posedge tx_clk250 or negedge rst_n) begin
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      d           <= IDLE_PATTERN[7:0];
      high_byte   <= IDLE_PATTERN[15:8];
    end else begin
      toggle_seen <= word_toggle;
      if (word_toggle != toggle_seen) begin
        d         <= word_q[7:0];
        high_byte <= word_q[15:8];
      end else begin
        d         <= high_byte;
      end
    end
  end

endmodule
