// -----------------------------------------------------------------------------
// scan.sv     two-dimensional Vref and strobe margin scan and centre
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The map holds one saturating error count for each of 64 Vref codes and 64
// columns: the 32 coarse taps (strobe code 8 x tap, plus 4 on odd Vref
// codes), then 16 fine codes about the left edge of the chosen eye and 16
// about its right edge.
//
// The codes per UI come first, from the spacing of the crossings in the row
// pairs (an even row ANDed with the odd row above it). A crossing is a closed
// stretch with an open tap on each side; a pair counts when its full runs
// differ by at most two taps, and the pair with the most crossings gives the
// spacing. Runs longer than one UI plus a tap are no eye: a row whose
// crossings fell between the coarse samples shows them as one long run.
//
// The largest error-free rectangle is found by a pair search over the Vref
// rows: for every first row a and last row b the open columns of rows a..b
// are ANDed, and the rectangle is the longest run of open columns within the
// run limit times the row count. The search stops extending b once no open
// column is left.
//
// Among the eyes of that rectangle, which lie one UI apart, the earliest
// whose centre leaves the headroom below it is chosen, because every code
// above the centre adds untracked delay. The headroom is headroom_fraction
// of 256 UI in codes, from the measured codes per UI, plus one code; with no
// eye that far up, the latest eye is taken, which has the most.
module scan #(
  parameter int COUNT_BITS = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,
  input  logic                  start,
  input  logic                  cancel,
  input  logic [15:0]           settle_cycles,
  input  logic [7:0]            probe_fraction,
  input  logic [7:0]            headroom_fraction,
  input  logic [7:0]            default_codes_per_ui,

  // rows of point measurements by the probe, one outstanding at a time;
  // done toggles at each point, and errors are steady once it has toggled
  output logic [7:0]            command_code,
  output logic [7:0]            command_step,
  output logic [5:0]            command_count,
  output logic                  command_request,
  input  logic                  command_done,
  input  logic [6:0]            command_errors,
  output logic [5:0]            vref_code,

  // map read
  input  logic [11:0]           read_index,
  output logic [COUNT_BITS-1:0] read_count,

  // results
  output logic                  busy,
  output logic                  done,
  output logic [2:0]            stage,
  output logic                  no_open,
  output logic                  ui_default,
  output logic                  fine_missing,
  output logic [5:0]            vref_centre,
  output logic [7:0]            strobe_centre,
  output logic [7:0]            codes_per_ui,
  output logic [5:0]            probe_distance,
  output logic [7:0]            eye_left,
  output logic [7:0]            eye_right,
  output logic [5:0]            eye_low,
  output logic [5:0]            eye_high,
  output logic [7:0]            left_window,
  output logic [7:0]            right_window
);

  // ---------------------------------------------------------------- constants
  localparam logic [COUNT_BITS-1:0] COUNT_FULL = '1;

  localparam logic [2:0] STAGE_IDLE   = 3'd0;
  localparam logic [2:0] STAGE_COARSE = 3'd1;
  localparam logic [2:0] STAGE_CHOOSE = 3'd2;
  localparam logic [2:0] STAGE_FINE   = 3'd3;
  localparam logic [2:0] STAGE_CENTRE = 3'd4;

  localparam int PIPELINE = 4;

  typedef enum logic [3:0] {
    IDLE,
    ROW,
    SETTLE,
    REQUEST,
    WAIT,
    PAIR,
    PAIR_RUNS,
    PAIR_END,
    DIVIDE_SETUP,
    DIVIDE,
    SEARCH,
    DRAIN,
    RUNS,
    WINDOWS,
    RESULT
  } state_t;

  // ---------------------------------------------------------------- run lengths
  // Length of the run of ones ending at each bit, by doubling: once a run
  // covers the 2^k bits ending at p, the run ending 2^k bits earlier is
  // added. Five levels of adds instead of a 32-step chain.
  function automatic logic [191:0] run_lengths(logic [31:0] bits);
    logic [191:0] level;
    logic [191:0] next;
    for (int p = 0; p < 32; p++) level[6*p +: 6] = {5'd0, bits[p]};
    for (int k = 0; k < 5; k++) begin
      for (int p = 0; p < 32; p++) begin
        if (p >= (1 << k) && level[6*p + k]) next[6*p +: 6] = level[6*p +: 6] + level[6*(p - (1 << k)) +: 6];
        else                                 next[6*p +: 6] = level[6*p +: 6];
      end
      level = next;
    end
    return level;
  endfunction

  // Longest whole run within limit and its last bit, the lowest on a tie,
  // by a five-level tree.
  function automatic logic [10:0] longest_run(logic [191:0] lengths, logic [31:0] bits,
                                              logic [5:0] limit);
    logic [5:0] length [32];
    logic [4:0] finish [32];
    for (int p = 0; p < 32; p++) begin
      length[p] = (bits[p] && (p == 31 || !bits[(p + 1) % 32]) && lengths[6*p +: 6] <= limit)
                ? lengths[6*p +: 6] : 6'd0;
      finish[p] = 5'(p);
    end
    for (int k = 1; k < 32; k = 2 * k) begin
      for (int p = 0; p < 32; p += 2 * k) begin
        if (length[p + k] > length[p]) begin
          length[p] = length[p + k];
          finish[p] = finish[p + k];
        end
      end
    end
    return {length[0], finish[0]};
  endfunction

  function automatic logic [15:0] reversed16(logic [15:0] bits);
    for (int i = 0; i < 16; i++) reversed16[i] = bits[15 - i];
  endfunction

  // ---------------------------------------------------------------- map
  logic [COUNT_BITS-1:0] map [4096];
  logic [5:0]            map_row;
  logic [COUNT_BITS-1:0] row_counts [64];
  logic [63:0]           row_open;

  always_comb begin
    for (int c = 0; c < 64; c++) begin
      row_counts[c] = map[{map_row, 6'(c)}];
      row_open[c]   = (row_counts[c] == '0);
    end
  end

  assign read_count = row_counts[read_index[5:0]];

  // ---------------------------------------------------------------- state
  state_t      state;
  logic        fine;
  logic [5:0]  row;
  logic [4:0]  column;
  logic [15:0] settle_count;
  logic [5:0]  first_row;
  logic [5:0]  last_row;
  logic [63:0] acc;
  logic [2:0]  drain;

  // chosen eye of the coarse map
  logic [4:0]  tap_left;
  logic [4:0]  tap_right;
  logic [31:0] interior;

  // coarse best
  logic [11:0] best_area;
  logic [5:0]  best_low;
  logic [5:0]  best_high;
  logic [31:0] best_open;
  logic [5:0]  best_length;

  // fine best
  logic [13:0] fine_area;
  logic [5:0]  fine_low;
  logic [5:0]  fine_high;
  logic [7:0]  fine_left;
  logic [7:0]  fine_right;

  // eye choice
  logic [4:0]  position;
  logic [4:0]  run_start;
  logic        chosen;
  logic        chosen_headroom;
  logic [5:0]  run_limit;

  // row pairs, for the spacing of the crossings
  logic [4:0]  pair;
  logic        pair_second;
  logic [31:0] pair_open;
  logic [4:0]  pair_start;
  logic [4:0]  pair_end;
  logic        pair_ended;
  logic [4:0]  pair_this_start;
  logic [5:0]  pair_length;
  logic        pair_clean;
  logic [5:0]  pair_shortest;
  logic [5:0]  pair_longest;
  logic [4:0]  pair_crossings;
  logic [5:0]  pair_first;
  logic [5:0]  pair_last;
  logic [4:0]  crossings;
  logic [5:0]  first_crossing;
  logic [5:0]  last_crossing;
  logic [8:0]  dividend;
  logic [4:0]  divisor;
  logic [7:0]  quotient;

  logic [4:0]  this_start;
  logic [5:0]  run_length;
  logic [5:0]  run_centre;
  logic [8:0]  headroom_codes;
  logic        run_headroom;
  logic [4:0]  intervals;
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] distance_product;
  logic [15:0] headroom_product;
  /* verilator lint_on UNUSEDSIGNAL */

  assign this_start       = (position == 5'd0 || !best_open[position - 1'b1]) ? position : run_start;
  assign run_length       = {1'b0, position} - {1'b0, this_start} + 6'd1;
  assign run_centre       = {1'b0, this_start} + {1'b0, position};
  assign distance_product = {8'd0, codes_per_ui} * {8'd0, probe_fraction} + 16'd128;
  assign headroom_product = {8'd0, codes_per_ui} * {8'd0, headroom_fraction} + 16'd128;
  assign headroom_codes   = {1'b0, headroom_product[15:8]} + 9'd1;
  assign run_headroom     = {1'b0, run_centre, 2'b00} >= headroom_codes;
  assign intervals        = crossings - 5'd1;

  assign pair_this_start  = (position == 5'd0 || !pair_open[position - 1'b1]) ? position : pair_start;
  assign pair_length      = {1'b0, position} - {1'b0, pair_this_start} + 6'd1;
  assign pair_clean       = (pair_longest == '0) || (pair_longest <= pair_shortest + 6'd2);

  assign map_row = (state == SEARCH) ? last_row
                 : (state == PAIR)   ? {pair, pair_second}
                 :                     read_index[11:6];
  assign busy    = (state != IDLE);

  // ---------------------------------------------------------------- point code
  // Rows run up on even Vref codes and down on odd ones, so the strobe never
  // walks back across the range between rows. A coarse row is one command
  // of 32 taps, a fine row two commands of 16 codes, one for each window.
  // Odd rows sample each tap half a tap later, at code 8 x tap + 4, so a
  // crossing narrower than a tap still closes every rectangle two rows high;
  // sampled at one code only, two eyes one UI apart could merge into one.
  logic [4:0] sweep;
  logic [3:0] offset;

  assign sweep  = row[0] ? 5'd31 - column : column;
  assign offset = sweep[3:0];

  assign command_code  = !fine     ? {sweep, row[0], 2'd0}
                       : !sweep[4] ? left_window + {4'd0, offset}
                       :             right_window + {4'd0, offset};
  assign command_step  = !fine ? (row[0] ? 8'hF8 : 8'h08) : (row[0] ? 8'hFF : 8'h01);
  assign command_count = fine ? 6'd16 : 6'd32;

  // ---------------------------------------------------------------- map write
  // The map has no reset, so it can be a plain register file; every entry
  // that a search reads is written by the same scan first.
  logic                  map_write;
  logic [COUNT_BITS-1:0] map_value;

  logic done_sync;
  logic done_seen;
  logic answer;

  bit_sync done_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (command_done),
    .q     (done_sync)
  );

  assign answer    = done_sync != done_seen;
  assign map_write = (state == WAIT) && answer && !cancel;
  assign map_value = (command_errors > 7'(COUNT_FULL)) ? COUNT_FULL : COUNT_BITS'(command_errors);

  always_ff @(posedge clk) begin
    if (map_write) map[{row, fine, sweep}] <= map_value;
  end

  // ---------------------------------------------------------------- search pipeline
  logic [63:0] acc_next;
  logic        viable;

  assign acc_next = acc & row_open;

  assign viable = !fine ? (acc_next[31:0] != '0)
                        : (acc_next[47] && acc_next[48] && ((acc_next[31:0] & interior) == interior));

  // stage 1: rows a..b ANDed
  logic        valid_1;
  logic [63:0] open_1;
  logic [5:0]  low_1;
  logic [5:0]  high_1;

  // stage 2: run lengths
  logic         valid_2;
  logic [191:0] lengths_2;
  logic [31:0]  open_2;
  logic [4:0]   left_run_2;
  logic [4:0]   right_run_2;
  logic         interior_2;
  logic [5:0]   low_2;
  logic [5:0]   high_2;

  // stage 3: width
  logic         valid_3;
  logic [7:0]   width_3;
  logic [7:0]   left_3;
  logic [7:0]   right_3;
  logic [31:0]  open_3;
  logic [5:0]   low_3;
  logic [5:0]   high_3;

  /* verilator lint_off UNUSEDSIGNAL */
  logic [191:0] left_lengths;
  logic [191:0] right_lengths;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [10:0]  longest;
  logic [7:0]   left_code;
  logic [7:0]   right_code;
  logic [6:0]   height_3;
  logic [13:0]  area_3;

  assign left_lengths  = run_lengths({16'd0, open_1[47:32]});
  assign right_lengths = run_lengths({16'd0, reversed16(open_1[63:48])});
  assign longest       = longest_run(lengths_2, open_2, run_limit);
  assign left_code     = left_window + 8'd16 - {3'd0, left_run_2};
  assign right_code    = right_window + {3'd0, right_run_2} - 8'd1;
  assign height_3      = {1'b0, high_3} - {1'b0, low_3} + 7'd1;
  assign area_3        = 14'(width_3) * 14'(height_3);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      valid_2     <= 1'b0;
      lengths_2   <= '0;
      open_2      <= '0;
      left_run_2  <= '0;
      right_run_2 <= '0;
      interior_2  <= 1'b0;
      low_2       <= '0;
      high_2      <= '0;
      valid_3     <= 1'b0;
      width_3     <= '0;
      left_3      <= '0;
      right_3     <= '0;
      open_3      <= '0;
      low_3       <= '0;
      high_3      <= '0;
    end else begin
      valid_2 <= valid_1;
      if (valid_1) begin
        lengths_2   <= run_lengths(open_1[31:0]);
        open_2      <= open_1[31:0];
        left_run_2  <= left_lengths[6*15 +: 5];
        right_run_2 <= right_lengths[6*15 +: 5];
        interior_2  <= (open_1[31:0] & interior) == interior;
        low_2       <= low_1;
        high_2      <= high_1;
      end

      valid_3 <= valid_2;
      open_3  <= open_2;
      low_3   <= low_2;
      high_3  <= high_2;
      left_3  <= left_code;
      right_3 <= right_code;
      if (!fine) begin
        width_3 <= {2'd0, longest[10:5]};
        left_3  <= {3'd0, longest[4:0]} + 8'd1 - {2'd0, longest[10:5]};
        right_3 <= {3'd0, longest[4:0]};
      end else if (left_run_2 != '0 && right_run_2 != '0 && interior_2 && right_code >= left_code) begin
        width_3 <= right_code - left_code + 8'd1;
      end else begin
        width_3 <= '0;
      end
    end
  end

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      fine            <= 1'b0;
      row             <= '0;
      column          <= '0;
      settle_count    <= '0;
      first_row       <= '0;
      last_row        <= '0;
      acc             <= '1;
      drain           <= '0;
      valid_1         <= 1'b0;
      open_1          <= '0;
      low_1           <= '0;
      high_1          <= '0;
      tap_left        <= '0;
      tap_right       <= '0;
      interior        <= '0;
      best_area       <= '0;
      best_low        <= '0;
      best_high       <= '0;
      best_open       <= '0;
      best_length     <= '0;
      fine_area       <= '0;
      fine_low        <= '0;
      fine_high       <= '0;
      fine_left       <= '0;
      fine_right      <= '0;
      position        <= '0;
      run_start       <= '0;
      chosen          <= 1'b0;
      chosen_headroom <= 1'b0;
      run_limit       <= 6'd32;
      pair            <= '0;
      pair_second     <= 1'b0;
      pair_open       <= '0;
      pair_start      <= '0;
      pair_end        <= '0;
      pair_ended      <= 1'b0;
      pair_shortest   <= '0;
      pair_longest    <= '0;
      pair_crossings  <= '0;
      pair_first      <= '0;
      pair_last       <= '0;
      crossings       <= '0;
      first_crossing  <= '0;
      last_crossing   <= '0;
      dividend        <= '0;
      divisor         <= '0;
      quotient        <= '0;
      command_request <= 1'b0;
      done_seen       <= 1'b0;
      vref_code       <= '0;
      done            <= 1'b0;
      stage           <= STAGE_IDLE;
      no_open         <= 1'b0;
      ui_default      <= 1'b0;
      fine_missing    <= 1'b0;
      vref_centre     <= '0;
      strobe_centre   <= '0;
      codes_per_ui    <= '0;
      probe_distance  <= '0;
      eye_left        <= '0;
      eye_right       <= '0;
      eye_low         <= '0;
      eye_high        <= '0;
      left_window     <= '0;
      right_window    <= '0;
    end else begin
      done          <= 1'b0;
      valid_1       <= 1'b0;
      if (answer) done_seen <= done_sync;

      // best rectangle of the search
      if (valid_3 && !fine && area_3[11:0] > best_area) begin
        best_area   <= area_3[11:0];
        best_low    <= low_3;
        best_high   <= high_3;
        best_open   <= open_3;
        best_length <= width_3[5:0];
      end
      if (valid_3 && fine && area_3[13:0] > fine_area) begin
        fine_area  <= area_3[13:0];
        fine_low   <= low_3;
        fine_high  <= high_3;
        fine_left  <= left_3;
        fine_right <= right_3;
      end

      if (cancel) begin
        state <= IDLE;
        stage <= STAGE_IDLE;
      end else begin
        case (state)
          IDLE: begin
            if (start) begin
              state        <= ROW;
              stage        <= STAGE_COARSE;
              fine         <= 1'b0;
              row          <= '0;
              no_open      <= 1'b0;
              ui_default   <= 1'b0;
              fine_missing <= 1'b0;
              best_area    <= '0;
              fine_area    <= '0;
              run_limit    <= 6'd32;
            end
          end

          // ------------------------------------------------ measurement
          ROW: begin
            vref_code    <= row;
            column       <= '0;
            settle_count <= settle_cycles;
            state        <= SETTLE;
          end

          SETTLE: begin
            if (settle_count == '0) state <= REQUEST;
            else                    settle_count <= settle_count - 1'b1;
          end

          REQUEST: begin
            command_request <= ~command_request;
            state           <= WAIT;
          end

          // The second window's command leaves on the edge that stores the
          // first window's last point.
          WAIT: begin
            if (answer) begin
              if (column != 5'd31) begin
                column <= column + 1'b1;
                if (fine && column == 5'd15) command_request <= ~command_request;
              end else if (row != 6'd63) begin
                row   <= row + 1'b1;
                state <= ROW;
              end else if (fine) begin
                state     <= SEARCH;
                stage     <= STAGE_CENTRE;
                first_row <= '0;
                last_row  <= '0;
                acc       <= '1;
              end else begin
                state       <= PAIR;
                stage       <= STAGE_CHOOSE;
                pair        <= '0;
                pair_second <= 1'b0;
                pair_open   <= '1;
                crossings   <= '0;
              end
            end
          end

          // ------------------------------------------------ rectangle search
          SEARCH: begin
            valid_1 <= 1'b1;
            open_1  <= acc_next;
            low_1   <= first_row;
            high_1  <= last_row;
            if (!viable || last_row == 6'd63) begin
              if (first_row == 6'd63) begin
                state <= DRAIN;
                drain <= '0;
              end else begin
                first_row <= first_row + 1'b1;
                last_row  <= first_row + 1'b1;
                acc       <= '1;
              end
            end else begin
              last_row <= last_row + 1'b1;
              acc      <= acc_next;
            end
          end

          // ------------------------------------------------ crossing spacing
          PAIR: begin
            pair_open   <= pair_open & row_open[31:0];
            pair_second <= 1'b1;
            if (pair_second) begin
              state          <= PAIR_RUNS;
              position       <= '0;
              pair_ended     <= 1'b0;
              pair_shortest  <= 6'd63;
              pair_longest   <= '0;
              pair_crossings <= '0;
            end
          end

          // A run that starts after an earlier run's end marks one crossing,
          // centred at the sum of that end and this start, in half taps.
          PAIR_RUNS: begin
            position <= position + 1'b1;
            if (pair_open[position] && (position == 5'd0 || !pair_open[position - 1'b1])) begin
              pair_start <= position;
              if (pair_ended) begin
                if (pair_crossings == '0) pair_first <= {1'b0, pair_end} + {1'b0, position};
                pair_last      <= {1'b0, pair_end} + {1'b0, position};
                pair_crossings <= pair_crossings + 1'b1;
              end
            end
            if (pair_open[position] && (position == 5'd31 || !pair_open[position + 1'b1])) begin
              pair_end   <= position;
              pair_ended <= 1'b1;
              if (pair_this_start != 5'd0 && position != 5'd31) begin
                if (pair_length < pair_shortest) pair_shortest <= pair_length;
                if (pair_length > pair_longest)  pair_longest  <= pair_length;
              end
            end
            if (position == 5'd31) state <= PAIR_END;
          end

          PAIR_END: begin
            if (pair_clean && pair_crossings >= 5'd2 && pair_crossings > crossings) begin
              crossings      <= pair_crossings;
              first_crossing <= pair_first;
              last_crossing  <= pair_last;
            end
            pair_second <= 1'b0;
            pair_open   <= '1;
            if (pair == 5'd31) begin
              state <= DIVIDE_SETUP;
            end else begin
              pair  <= pair + 1'b1;
              state <= PAIR;
            end
          end

          DIVIDE_SETUP: begin
            state    <= DIVIDE;
            quotient <= '0;
            divisor  <= intervals;
            dividend <= {1'b0, (last_crossing - first_crossing), 2'b00} + {5'd0, intervals[4:1]};
          end

          // codes per UI, rounded, by repeated subtraction; the run limit is
          // one UI plus a tap
          DIVIDE: begin
            if (crossings < 5'd2) begin
              codes_per_ui <= default_codes_per_ui;
              ui_default   <= 1'b1;
              run_limit    <= 6'd32;
            end else if (dividend >= {4'd0, divisor}) begin
              dividend <= dividend - {4'd0, divisor};
              quotient <= quotient + 1'b1;
            end else begin
              codes_per_ui <= quotient;
              run_limit    <= {1'b0, quotient[7:3]} + 6'd1;
            end
            if (crossings < 5'd2 || dividend < {4'd0, divisor}) begin
              state     <= SEARCH;
              first_row <= '0;
              last_row  <= '0;
              acc       <= '1;
            end
          end

          DRAIN: begin
            drain <= drain + 1'b1;
            if (drain == 3'(PIPELINE)) begin
              if (fine) begin
                state <= RESULT;
              end else if (best_area == '0) begin
                state   <= IDLE;
                stage   <= STAGE_IDLE;
                no_open <= 1'b1;
                done    <= 1'b1;
              end else begin
                state           <= RUNS;
                position        <= '0;
                chosen          <= 1'b0;
                chosen_headroom <= 1'b0;
              end
            end
          end

          // ------------------------------------------------ eye choice
          // Candidates are the runs of the best rows within the run limit
          // that are at most one tap shorter than the longest. They arrive
          // in code order, so the choice moves up until one has the
          // headroom below it and then stays.
          RUNS: begin
            position <= position + 1'b1;
            if (best_open[position] && (position == 5'd0 || !best_open[position - 1'b1])) begin
              run_start <= position;
            end
            if (best_open[position] && (position == 5'd31 || !best_open[position + 1'b1])) begin
              if (run_length + 6'd1 >= best_length && run_length <= run_limit) begin
                if (!chosen || !chosen_headroom) begin
                  chosen          <= 1'b1;
                  chosen_headroom <= run_headroom;
                  tap_left        <= this_start;
                  tap_right       <= position;
                end
              end
            end
            if (position == 5'd31) state <= WINDOWS;
          end

          WINDOWS: begin
            left_window  <= ({tap_left, 3'd0} >= 8'd12) ? {tap_left, 3'd0} - 8'd12 : 8'd0;
            right_window <= ({tap_right, 3'd0} < 8'd3) ? 8'd0
                          : ({tap_right, 3'd0} > 8'd243) ? 8'd240 : {tap_right, 3'd0} - 8'd3;
            for (int t = 0; t < 32; t++) interior[t] <= (5'(t) > tap_left) && (5'(t) < tap_right);
            fine  <= 1'b1;
            row   <= '0;
            stage <= STAGE_FINE;
            state <= ROW;
          end

          // ------------------------------------------------ result
          RESULT: begin
            state <= IDLE;
            stage <= STAGE_IDLE;
            done  <= 1'b1;
            probe_distance <= (distance_product[15:8] > 8'd63) ? 6'd63 : distance_product[13:8];
            if (fine_area != '0) begin
              vref_centre   <= 6'(({1'b0, fine_low} + {1'b0, fine_high}) >> 1);
              strobe_centre <= 8'(({1'b0, fine_left} + {1'b0, fine_right}) >> 1);
              eye_left      <= fine_left;
              eye_right     <= fine_right;
              eye_low       <= fine_low;
              eye_high      <= fine_high;
            end else begin
              fine_missing  <= 1'b1;
              vref_centre   <= 6'(({1'b0, best_low} + {1'b0, best_high}) >> 1);
              strobe_centre <= {tap_left, 2'd0} + {tap_right, 2'd0};
              eye_left      <= {tap_left, 3'd0};
              eye_right     <= {tap_right, 3'd0};
              eye_low       <= best_low;
              eye_high      <= best_high;
            end
          end

          default: state <= IDLE;
        endcase
      end
    end
  end

endmodule
