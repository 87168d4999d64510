// -----------------------------------------------------------------------------
// rx_gear.sv     8:16 receive gearbox with marker alignment
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// align, burst_en and every output belong to core_clk. Each reset is
// asserted asynchronously and must be released synchronously to its own
// clock, and the two are asserted together.
module rx_gear #(
  parameter int          DATA_WORDS   = 1024,
  parameter int          IDLE_WORDS   = 32,
  parameter int          LOCK_WORDS   = 2,
  parameter int          FIFO_DEPTH   = 8,
  parameter logic [15:0] MARKER       = 16'h00FF,
  parameter logic [15:0] IDLE_PATTERN = 16'h5A3C,
  parameter logic [15:0] START_WORD   = 16'hA5C3
) (
  input  logic        rx_clk250,
  input  logic        rx_rst_n,
  input  logic [7:0]  q,

  input  logic        core_clk,
  input  logic        core_rst_n,
  input  logic        align,
  input  logic        burst_en,
  output logic [15:0] word_out,
  output logic        valid,
  output logic        idle,
  output logic        aligned,
  output logic [3:0]  slip,
  output logic        overflow,

  output logic [15:0] line_word,
  output logic        line_take,
  output logic        line_burst
);

  // ---------------------------------------------------------------- constants
  localparam int DATA_BITS = (DATA_WORDS > 2) ? $clog2(DATA_WORDS) : 1;
  localparam int IDLE_BITS = (IDLE_WORDS > 2) ? $clog2(IDLE_WORDS) : 1;
  localparam int RUN_BITS  = $clog2(LOCK_WORDS + 1);
  localparam int ADDR_BITS = $clog2(FIFO_DEPTH);

  localparam logic [DATA_BITS-1:0] DATA_LAST = DATA_BITS'(DATA_WORDS - 1);
  localparam logic [IDLE_BITS-1:0] IDLE_LAST = IDLE_BITS'(IDLE_WORDS - 1);
  localparam logic [RUN_BITS-1:0]  RUN_LOCK  = RUN_BITS'(LOCK_WORDS);

  // Words that carry no data are dropped at this fill, which leaves the
  // FIFO room to absorb a core_clk slightly slower than rx_clk250.
  localparam logic [ADDR_BITS:0] DROP_FILL = (ADDR_BITS + 1)'(FIFO_DEPTH - 2);

  typedef enum logic [2:0] {
    FREE,
    SEARCH,
    MARKER_RUN,
    WAIT_START,
    DATA,
    BURST
  } state_t;

  typedef struct packed {
    logic [15:0] word;
    logic        valid;
    logic        idle;
    logic        aligned;
    logic [3:0]  slip;
    logic        overflow;
  } entry_t;

  // ---------------------------------------------------------------- control synchronisers
  logic [1:0] align_sync;
  logic [1:0] burst_sync;
  logic       align_seen;
  logic       align_rise;

  always_ff @(posedge rx_clk250 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      align_sync <= '0;
      burst_sync <= '0;
      align_seen <= 1'b0;
    end else begin
      align_sync <= {align_sync[0], align};
      burst_sync <= {burst_sync[0], burst_en};
      align_seen <= align_sync[1];
    end
  end

  assign align_rise = align_sync[1] & ~align_seen;

  // ---------------------------------------------------------------- bit window
  // bits[0] is the earliest bit held. A new byte enters at the top on every
  // cycle, and a word is taken on every second cycle from bits[slip +: 16],
  // so every 16-bit stretch of the stream lies whole in one of the 16
  // windows at some word strobe.
  logic [30:0] bits;
  logic        strobe;

  always_ff @(posedge rx_clk250 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      bits   <= '0;
      strobe <= 1'b0;
    end else begin
      bits   <= {q, bits[30:8]};
      strobe <= ~strobe;
    end
  end

  // ---------------------------------------------------------------- marker search
  logic [15:0] match;
  logic        found;
  logic [3:0]  found_slip;

  for (genvar s = 0; s < 16; s++) begin : windows
    assign match[s] = (bits[s +: 16] == MARKER);
  end

  always_comb begin
    found      = 1'b0;
    found_slip = '0;
    for (int s = 15; s >= 0; s--) begin
      if (match[s]) begin
        found      = 1'b1;
        found_slip = 4'(s);
      end
    end
  end

  // ---------------------------------------------------------------- framing
  state_t               state;
  logic [3:0]           slip_q;
  logic                 aligned_q;
  logic [3:0]           candidate;
  logic [RUN_BITS-1:0]  run;
  logic [RUN_BITS-1:0]  run_next;
  logic [DATA_BITS-1:0] data_count;
  logic [IDLE_BITS-1:0] idle_count;
  logic [15:0]          word;
  logic                 locking;

  assign word     = bits[{1'b0, slip_q} +: 16];
  assign run_next = (found_slip == candidate && run != '0) ? run + 1'b1 : RUN_BITS'(1);
  assign locking  = (state == SEARCH) && found && (run_next == RUN_LOCK);

  always_ff @(posedge rx_clk250 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      state      <= FREE;
      slip_q     <= '0;
      aligned_q  <= 1'b0;
      candidate  <= '0;
      run        <= '0;
      data_count <= '0;
      idle_count <= '0;
    end else if (align_rise) begin
      state     <= SEARCH;
      aligned_q <= 1'b0;
      run       <= '0;
    end else if (strobe) begin
      case (state)
        SEARCH: begin
          if (!found) begin
            run <= '0;
          end else if (locking) begin
            state     <= MARKER_RUN;
            slip_q    <= found_slip;
            aligned_q <= 1'b1;
            run       <= '0;
          end else begin
            candidate <= found_slip;
            run       <= run_next;
          end
        end

        // Idle words may follow the markers for as long as the core
        // waits, and only the start word opens the data run. Any other
        // word sends the search back, because a wrong start would shift
        // the burst count for good.
        MARKER_RUN,
        WAIT_START: begin
          if (word == START_WORD) begin
            state      <= DATA;
            data_count <= '0;
          end else if (word == MARKER) begin
            state <= MARKER_RUN;
          end else if (word == IDLE_PATTERN) begin
            state <= WAIT_START;
          end else begin
            state     <= SEARCH;
            aligned_q <= 1'b0;
          end
        end

        DATA: begin
          if (data_count != DATA_LAST) begin
            data_count <= data_count + 1'b1;
          end else if (burst_sync[1]) begin
            state      <= BURST;
            idle_count <= '0;
          end else begin
            state <= WAIT_START;
          end
        end

        BURST: begin
          if (idle_count != IDLE_LAST) begin
            idle_count <= idle_count + 1'b1;
          end else begin
            state <= WAIT_START;
          end
        end

        default: ;
      endcase
    end
  end

  // ---------------------------------------------------------------- line view
  // The word at the current slip in the rx_clk250 domain, for the error
  // counters that must see the line without the FIFO's latency.
  assign line_word  = word;
  assign line_take  = strobe;
  assign line_burst = (state == BURST);

  // ---------------------------------------------------------------- fifo write
  entry_t                entry;
  entry_t                memory [FIFO_DEPTH];
  logic [ADDR_BITS:0]    write_bin;
  logic [ADDR_BITS:0]    write_gray;
  logic [ADDR_BITS:0]    read_gray;
  logic [ADDR_BITS:0]    read_gray_meta;
  logic [ADDR_BITS:0]    read_gray_sync;
  logic [ADDR_BITS:0]    read_bin_sync;
  logic [ADDR_BITS:0]    fill;
  logic                  full;
  logic                  overflow_q;

  function automatic logic [ADDR_BITS:0] gray_to_bin(logic [ADDR_BITS:0] gray);
    logic [ADDR_BITS:0] bin;
    bin[ADDR_BITS] = gray[ADDR_BITS];
    for (int i = ADDR_BITS - 1; i >= 0; i--) bin[i] = bin[i + 1] ^ gray[i];
    return bin;
  endfunction

  // The word that completes the lock is the marker at the new slip, so the
  // last marker of a two-word run still reaches the core.
  assign entry.word     = locking ? MARKER : word;
  assign entry.valid    = (state == DATA);
  assign entry.idle     = (state == BURST) || (state == WAIT_START && word == IDLE_PATTERN);
  assign entry.aligned  = aligned_q;
  assign entry.slip     = slip_q;
  assign entry.overflow = overflow_q;

  assign read_bin_sync = gray_to_bin(read_gray_sync);
  assign fill          = write_bin - read_bin_sync;
  assign full          = (fill == (ADDR_BITS + 1)'(FIFO_DEPTH));

  always_ff @(posedge rx_clk250 or negedge rx_rst_n) begin
    if (!rx_rst_n) begin
      write_bin      <= '0;
      write_gray     <= '0;
      read_gray_meta <= '0;
      read_gray_sync <= '0;
      overflow_q     <= 1'b0;
    end else begin
      read_gray_meta <= read_gray;
      read_gray_sync <= read_gray_meta;
      if (strobe) begin
        if (entry.valid && full) begin
          overflow_q <= 1'b1;
        end else if (entry.valid || fill < DROP_FILL) begin
          memory[write_bin[ADDR_BITS-1:0]] <= entry;
          write_bin  <= write_bin + 1'b1;
          write_gray <= (write_bin + 1'b1) ^ ((write_bin + 1'b1) >> 1);
        end
      end
    end
  end

  // ---------------------------------------------------------------- fifo read
  logic [ADDR_BITS:0] read_bin;
  logic [ADDR_BITS:0] write_gray_meta;
  logic [ADDR_BITS:0] write_gray_sync;
  logic               empty;
  entry_t             head;

  assign empty = (read_gray == write_gray_sync);
  assign head  = memory[read_bin[ADDR_BITS-1:0]];

  always_ff @(posedge core_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      read_bin        <= '0;
      read_gray       <= '0;
      write_gray_meta <= '0;
      write_gray_sync <= '0;
      word_out        <= '0;
      valid           <= 1'b0;
      idle            <= 1'b0;
      aligned         <= 1'b0;
      slip            <= '0;
      overflow        <= 1'b0;
    end else begin
      write_gray_meta <= write_gray;
      write_gray_sync <= write_gray_meta;
      if (empty) begin
        valid <= 1'b0;
        idle  <= 1'b0;
      end else begin
        word_out  <= head.word;
        valid     <= head.valid;
        idle      <= head.idle;
        aligned   <= head.aligned;
        slip      <= head.slip;
        overflow  <= head.overflow;
        read_bin  <= read_bin + 1'b1;
        read_gray <= (read_bin + 1'b1) ^ ((read_bin + 1'b1) >> 1);
      end
    end
  end

endmodule
