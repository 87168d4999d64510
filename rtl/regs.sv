// -----------------------------------------------------------------------------
// regs.sv     register block of the lane logic on a 32-bit bus
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// A read returns its data on the core_clk edge after bus_read, and a read of
// SCAN_DATA advances SCAN_INDEX by one. Writes to read-only addresses and
// accesses to unmapped addresses are ignored and read as zero.
//
// The probe distance is 96/256 UI: 0.2 UI of margin, guards for jitter at
// 1e-12, one code and the drift between bursts (about 0.27 UI together),
// half the model's supply jitter window at slow (about 0.09 UI), and the
// idle pattern's delay in showing errors, since it shows them only once the
// eye's worst patterns have closed further than the margin.
//
// The headroom below the chosen centre is 204/256 UI: the probe distance
// (96/256 UI) and the drift of the untracked strobe delay over the supply
// ramp and the temperature sweep, about 210 ps at slow (108/256 UI). The
// scan adds one code for the line's quantisation.
module regs #(
  parameter logic [15:0] VREF_SETTLE_CYCLES    = 16'd64,
  parameter logic [7:0]  PROBE_FRACTION        = 8'd96,
  parameter logic [7:0]  HEADROOM_FRACTION     = 8'd204,
  parameter logic [7:0]  DEFAULT_CODES_PER_UI  = 8'd72,
  parameter logic [5:0]  RESET_VREF            = 6'd32,
  parameter logic [7:0]  RESET_STROBE          = 8'd128,
  parameter logic [23:0] ZQ_LIMIT_CYCLES       = 24'd16384,
  parameter logic [23:0] SCAN_LIMIT_CYCLES     = 24'd262144,
  parameter logic [23:0] ALIGN_LIMIT_CYCLES    = 24'd4096,
  parameter logic [23:0] RECENTRE_LIMIT_CYCLES = 24'd8192,
  parameter logic [15:0] ZQ_DELAY_CYCLES       = 16'd768,
  parameter int          COUNT_BITS            = 4
) (
  input  logic                  clk,
  input  logic                  rst_n,

  // bus
  input  logic                  bus_write,
  input  logic                  bus_read,
  input  logic [7:0]            bus_address,
  input  logic [31:0]           bus_write_data,
  output logic [31:0]           bus_read_data,

  // control
  output logic                  start,
  output logic                  enable_zq,
  output logic                  enable_scan,
  output logic                  enable_align,
  output logic                  enable_recentre,
  output logic                  enable_periodic_zq,
  output logic [5:0]            preset_vref,
  output logic [7:0]            preset_strobe,
  output logic [5:0]            preset_distance,
  output logic [15:0]           settle_cycles,
  output logic [7:0]            probe_fraction,
  output logic [7:0]            headroom_fraction,
  output logic [7:0]            default_codes_per_ui,
  output logic [23:0]           limit_zq,
  output logic [23:0]           limit_scan,
  output logic [23:0]           limit_align,
  output logic [23:0]           limit_recentre,
  output logic [15:0]           zq_delay,
  output logic [11:0]           scan_index,

  // status
  input  logic [3:0]            phase,
  input  logic                  trained,
  input  logic                  rx_aligned,
  input  logic [3:0]            slip,
  input  logic                  zq_busy,
  input  logic                  scan_busy,
  input  logic [11:0]           flags,
  input  logic [5:0]            driver_code,
  input  logic [5:0]            termination_code,
  input  logic [5:0]            vref_code,
  input  logic [7:0]            strobe_centre,
  input  logic [5:0]            scan_vref_centre,
  input  logic [7:0]            scan_strobe_centre,
  input  logic [7:0]            scan_codes_per_ui,
  input  logic [5:0]            scan_distance,
  input  logic [7:0]            eye_left,
  input  logic [7:0]            eye_right,
  input  logic [5:0]            eye_low,
  input  logic [5:0]            eye_high,
  input  logic [7:0]            left_window,
  input  logic [7:0]            right_window,
  input  logic [COUNT_BITS-1:0] scan_count,
  input  logic [5:0]            last_left_errors,
  input  logic [5:0]            last_right_errors,
  input  logic [15:0]           passes,
  input  logic [15:0]           moves,
  input  logic [23:0]           longest_pass,
  input  logic [15:0]           align_losses
);

  // ---------------------------------------------------------------- addresses
  localparam logic [7:0] CONTROL        = 8'h00;
  localparam logic [7:0] STATUS         = 8'h04;
  localparam logic [7:0] CODES          = 8'h08;
  localparam logic [7:0] PRESET         = 8'h0C;
  localparam logic [7:0] SCAN_RESULT    = 8'h10;
  localparam logic [7:0] SCAN_EYE       = 8'h14;
  localparam logic [7:0] SCAN_WINDOW    = 8'h18;
  localparam logic [7:0] SCAN_INDEX     = 8'h1C;
  localparam logic [7:0] SCAN_DATA      = 8'h20;
  localparam logic [7:0] SCAN_SETTINGS  = 8'h24;
  localparam logic [7:0] RECENTRE       = 8'h28;
  localparam logic [7:0] RECENTRE_MOVES = 8'h2C;
  localparam logic [7:0] PASS_TIME      = 8'h30;
  localparam logic [7:0] ZQ_LIMIT       = 8'h34;
  localparam logic [7:0] SCAN_LIMIT     = 8'h38;
  localparam logic [7:0] ALIGN_LIMIT    = 8'h3C;
  localparam logic [7:0] RECENTRE_LIMIT = 8'h40;
  localparam logic [7:0] ZQ_DELAY       = 8'h44;
  localparam logic [7:0] HEADROOM       = 8'h48;
  localparam logic [7:0] ALIGN_LOSSES   = 8'h4C;

  // ---------------------------------------------------------------- read
  logic [31:0] read_value;

  always_comb begin
    case (bus_address)
      CONTROL:        read_value = {26'd0, enable_periodic_zq, enable_recentre, enable_align,
                                    enable_scan, enable_zq, 1'b0};
      STATUS:         read_value = {8'd0, slip, flags, scan_busy, zq_busy, rx_aligned, trained, phase};
      CODES:          read_value = {strobe_centre, 2'd0, vref_code, 2'd0, termination_code,
                                    2'd0, driver_code};
      PRESET:         read_value = {10'd0, preset_distance, preset_strobe, 2'd0, preset_vref};
      SCAN_RESULT:    read_value = {2'd0, scan_distance, scan_codes_per_ui, scan_strobe_centre,
                                    2'd0, scan_vref_centre};
      SCAN_EYE:       read_value = {2'd0, eye_high, 2'd0, eye_low, eye_right, eye_left};
      SCAN_WINDOW:    read_value = {16'd0, right_window, left_window};
      SCAN_INDEX:     read_value = {20'd0, scan_index};
      SCAN_DATA:      read_value = {(32 - COUNT_BITS)'(0), scan_count};
      SCAN_SETTINGS:  read_value = {default_codes_per_ui, probe_fraction, settle_cycles};
      RECENTRE:       read_value = {passes, 2'd0, last_right_errors, 2'd0, last_left_errors};
      RECENTRE_MOVES: read_value = {16'd0, moves};
      PASS_TIME:      read_value = {8'd0, longest_pass};
      ZQ_LIMIT:       read_value = {8'd0, limit_zq};
      SCAN_LIMIT:     read_value = {8'd0, limit_scan};
      ALIGN_LIMIT:    read_value = {8'd0, limit_align};
      RECENTRE_LIMIT: read_value = {8'd0, limit_recentre};
      ZQ_DELAY:       read_value = {16'd0, zq_delay};
      HEADROOM:       read_value = {24'd0, headroom_fraction};
      ALIGN_LOSSES:   read_value = {16'd0, align_losses};
      default:        read_value = '0;
    endcase
  end

  // ---------------------------------------------------------------- write
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_read_data        <= '0;
      start                <= 1'b0;
      enable_zq            <= 1'b1;
      enable_scan          <= 1'b1;
      enable_align         <= 1'b1;
      enable_recentre      <= 1'b1;
      enable_periodic_zq   <= 1'b1;
      preset_vref          <= RESET_VREF;
      preset_strobe        <= RESET_STROBE;
      preset_distance      <= '0;
      settle_cycles        <= VREF_SETTLE_CYCLES;
      probe_fraction       <= PROBE_FRACTION;
      headroom_fraction    <= HEADROOM_FRACTION;
      default_codes_per_ui <= DEFAULT_CODES_PER_UI;
      limit_zq             <= ZQ_LIMIT_CYCLES;
      limit_scan           <= SCAN_LIMIT_CYCLES;
      limit_align          <= ALIGN_LIMIT_CYCLES;
      limit_recentre       <= RECENTRE_LIMIT_CYCLES;
      zq_delay             <= ZQ_DELAY_CYCLES;
      scan_index           <= '0;
    end else begin
      start <= 1'b0;

      if (bus_read) begin
        bus_read_data <= read_value;
        if (bus_address == SCAN_DATA) scan_index <= scan_index + 1'b1;
      end

      if (bus_write) begin
        case (bus_address)
          CONTROL: begin
            start              <= bus_write_data[0];
            enable_zq          <= bus_write_data[1];
            enable_scan        <= bus_write_data[2];
            enable_align       <= bus_write_data[3];
            enable_recentre    <= bus_write_data[4];
            enable_periodic_zq <= bus_write_data[5];
          end
          PRESET: begin
            preset_vref     <= bus_write_data[5:0];
            preset_strobe   <= bus_write_data[15:8];
            preset_distance <= bus_write_data[21:16];
          end
          SCAN_INDEX: scan_index <= bus_write_data[11:0];
          SCAN_SETTINGS: begin
            settle_cycles        <= bus_write_data[15:0];
            probe_fraction       <= bus_write_data[23:16];
            default_codes_per_ui <= bus_write_data[31:24];
          end
          ZQ_LIMIT:       limit_zq          <= bus_write_data[23:0];
          SCAN_LIMIT:     limit_scan        <= bus_write_data[23:0];
          ALIGN_LIMIT:    limit_align       <= bus_write_data[23:0];
          RECENTRE_LIMIT: limit_recentre    <= bus_write_data[23:0];
          ZQ_DELAY:       zq_delay          <= bus_write_data[15:0];
          HEADROOM:       headroom_fraction <= bus_write_data[7:0];
          default: ;
        endcase
      end
    end
  end

endmodule
