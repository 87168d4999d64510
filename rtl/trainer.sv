// -----------------------------------------------------------------------------
// trainer.sv     training sequencer and periodic recalibration of the lane
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Training runs ZQ, the margin scan, the strobe move to the trained point and
// word alignment, each with its own cycle limit, then stays in normal
// operation. A phase that fails or runs out of time raises its flag, keeps
// the codes it started from and hands on to the next, so a bad lane still
// reaches normal operation with every flag readable.
module trainer #(
  parameter logic [5:0] RESET_DRIVER      = 6'd32,
  parameter logic [5:0] RESET_TERMINATION = 6'd32,
  parameter logic [5:0] RESET_VREF        = 6'd32,
  parameter logic [7:0] RESET_STROBE      = 8'd128,
  parameter int         ALIGN_SETTLE      = 16
) (
  input  logic        clk,
  input  logic        rst_n,

  // control
  input  logic        start,
  input  logic        enable_zq,
  input  logic        enable_scan,
  input  logic        enable_align,
  input  logic        enable_recentre,
  input  logic        enable_periodic_zq,
  input  logic [5:0]  preset_vref,
  input  logic [7:0]  preset_strobe,
  input  logic [5:0]  preset_distance,
  input  logic [23:0] limit_zq,
  input  logic [23:0] limit_scan,
  input  logic [23:0] limit_align,
  input  logic [23:0] limit_recentre,
  input  logic [15:0] zq_delay,

  // zq_ctrl
  output logic        zq_start,
  input  logic        zq_busy,
  input  logic        zq_done,
  input  logic        zq_timeout,
  input  logic [5:0]  zq_odt_code,
  input  logic [5:0]  zq_drv_code,

  // scan
  output logic        scan_start,
  output logic        scan_cancel,
  input  logic        scan_done,
  input  logic [2:0]  scan_stage,
  input  logic        scan_no_open,
  input  logic        scan_ui_default,
  input  logic        scan_fine_missing,
  input  logic [5:0]  scan_vref_code,
  input  logic [5:0]  scan_vref_centre,
  input  logic [7:0]  scan_strobe_centre,
  input  logic [5:0]  scan_distance,

  // probe, toggles and levels of the rx_clk250 domain
  output logic [7:0]  probe_code,
  output logic        probe_request,
  input  logic        probe_done,
  output logic        recentre_enable,
  output logic [7:0]  recentre_centre,
  output logic [5:0]  recentre_distance,
  input  logic        pass_done,
  input  logic [5:0]  pass_left_errors,
  input  logic [5:0]  pass_right_errors,
  input  logic [7:0]  pass_centre,
  input  logic        pass_skipped,
  input  logic        pass_overrun,
  input  logic        line_burst,

  // gearboxes
  output logic [1:0]  tx_mode,
  output logic        burst_enable,
  output logic        rx_align,
  input  logic        rx_aligned,

  // codes
  output logic [5:0]  driver_code,
  output logic [5:0]  termination_code,
  output logic [5:0]  vref_code,

  // status
  output logic [3:0]  phase,
  output logic        trained,
  output logic [11:0] flags,
  output logic [7:0]  strobe_centre,
  output logic [5:0]  last_left_errors,
  output logic [5:0]  last_right_errors,
  output logic [15:0] passes,
  output logic [15:0] moves,
  output logic [23:0] longest_pass,
  output logic [15:0] align_losses
);

  // ---------------------------------------------------------------- constants
  localparam logic [1:0] MODE_IDLE    = 2'd0;
  localparam logic [1:0] MODE_MARKER  = 2'd1;
  localparam logic [1:0] MODE_DATA    = 2'd2;
  localparam logic [1:0] MODE_PATTERN = 2'd3;

  // Phases 2 to 5 follow the scan's stages: coarse, choice, fine, centre.
  localparam logic [3:0] PHASE_IDLE   = 4'd0;
  localparam logic [3:0] PHASE_ZQ     = 4'd1;
  localparam logic [3:0] PHASE_COARSE = 4'd2;
  localparam logic [3:0] PHASE_MOVE   = 4'd6;
  localparam logic [3:0] PHASE_ALIGN  = 4'd7;
  localparam logic [3:0] PHASE_NORMAL = 4'd8;

  // flag bits
  localparam int FLAG_ZQ_TIMEOUT     = 0;
  localparam int FLAG_ZQ_LIMIT       = 1;
  localparam int FLAG_SCAN_NO_OPEN   = 2;
  localparam int FLAG_SCAN_LIMIT     = 3;
  localparam int FLAG_UI_DEFAULT     = 4;
  localparam int FLAG_FINE_MISSING   = 5;
  localparam int FLAG_ALIGN_LIMIT    = 6;
  localparam int FLAG_ALIGN_LOST     = 7;
  localparam int FLAG_RECENTRE_LIMIT = 8;
  localparam int FLAG_PASS_SKIPPED   = 9;
  localparam int FLAG_PASS_OVERRUN   = 10;
  localparam int FLAG_MOVE_LIMIT     = 11;

  typedef enum logic [2:0] {
    IDLE,
    ZQ,
    SCAN,
    MOVE,
    ALIGN,
    NORMAL
  } state_t;

  // ---------------------------------------------------------------- synchronisers
  logic probe_done_sync;
  logic pass_done_sync;
  logic burst_sync;
  logic probe_done_seen;
  logic pass_done_seen;
  logic burst_seen;
  logic probe_answer;
  logic pass_report;
  logic burst_rise;
  logic burst_fall;

  bit_sync probe_done_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (probe_done),
    .q     (probe_done_sync)
  );

  bit_sync pass_done_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (pass_done),
    .q     (pass_done_sync)
  );

  bit_sync burst_synchroniser (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (line_burst),
    .q     (burst_sync)
  );

  assign probe_answer = probe_done_sync != probe_done_seen;
  assign pass_report  = pass_done_sync != pass_done_seen;
  assign burst_rise   = burst_sync && !burst_seen;
  assign burst_fall   = !burst_sync && burst_seen;

  // ---------------------------------------------------------------- state
  state_t      state;
  logic [23:0] phase_cycles;
  logic [23:0] limit;
  logic        expired;
  logic        step;
  logic [5:0]  trained_vref;
  logic [7:0]  trained_strobe;
  logic [5:0]  trained_distance;
  logic        command_open;
  logic        aligned_seen;

  // periodic recalibration
  logic        zq_waiting;
  logic [15:0] zq_wait;
  logic        zq_running;
  logic [23:0] zq_cycles;
  logic        codes_pending;
  logic [5:0]  pending_driver;
  logic [5:0]  pending_termination;
  logic        timing_pass;
  logic        codes_applied;
  logic [23:0] pass_cycles;
  logic [23:0] report_cycles;

  always_comb begin
    case (state)
      ZQ:      limit = limit_zq;
      SCAN:    limit = limit_scan;
      MOVE,
      ALIGN:   limit = limit_align;
      default: limit = '1;
    endcase
  end

  assign expired = phase_cycles >= limit;

  always_comb begin
    case (state)
      ZQ:      phase = PHASE_ZQ;
      SCAN:    phase = (scan_stage == 3'd0) ? PHASE_COARSE : PHASE_COARSE - 4'd1 + {1'b0, scan_stage};
      MOVE:    phase = PHASE_MOVE;
      ALIGN:   phase = PHASE_ALIGN;
      NORMAL:  phase = PHASE_NORMAL;
      default: phase = PHASE_IDLE;
    endcase
  end

  always_comb begin
    case (state)
      ZQ, MOVE: tx_mode = MODE_IDLE;
      SCAN:     tx_mode = MODE_PATTERN;
      ALIGN:    tx_mode = step ? MODE_DATA : MODE_MARKER;
      NORMAL:   tx_mode = MODE_DATA;
      default:  tx_mode = MODE_IDLE;
    endcase
  end

  assign vref_code       = (state == SCAN) ? scan_vref_code : trained_vref;
  assign burst_enable    = (state == NORMAL);
  assign trained         = (state == NORMAL) && rx_aligned;
  assign recentre_centre = strobe_centre;

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state               <= IDLE;
      phase_cycles        <= '0;
      step                <= 1'b0;
      flags               <= '0;
      trained_vref        <= RESET_VREF;
      trained_strobe      <= RESET_STROBE;
      trained_distance    <= '0;
      command_open        <= 1'b0;
      aligned_seen        <= 1'b0;
      probe_done_seen     <= 1'b0;
      pass_done_seen      <= 1'b0;
      burst_seen          <= 1'b0;
      zq_start            <= 1'b0;
      scan_start          <= 1'b0;
      scan_cancel         <= 1'b0;
      probe_code          <= '0;
      probe_request       <= 1'b0;
      recentre_enable     <= 1'b0;
      recentre_distance   <= '0;
      rx_align            <= 1'b0;
      driver_code         <= RESET_DRIVER;
      termination_code    <= RESET_TERMINATION;
      strobe_centre       <= RESET_STROBE;
      last_left_errors    <= '0;
      last_right_errors   <= '0;
      passes              <= '0;
      moves               <= '0;
      longest_pass        <= '0;
      align_losses        <= '0;
      zq_waiting          <= 1'b0;
      zq_wait             <= '0;
      zq_running          <= 1'b0;
      zq_cycles           <= '0;
      codes_pending       <= 1'b0;
      pending_driver      <= '0;
      pending_termination <= '0;
      timing_pass         <= 1'b0;
      codes_applied       <= 1'b0;
      pass_cycles         <= '0;
      report_cycles       <= '0;
    end else begin
      zq_start          <= 1'b0;
      scan_start        <= 1'b0;
      scan_cancel       <= 1'b0;
      burst_seen        <= burst_sync;
      if (phase_cycles != '1) phase_cycles <= phase_cycles + 1'b1;

      // ------------------------------------------------ strobe moves
      if (probe_answer) begin
        probe_done_seen <= probe_done_sync;
        command_open    <= 1'b0;
      end

      // ------------------------------------------------ re-centring reports
      if (pass_report) begin
        pass_done_seen <= pass_done_sync;
        report_cycles  <= '0;
        if (state == NORMAL) begin
          passes            <= passes + 1'b1;
          last_left_errors  <= pass_left_errors;
          last_right_errors <= pass_right_errors;
          if (pass_centre != strobe_centre) moves <= moves + 1'b1;
          strobe_centre     <= pass_centre;
          if (pass_skipped) flags[FLAG_PASS_SKIPPED] <= 1'b1;
          if (pass_overrun) flags[FLAG_PASS_OVERRUN] <= 1'b1;

          // one full pass: ZQ start to the re-centring that follows the
          // burst in which its codes were applied
          if (timing_pass && codes_applied) begin
            timing_pass   <= 1'b0;
            codes_applied <= 1'b0;
            if (pass_cycles > longest_pass) longest_pass <= pass_cycles;
          end
        end
      end else if (report_cycles != '1) begin
        report_cycles <= report_cycles + 1'b1;
      end
      if (timing_pass && pass_cycles != '1) pass_cycles <= pass_cycles + 1'b1;

      // ------------------------------------------------ phases
      if (start) begin
        flags           <= '0;
        phase_cycles    <= '0;
        step            <= 1'b0;
        recentre_enable <= 1'b0;
        rx_align        <= 1'b0;
        zq_waiting      <= 1'b0;
        zq_running      <= 1'b0;
        codes_pending   <= 1'b0;
        timing_pass     <= 1'b0;
        codes_applied   <= 1'b0;
        aligned_seen    <= 1'b0;
        passes          <= '0;
        moves           <= '0;
        longest_pass    <= '0;
        align_losses    <= '0;
        if (state == SCAN) scan_cancel <= 1'b1;
        if (enable_zq) begin
          state    <= ZQ;
          zq_start <= !zq_busy;
        end else begin
          state <= SCAN;
          step  <= 1'b0;
        end
      end else begin
        case (state)
          ZQ: begin
            if (zq_done || (!zq_busy && step)) begin
              if (zq_timeout) flags[FLAG_ZQ_TIMEOUT] <= 1'b1;
              driver_code      <= zq_drv_code;
              termination_code <= zq_odt_code;
              state            <= SCAN;
              phase_cycles     <= '0;
              step             <= 1'b0;
            end else if (expired) begin
              flags[FLAG_ZQ_LIMIT] <= 1'b1;
              state                <= SCAN;
              phase_cycles         <= '0;
              step                 <= 1'b0;
            end else begin
              step <= 1'b1;
            end
          end

          // The scan runs on PRBS15 from the transmitter's pattern mode.
          SCAN: begin
            if (!enable_scan) begin
              trained_vref     <= preset_vref;
              trained_strobe   <= preset_strobe;
              trained_distance <= preset_distance;
              state            <= MOVE;
              phase_cycles     <= '0;
              step             <= 1'b0;
            end else if (!step) begin
              scan_start <= 1'b1;
              step       <= 1'b1;
            end else if (scan_done) begin
              if (scan_no_open) begin
                flags[FLAG_SCAN_NO_OPEN] <= 1'b1;
                trained_vref             <= preset_vref;
                trained_strobe           <= preset_strobe;
                trained_distance         <= '0;
              end else begin
                trained_vref     <= scan_vref_centre;
                trained_strobe   <= scan_strobe_centre;
                trained_distance <= scan_distance;
              end
              flags[FLAG_UI_DEFAULT]   <= scan_ui_default;
              flags[FLAG_FINE_MISSING] <= scan_fine_missing && !scan_no_open;
              state                    <= MOVE;
              phase_cycles             <= '0;
              step                     <= 1'b0;
            end else if (expired) begin
              flags[FLAG_SCAN_LIMIT] <= 1'b1;
              scan_cancel            <= 1'b1;
              trained_vref           <= preset_vref;
              trained_strobe         <= preset_strobe;
              trained_distance       <= '0;
              state                  <= MOVE;
              phase_cycles           <= '0;
              step                   <= 1'b0;
            end
          end

          // strobe to the trained point, one code a strobe cycle
          MOVE: begin
            if (!step) begin
              if (!command_open) begin
                probe_code    <= trained_strobe;
                probe_request <= ~probe_request;
                command_open  <= 1'b1;
                step          <= 1'b1;
              end
            end else if (probe_answer || expired) begin
              if (!probe_answer) flags[FLAG_MOVE_LIMIT] <= 1'b1;
              command_open  <= 1'b0;
              strobe_centre <= trained_strobe;
              phase_cycles  <= '0;
              step          <= 1'b0;
              rx_align      <= enable_align;
              if (enable_align) state <= ALIGN;
              else              state <= NORMAL;
            end
          end

          // Markers until rx_gear reports the lock, which it can only do
          // after its FIFO has passed the cleared flag, then data.
          ALIGN: begin
            if (!step && phase_cycles >= 24'(ALIGN_SETTLE) && rx_aligned) begin
              step <= 1'b1;
            end else if (step || expired) begin
              if (!step) flags[FLAG_ALIGN_LIMIT] <= 1'b1;
              state        <= NORMAL;
              phase_cycles <= '0;
              step         <= 1'b0;
              rx_align      <= 1'b0;
              aligned_seen  <= 1'b0;
              zq_waiting    <= 1'b0;
              report_cycles <= '0;
            end
          end

          NORMAL: begin
            recentre_enable   <= enable_recentre && (trained_distance != '0);
            recentre_distance <= trained_distance;
            if (rx_aligned) aligned_seen <= 1'b1;

            // alignment lost: markers again
            if (aligned_seen && !rx_aligned && enable_align) begin
              flags[FLAG_ALIGN_LOST] <= 1'b1;
              if (align_losses != '1) align_losses <= align_losses + 1'b1;
              recentre_enable        <= 1'b0;
              rx_align               <= 1'b1;
              state                  <= ALIGN;
              phase_cycles           <= '0;
              step                   <= 1'b0;
            end

            // re-centring must report within its limit
            if (recentre_enable && report_cycles >= limit_recentre) begin
              flags[FLAG_RECENTRE_LIMIT] <= 1'b1;
            end

            // ZQ between bursts, a fixed delay after the end of one
            if (burst_fall && enable_periodic_zq) begin
              zq_waiting <= 1'b1;
              zq_wait    <= zq_delay;
            end
            if (zq_waiting) begin
              if (zq_wait != '0) begin
                zq_wait <= zq_wait - 1'b1;
              end else if (!zq_busy) begin
                zq_waiting    <= 1'b0;
                zq_start      <= 1'b1;
                zq_running    <= 1'b1;
                zq_cycles     <= '0;
                timing_pass   <= 1'b1;
                codes_applied <= 1'b0;
                pass_cycles   <= '0;
              end
            end
            if (zq_running) begin
              zq_cycles <= zq_cycles + 1'b1;
              if (zq_done) begin
                zq_running <= 1'b0;
                if (zq_timeout) begin
                  flags[FLAG_ZQ_TIMEOUT] <= 1'b1;
                  timing_pass            <= 1'b0;
                end else begin
                  codes_pending       <= 1'b1;
                  pending_driver      <= zq_drv_code;
                  pending_termination <= zq_odt_code;
                end
              end else if (zq_cycles >= limit_zq) begin
                flags[FLAG_ZQ_LIMIT] <= 1'b1;
                zq_running           <= 1'b0;
                timing_pass          <= 1'b0;
              end
            end

            // new codes inside an idle burst
            if (burst_rise && codes_pending) begin
              codes_pending    <= 1'b0;
              driver_code      <= pending_driver;
              termination_code <= pending_termination;
              codes_applied    <= timing_pass;
            end

            // without periodic ZQ a pass is the re-centring alone
            if (burst_rise && !enable_periodic_zq && !timing_pass) begin
              timing_pass   <= 1'b1;
              codes_applied <= 1'b1;
              pass_cycles   <= '0;
            end
          end

          default: ;
        endcase
      end
    end
  end

endmodule
