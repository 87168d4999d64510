// -----------------------------------------------------------------------------
// rotdq_logic.sv     lane logic: gearboxes, training, calibration, registers
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// Both ends of the lane sit in this top, so the trainer sets the transmitter's
// pattern itself. core_clk is tx_clk250 divided by two and rises with it;
// rx_clk250 is the delayed strobe divided by four and is treated as
// unrelated to both; dqs_d clocks only the strobe code register.
module rotdq_logic #(
  parameter int          DATA_WORDS         = 1024,
  parameter int          IDLE_WORDS         = 32,
  parameter int          MAP_COUNT_BITS     = 4,
  parameter int          ZQ_STEP_LIMIT      = 128,
  parameter logic [5:0]  RESET_DRIVER       = 6'd32,
  parameter logic [5:0]  RESET_TERMINATION  = 6'd32,
  parameter logic [5:0]  RESET_VREF         = 6'd32,
  parameter logic [7:0]  RESET_STROBE       = 8'd128,
  parameter logic [15:0] VREF_SETTLE_CYCLES = 16'd64,
  parameter logic [14:0] PATTERN_SEED       = 15'h4B3D
) (
  input  logic        core_clk,
  input  logic        tx_clk250,
  input  logic        rx_clk250,
  input  logic        dqs_d,
  input  logic        rst_n,

  // core
  input  logic [15:0] tx_word,
  output logic        tx_ready,
  output logic [15:0] rx_word,
  output logic        rx_valid,
  output logic        link_up,
  output logic [3:0]  phase,

  // register bus
  input  logic        bus_write,
  input  logic        bus_read,
  input  logic [7:0]  bus_address,
  input  logic [31:0] bus_write_data,
  output logic [31:0] bus_read_data,

  // lane
  output logic [7:0]  tx_byte,
  input  logic [7:0]  rx_byte,
  output logic [5:0]  driver_code,
  output logic [5:0]  termination_code,
  output logic [5:0]  vref_code,
  output logic [7:0]  strobe_code,

  // zq_cal
  output logic        zq_cmp_clk,
  output logic        zq_swap,
  output logic [5:0]  zq_pu_code,
  output logic [5:0]  zq_pd_code,
  input  logic        zq_cmp_pu,
  input  logic        zq_cmp_pd
);

  // ---------------------------------------------------------------- resets
  logic core_rst_n;
  logic rx_rst_n;
  logic dqs_rst_n;

  reset_sync core_reset (.clk (core_clk),  .rst_n (rst_n), .sync_rst_n (core_rst_n));
  reset_sync rx_reset   (.clk (rx_clk250), .rst_n (rst_n), .sync_rst_n (rx_rst_n));
  reset_sync dqs_reset  (.clk (dqs_d),     .rst_n (rst_n), .sync_rst_n (dqs_rst_n));

  // ---------------------------------------------------------------- nets
  // control
  logic        start;
  logic        enable_zq;
  logic        enable_scan;
  logic        enable_align;
  logic        enable_recentre;
  logic        enable_periodic_zq;
  logic [5:0]  preset_vref;
  logic [7:0]  preset_strobe;
  logic [5:0]  preset_distance;
  logic [15:0] settle_cycles;
  logic [7:0]  probe_fraction;
  logic [7:0]  headroom_fraction;
  logic [7:0]  default_codes_per_ui;
  logic [23:0] limit_zq;
  logic [23:0] limit_scan;
  logic [23:0] limit_align;
  logic [23:0] limit_recentre;
  logic [15:0] zq_delay;
  logic [11:0] scan_index;

  // zq_ctrl
  logic        zq_start;
  logic        zq_busy;
  logic        zq_done;
  logic        zq_timeout;
  logic [5:0]  zq_odt_code;
  logic [5:0]  zq_drv_code;

  // scan
  logic                      scan_start;
  logic                      scan_cancel;
  logic                      scan_busy;
  logic                      scan_done;
  logic [2:0]                scan_stage;
  logic                      scan_no_open;
  logic                      scan_ui_default;
  logic                      scan_fine_missing;
  logic [5:0]                scan_vref_code;
  logic [5:0]                scan_vref_centre;
  logic [7:0]                scan_strobe_centre;
  logic [7:0]                scan_codes_per_ui;
  logic [5:0]                scan_distance;
  logic [7:0]                eye_left;
  logic [7:0]                eye_right;
  logic [5:0]                eye_low;
  logic [5:0]                eye_high;
  logic [7:0]                left_window;
  logic [7:0]                right_window;
  logic [MAP_COUNT_BITS-1:0] scan_count;
  logic [7:0]                scan_code;
  logic [7:0]                scan_step;
  logic [5:0]                scan_count_points;
  logic                      scan_request;

  // probe and strobe step
  logic [7:0]  move_code;
  logic        move_request;
  logic [7:0]  probe_code;
  logic [7:0]  probe_step;
  logic [5:0]  probe_points;
  logic        probe_measure;
  logic        probe_request;
  logic        probe_done;
  logic [6:0]  probe_errors;
  logic        recentre_enable;
  logic [7:0]  recentre_centre;
  logic [5:0]  recentre_distance;
  logic        pass_done;
  logic [5:0]  pass_left_errors;
  logic [5:0]  pass_right_errors;
  logic [7:0]  pass_centre;
  logic        pass_skipped;
  logic        pass_overrun;
  logic [7:0]  step_target;
  logic        step_request;
  logic        step_arrived;

  // gearboxes
  logic [1:0]  tx_mode;
  logic        burst_enable;
  logic        rx_align;
  logic        pattern_ready;
  logic [15:0] pattern_word;
  logic [15:0] line_word;
  logic        line_take;
  logic        line_burst;
  logic        rx_idle;
  logic        rx_aligned;
  logic [3:0]  rx_slip;
  logic        rx_overflow;

  // status
  logic        trained;
  logic [11:0] flags;
  logic [7:0]  strobe_centre;
  logic [5:0]  last_left_errors;
  logic [5:0]  last_right_errors;
  logic [15:0] passes;
  logic [15:0] moves;
  logic [23:0] longest_pass;
  logic [15:0] align_losses;

  // ---------------------------------------------------------------- transmit
  // A run that the trainer ends by leaving data mode is still completed
  // from the core, so tx_ready follows the gearbox alone.
  prbs_gen pattern (
    .clk        (core_clk),
    .rst_n      (core_rst_n),
    .use_prbs15 (1'b1),
    .seed       (PATTERN_SEED),
    .load       (1'b0),
    .advance    (pattern_ready),
    .word       (pattern_word)
  );

  tx_gear #(
    .DATA_WORDS (DATA_WORDS),
    .IDLE_WORDS (IDLE_WORDS)
  ) transmit (
    .core_clk      (core_clk),
    .tx_clk250     (tx_clk250),
    .rst_n         (core_rst_n),
    .mode          (tx_mode),
    .burst_en      (burst_enable),
    .word_in       (tx_word),
    .ready         (tx_ready),
    .pattern_in    (pattern_word),
    .pattern_ready (pattern_ready),
    .d             (tx_byte)
  );

  // ---------------------------------------------------------------- receive
  rx_gear #(
    .DATA_WORDS (DATA_WORDS),
    .IDLE_WORDS (IDLE_WORDS)
  ) receive (
    .rx_clk250  (rx_clk250),
    .rx_rst_n   (rx_rst_n),
    .q          (rx_byte),
    .core_clk   (core_clk),
    .core_rst_n (core_rst_n),
    .align      (rx_align),
    .burst_en   (burst_enable),
    .word_out   (rx_word),
    .valid      (rx_valid),
    .idle       (rx_idle),
    .aligned    (rx_aligned),
    .slip       (rx_slip),
    .overflow   (rx_overflow),
    .line_word  (line_word),
    .line_take  (line_take),
    .line_burst (line_burst)
  );

  // Scan rows and strobe moves share the probe's command port. Only one
  // side asks at a time, so the two request toggles are merged by an XOR,
  // registered with the command before they cross to rx_clk250. A move is
  // a row of one point that is not measured.
  always_ff @(posedge core_clk or negedge core_rst_n) begin
    if (!core_rst_n) begin
      probe_code    <= RESET_STROBE;
      probe_step    <= '0;
      probe_points  <= 6'd1;
      probe_measure <= 1'b0;
      probe_request <= 1'b0;
    end else begin
      probe_code    <= scan_busy ? scan_code : move_code;
      probe_step    <= scan_busy ? scan_step : 8'd0;
      probe_points  <= scan_busy ? scan_count_points : 6'd1;
      probe_measure <= scan_busy;
      probe_request <= scan_request ^ move_request;
    end
  end

  probe #(
    .IDLE_WORDS (IDLE_WORDS)
  ) margin_probe (
    .clk               (rx_clk250),
    .rst_n             (rx_rst_n),
    .line_word         (line_word),
    .line_take         (line_take),
    .line_burst        (line_burst),
    .command_code      (probe_code),
    .command_step      (probe_step),
    .command_count     (probe_points),
    .command_measure   (probe_measure),
    .command_request   (probe_request),
    .command_done      (probe_done),
    .command_errors    (probe_errors),
    .recentre_enable   (recentre_enable),
    .recentre_centre   (recentre_centre),
    .recentre_distance (recentre_distance),
    .pass_done         (pass_done),
    .pass_left_errors  (pass_left_errors),
    .pass_right_errors (pass_right_errors),
    .pass_centre       (pass_centre),
    .pass_skipped      (pass_skipped),
    .pass_overrun      (pass_overrun),
    .step_target       (step_target),
    .step_request      (step_request),
    .step_arrived      (step_arrived)
  );

  strobe_step #(
    .RESET_CODE (RESET_STROBE)
  ) strobe (
    .dqs_d   (dqs_d),
    .rst_n   (dqs_rst_n),
    .target  (step_target),
    .request (step_request),
    .code    (strobe_code),
    .arrived (step_arrived)
  );

  // ---------------------------------------------------------------- calibration and training
  zq_ctrl #(
    .STEP_LIMIT (ZQ_STEP_LIMIT),
    .RESET_ODT  (RESET_TERMINATION),
    .RESET_DRV  (RESET_DRIVER)
  ) zq (
    .clk      (core_clk),
    .rst_n    (core_rst_n),
    .start    (zq_start),
    .cmp_pu   (zq_cmp_pu),
    .cmp_pd   (zq_cmp_pd),
    .cmp_clk  (zq_cmp_clk),
    .swap     (zq_swap),
    .pu_code  (zq_pu_code),
    .pd_code  (zq_pd_code),
    .odt_code (zq_odt_code),
    .drv_code (zq_drv_code),
    .busy     (zq_busy),
    .done     (zq_done),
    .timeout  (zq_timeout)
  );

  scan #(
    .COUNT_BITS (MAP_COUNT_BITS)
  ) margin_scan (
    .clk                  (core_clk),
    .rst_n                (core_rst_n),
    .start                (scan_start),
    .cancel               (scan_cancel),
    .settle_cycles        (settle_cycles),
    .probe_fraction       (probe_fraction),
    .headroom_fraction    (headroom_fraction),
    .default_codes_per_ui (default_codes_per_ui),
    .command_code         (scan_code),
    .command_step         (scan_step),
    .command_count        (scan_count_points),
    .command_request      (scan_request),
    .command_done         (probe_done),
    .command_errors       (probe_errors),
    .vref_code            (scan_vref_code),
    .read_index           (scan_index),
    .read_count           (scan_count),
    .busy                 (scan_busy),
    .done                 (scan_done),
    .stage                (scan_stage),
    .no_open              (scan_no_open),
    .ui_default           (scan_ui_default),
    .fine_missing         (scan_fine_missing),
    .vref_centre          (scan_vref_centre),
    .strobe_centre        (scan_strobe_centre),
    .codes_per_ui         (scan_codes_per_ui),
    .probe_distance       (scan_distance),
    .eye_left             (eye_left),
    .eye_right            (eye_right),
    .eye_low              (eye_low),
    .eye_high             (eye_high),
    .left_window          (left_window),
    .right_window         (right_window)
  );

  trainer #(
    .RESET_DRIVER      (RESET_DRIVER),
    .RESET_TERMINATION (RESET_TERMINATION),
    .RESET_VREF        (RESET_VREF),
    .RESET_STROBE      (RESET_STROBE)
  ) sequencer (
    .clk                 (core_clk),
    .rst_n               (core_rst_n),
    .start               (start),
    .enable_zq           (enable_zq),
    .enable_scan         (enable_scan),
    .enable_align        (enable_align),
    .enable_recentre     (enable_recentre),
    .enable_periodic_zq  (enable_periodic_zq),
    .preset_vref         (preset_vref),
    .preset_strobe       (preset_strobe),
    .preset_distance     (preset_distance),
    .limit_zq            (limit_zq),
    .limit_scan          (limit_scan),
    .limit_align         (limit_align),
    .limit_recentre      (limit_recentre),
    .zq_delay            (zq_delay),
    .zq_start            (zq_start),
    .zq_busy             (zq_busy),
    .zq_done             (zq_done),
    .zq_timeout          (zq_timeout),
    .zq_odt_code         (zq_odt_code),
    .zq_drv_code         (zq_drv_code),
    .scan_start          (scan_start),
    .scan_cancel         (scan_cancel),
    .scan_done           (scan_done),
    .scan_stage          (scan_stage),
    .scan_no_open        (scan_no_open),
    .scan_ui_default     (scan_ui_default),
    .scan_fine_missing   (scan_fine_missing),
    .scan_vref_code      (scan_vref_code),
    .scan_vref_centre    (scan_vref_centre),
    .scan_strobe_centre  (scan_strobe_centre),
    .scan_distance       (scan_distance),
    .probe_code          (move_code),
    .probe_request       (move_request),
    .probe_done          (probe_done),
    .recentre_enable     (recentre_enable),
    .recentre_centre     (recentre_centre),
    .recentre_distance   (recentre_distance),
    .pass_done           (pass_done),
    .pass_left_errors    (pass_left_errors),
    .pass_right_errors   (pass_right_errors),
    .pass_centre         (pass_centre),
    .pass_skipped        (pass_skipped),
    .pass_overrun        (pass_overrun),
    .line_burst          (line_burst),
    .tx_mode             (tx_mode),
    .burst_enable        (burst_enable),
    .rx_align            (rx_align),
    .rx_aligned          (rx_aligned),
    .driver_code         (driver_code),
    .termination_code    (termination_code),
    .vref_code           (vref_code),
    .phase               (phase),
    .trained             (trained),
    .flags               (flags),
    .strobe_centre       (strobe_centre),
    .last_left_errors    (last_left_errors),
    .last_right_errors   (last_right_errors),
    .passes              (passes),
    .moves               (moves),
    .longest_pass        (longest_pass),
    .align_losses        (align_losses)
  );

  assign link_up = trained;

  // ---------------------------------------------------------------- registers
  regs #(
    .VREF_SETTLE_CYCLES (VREF_SETTLE_CYCLES),
    .RESET_VREF         (RESET_VREF),
    .RESET_STROBE       (RESET_STROBE),
    .COUNT_BITS         (MAP_COUNT_BITS)
  ) registers (
    .clk                  (core_clk),
    .rst_n                (core_rst_n),
    .bus_write            (bus_write),
    .bus_read             (bus_read),
    .bus_address          (bus_address),
    .bus_write_data       (bus_write_data),
    .bus_read_data        (bus_read_data),
    .start                (start),
    .enable_zq            (enable_zq),
    .enable_scan          (enable_scan),
    .enable_align         (enable_align),
    .enable_recentre      (enable_recentre),
    .enable_periodic_zq   (enable_periodic_zq),
    .preset_vref          (preset_vref),
    .preset_strobe        (preset_strobe),
    .preset_distance      (preset_distance),
    .settle_cycles        (settle_cycles),
    .probe_fraction       (probe_fraction),
    .headroom_fraction    (headroom_fraction),
    .default_codes_per_ui (default_codes_per_ui),
    .limit_zq             (limit_zq),
    .limit_scan           (limit_scan),
    .limit_align          (limit_align),
    .limit_recentre       (limit_recentre),
    .zq_delay             (zq_delay),
    .scan_index           (scan_index),
    .phase                (phase),
    .trained              (trained),
    .rx_aligned           (rx_aligned),
    .slip                 (rx_slip),
    .zq_busy              (zq_busy),
    .scan_busy            (scan_busy),
    .flags                (flags),
    .driver_code          (driver_code),
    .termination_code     (termination_code),
    .vref_code            (vref_code),
    .strobe_centre        (strobe_centre),
    .scan_vref_centre     (scan_vref_centre),
    .scan_strobe_centre   (scan_strobe_centre),
    .scan_codes_per_ui    (scan_codes_per_ui),
    .scan_distance        (scan_distance),
    .eye_left             (eye_left),
    .eye_right            (eye_right),
    .eye_low              (eye_low),
    .eye_high             (eye_high),
    .left_window          (left_window),
    .right_window         (right_window),
    .scan_count           (scan_count),
    .last_left_errors     (last_left_errors),
    .last_right_errors    (last_right_errors),
    .passes               (passes),
    .moves                (moves),
    .longest_pass         (longest_pass),
    .align_losses         (align_losses)
  );

  // unused gearbox status
  logic unused;
  assign unused = rx_idle ^ rx_overflow;

endmodule
