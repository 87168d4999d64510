// -----------------------------------------------------------------------------
// probe.sv     receive-side strobe moves, error counts and re-centring
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Runs in the rx_clk250 domain beside rx_gear, because its error counts must
// see the line words without the FIFO's latency. The core sends one command
// at a time: a row of count points from a first code a fixed step apart, at
// each of which the strobe moves there and, when measure is set, PRBS15
// errors are counted with the self-synchronising checker. Each point toggles
// done once its errors are held, and they stay held for the whole next
// point, at least six words. With recentre_enable high the probe also checks
// the margin in every idle burst that rx_gear reports.
//
// A word at the slip window lags the slicers by up to two words, so the
// counts start one word after the strobe step reports its arrival (the
// arrival itself crosses two synchronisers).
module probe #(
  parameter logic [15:0] IDLE_PATTERN = 16'h5A3C,
  parameter int          IDLE_WORDS   = 32,
  parameter int          SETTLE_WORDS = 1,
  parameter int          SCAN_WORDS   = 4,
  parameter int          PROBE_WORDS  = 2,
  parameter int          END_GUARD    = 3
) (
  input  logic        clk,
  input  logic        rst_n,

  // rx_gear line view
  input  logic [15:0] line_word,
  input  logic        line_take,
  input  logic        line_burst,

  // commands from the core, held from the request to the last point
  input  logic [7:0]  command_code,
  input  logic [7:0]  command_step,
  input  logic [5:0]  command_count,
  input  logic        command_measure,
  input  logic        command_request,
  output logic        command_done,
  output logic [6:0]  command_errors,

  // re-centring, centre and distance held while enable is low
  input  logic        recentre_enable,
  input  logic [7:0]  recentre_centre,
  input  logic [5:0]  recentre_distance,
  output logic        pass_done,
  output logic [5:0]  pass_left_errors,
  output logic [5:0]  pass_right_errors,
  output logic [7:0]  pass_centre,
  output logic        pass_skipped,
  output logic        pass_overrun,

  // strobe_step
  output logic [7:0]  step_target,
  output logic        step_request,
  input  logic        step_arrived
);

  // ---------------------------------------------------------------- constants
  localparam int WORD_BITS = 6;

  // A pass walks 4 x distance codes at one code a nanosecond, which is
  // distance / 2 words, and needs about this many words besides.
  localparam int PASS_WORDS = 8 + 2 * (SETTLE_WORDS + PROBE_WORDS);

  localparam logic [WORD_BITS-1:0] SETTLE_LAST = WORD_BITS'(SETTLE_WORDS - 1);
  localparam logic [WORD_BITS-1:0] SCAN_END    = WORD_BITS'(SCAN_WORDS + 1);
  localparam logic [WORD_BITS-1:0] PROBE_LAST  = WORD_BITS'(PROBE_WORDS - 1);
  localparam logic [WORD_BITS-1:0] BURST_END   = WORD_BITS'(IDLE_WORDS - END_GUARD);

  typedef enum logic [3:0] {
    IDLE,
    COMMAND_WALK,
    COMMAND_SETTLE,
    COMMAND_COUNT,
    LEFT_WALK,
    LEFT_SETTLE,
    LEFT_COUNT,
    RIGHT_WALK,
    RIGHT_SETTLE,
    RIGHT_COUNT,
    RETURN_WALK
  } state_t;

  // ---------------------------------------------------------------- synchronisers
  logic request_sync;
  logic enable_sync;
  logic arrived_sync;
  logic arrived_seen;
  logic arrival;

  bit_sync request_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (command_request),
    .q     (request_sync)
  );

  bit_sync enable_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (recentre_enable),
    .q     (enable_sync)
  );

  bit_sync arrived_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (step_arrived),
    .q     (arrived_sync)
  );

  assign arrival = arrived_sync != arrived_seen;

  // ---------------------------------------------------------------- PRBS15 checker
  logic       check_clear;
  logic       check_take;
  logic       check_locked;
  logic [4:0] check_word_errors;
  logic [6:0] check_count;

  prbs_check #(
    .COUNT_BITS (7)
  ) prbs15_checker (
    .clk         (clk),
    .rst_n       (rst_n),
    .use_prbs15  (1'b1),
    .take        (check_take),
    .word        (line_word),
    .clear       (check_clear),
    .locked      (check_locked),
    .word_errors (check_word_errors),
    .error_count (check_count)
  );

  // ---------------------------------------------------------------- idle word errors
  logic [15:0] idle_flips;
  logic [4:0]  idle_errors;

  assign idle_flips  = line_word ^ IDLE_PATTERN;
  assign idle_errors = 5'(idle_flips[0])  + 5'(idle_flips[1])  + 5'(idle_flips[2])  + 5'(idle_flips[3])
                     + 5'(idle_flips[4])  + 5'(idle_flips[5])  + 5'(idle_flips[6])  + 5'(idle_flips[7])
                     + 5'(idle_flips[8])  + 5'(idle_flips[9])  + 5'(idle_flips[10]) + 5'(idle_flips[11])
                     + 5'(idle_flips[12]) + 5'(idle_flips[13]) + 5'(idle_flips[14]) + 5'(idle_flips[15]);

  // ---------------------------------------------------------------- burst position
  logic                 burst_seen;
  logic                 burst_start;
  logic [WORD_BITS-1:0] burst_word;
  logic                 fits;

  assign burst_start = line_take && line_burst && !burst_seen;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      burst_seen <= 1'b0;
      burst_word <= '0;
    end else if (line_take) begin
      burst_seen <= line_burst;
      if (!line_burst)              burst_word <= '0;
      else if (burst_word != '1)    burst_word <= burst_word + 1'b1;
    end
  end

  assign fits = (WORD_BITS + 1)'(PASS_WORDS) + (WORD_BITS + 1)'(recentre_distance >> 1)
                <= (WORD_BITS + 1)'(IDLE_WORDS);

  // ---------------------------------------------------------------- sequencer
  state_t               state;
  logic                 request_seen;
  logic [WORD_BITS-1:0] words;
  logic [5:0]           points;
  logic                 passing;
  logic [7:0]           centre;
  logic [7:0]           left_code;
  logic [7:0]           right_code;
  logic [5:0]           left_errors;
  logic [5:0]           right_errors;
  logic [7:0]           next_centre;
  logic                 late;

  assign left_code  = (centre > {2'b00, recentre_distance}) ? centre - {2'b00, recentre_distance} : 8'd0;
  assign right_code = (centre < 8'd255 - {2'b00, recentre_distance}) ? centre + {2'b00, recentre_distance}
                                                                     : 8'd255;
  assign check_take = line_take && (state == COMMAND_COUNT) && (words != SCAN_END);
  assign passing    = (state == LEFT_WALK) || (state == LEFT_SETTLE) || (state == LEFT_COUNT)
                   || (state == RIGHT_WALK) || (state == RIGHT_SETTLE) || (state == RIGHT_COUNT);

  // The centre moves one code away from a side that shows errors, and stays
  // where both or neither do.
  always_comb begin
    next_centre = centre;
    if (left_errors != '0 && right_errors == '0 && centre != 8'd255) next_centre = centre + 8'd1;
    if (right_errors != '0 && left_errors == '0 && centre != 8'd0)   next_centre = centre - 8'd1;
  end

  // The walk must be back at the centre before the slicers leave the burst.
  assign late = line_take && line_burst && (burst_word >= BURST_END);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state             <= IDLE;
      request_seen      <= 1'b0;
      arrived_seen      <= 1'b0;
      words             <= '0;
      points            <= '0;
      centre            <= '0;
      left_errors       <= '0;
      right_errors      <= '0;
      check_clear       <= 1'b0;
      command_done      <= 1'b0;
      command_errors    <= '0;
      pass_done         <= 1'b0;
      pass_left_errors  <= '0;
      pass_right_errors <= '0;
      pass_centre       <= '0;
      pass_skipped      <= 1'b0;
      pass_overrun      <= 1'b0;
      step_target       <= '0;
      step_request      <= 1'b0;
    end else begin
      check_clear <= 1'b0;
      if (arrival) arrived_seen <= arrived_sync;

      if (passing && late) begin
        pass_overrun <= 1'b1;
        state        <= RETURN_WALK;
        step_target  <= centre;
        step_request <= ~step_request;
      end else case (state)
        IDLE: begin
          if (!enable_sync) centre <= recentre_centre;

          if (request_sync != request_seen) begin
            request_seen <= request_sync;
            step_target  <= command_code;
            step_request <= ~step_request;
            points       <= command_count;
            state        <= COMMAND_WALK;
          end else if (enable_sync && burst_start) begin
            left_errors  <= '0;
            right_errors <= '0;
            if (fits) begin
              step_target  <= left_code;
              step_request <= ~step_request;
              state        <= LEFT_WALK;
            end else begin
              pass_skipped <= 1'b1;
              pass_centre  <= centre;
              pass_done    <= ~pass_done;
            end
          end
        end

        // ------------------------------------------------ command row
        COMMAND_WALK: begin
          words <= '0;
          if (arrival) begin
            if (command_measure) begin
              state <= COMMAND_SETTLE;
            end else begin
              command_errors <= '0;
              command_done   <= ~command_done;
              state          <= IDLE;
            end
          end
        end

        COMMAND_SETTLE: begin
          if (line_take) begin
            words <= words + 1'b1;
            if (words == SETTLE_LAST) begin
              state       <= COMMAND_COUNT;
              words       <= '0;
              check_clear <= 1'b1;
            end
          end
        end

        // The first word taken after the clear primes the checker, and the
        // errors of the SCAN_WORDS words after it are counted.
        COMMAND_COUNT: begin
          if (words == SCAN_END) begin
            command_errors <= check_count;
            command_done   <= ~command_done;
            if (points > 6'd1) begin
              points       <= points - 1'b1;
              step_target  <= step_target + command_step;
              step_request <= ~step_request;
              state        <= COMMAND_WALK;
            end else begin
              state <= IDLE;
            end
          end else if (line_take) begin
            words <= words + 1'b1;
          end
        end

        // ------------------------------------------------ re-centring pass
        LEFT_WALK: begin
          words <= '0;
          if (arrival) state <= LEFT_SETTLE;
        end

        LEFT_SETTLE: begin
          if (line_take) begin
            words <= words + 1'b1;
            if (words == SETTLE_LAST) begin
              state <= LEFT_COUNT;
              words <= '0;
            end
          end
        end

        LEFT_COUNT: begin
          if (line_take) begin
            words       <= words + 1'b1;
            left_errors <= left_errors + {1'b0, idle_errors};
            if (words == PROBE_LAST) begin
              state        <= RIGHT_WALK;
              step_target  <= right_code;
              step_request <= ~step_request;
            end
          end
        end

        RIGHT_WALK: begin
          words <= '0;
          if (arrival) state <= RIGHT_SETTLE;
        end

        RIGHT_SETTLE: begin
          if (line_take) begin
            words <= words + 1'b1;
            if (words == SETTLE_LAST) begin
              state <= RIGHT_COUNT;
              words <= '0;
            end
          end
        end

        RIGHT_COUNT: begin
          if (line_take) begin
            words        <= words + 1'b1;
            right_errors <= right_errors + {1'b0, idle_errors};
            if (words == PROBE_LAST) begin
              state        <= RETURN_WALK;
              step_target  <= next_centre;
              step_request <= ~step_request;
              centre       <= next_centre;
            end
          end
        end

        RETURN_WALK: begin
          if (arrival) begin
            state             <= IDLE;
            pass_left_errors  <= left_errors;
            pass_right_errors <= right_errors;
            pass_centre       <= centre;
            pass_skipped      <= 1'b0;
            pass_done         <= ~pass_done;
          end
        end

        default: state <= IDLE;
      endcase
    end
  end

  // unused checker outputs
  logic unused;
  assign unused = check_locked ^ (^check_word_errors);

endmodule
