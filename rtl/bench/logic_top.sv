// -----------------------------------------------------------------------------
// logic_top.sv     rotdq_logic with bench clocks and packed views
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The clocks run here rather than from the Python side, and the lane and core
// ports are packed into one vector each, because every access from Python
// costs more than simulating a whole cycle of the logic.
//
// core_clk rises with every second tx_clk250 rising edge. The strobe monitor
// counts, at every dqs_d edge, the code changes since the last edge and the
// changes larger than one code, and marks each coarse seam crossed upwards
// (code 8k - 1 to 8k) and downwards.
module logic_top #(
  parameter int DATA_WORDS = 1024,
  parameter int IDLE_WORDS = 32
) (
  input  logic        rst_n,

  output logic        core_clk,
  output logic        tx_clk250,
  output logic        rx_clk250,
  output logic        dqs_d,

  // core
  input  logic [15:0] tx_word,
  output logic [17:0] core_view,
  output logic        link_up,

  // register bus
  input  logic        bus_write,
  input  logic        bus_read,
  input  logic [7:0]  bus_address,
  input  logic [31:0] bus_write_data,
  output logic [31:0] bus_read_data,

  // lane
  output logic [37:0] lane_view,
  input  logic [7:0]  rx_byte,

  // zq_cal
  output logic        zq_cmp_clk,
  output logic        zq_swap,
  output logic [5:0]  zq_pu_code,
  output logic [5:0]  zq_pd_code,
  input  logic        zq_cmp_pu,
  input  logic        zq_cmp_pd,

  // strobe monitor
  output logic [31:0] strobe_changes,
  output logic [31:0] strobe_jumps,
  output logic [30:0] seams_up,
  output logic [30:0] seams_down
);

  // ---------------------------------------------------------------- clocks
  initial begin
    tx_clk250 = 1'b1;
    core_clk  = 1'b1;
    rx_clk250 = 1'b0;
    dqs_d     = 1'b0;
  end

  always #2 tx_clk250 = ~tx_clk250;
  always #4 core_clk  = ~core_clk;

  initial begin
    #1.3;
    forever #2 rx_clk250 = ~rx_clk250;
  end

  initial begin
    #1.6;
    forever #0.5 dqs_d = ~dqs_d;
  end

  // ---------------------------------------------------------------- logic
  logic        tx_ready;
  logic [15:0] rx_word;
  logic        rx_valid;
  logic [3:0]  phase;
  logic [7:0]  tx_byte;
  logic [5:0]  driver_code;
  logic [5:0]  termination_code;
  logic [5:0]  vref_code;
  logic [7:0]  strobe_code;

  rotdq_logic #(
    .DATA_WORDS (DATA_WORDS),
    .IDLE_WORDS (IDLE_WORDS)
  ) dut (
    .core_clk         (core_clk),
    .tx_clk250        (tx_clk250),
    .rx_clk250        (rx_clk250),
    .dqs_d            (dqs_d),
    .rst_n            (rst_n),
    .tx_word          (tx_word),
    .tx_ready         (tx_ready),
    .rx_word          (rx_word),
    .rx_valid         (rx_valid),
    .link_up          (link_up),
    .phase            (phase),
    .bus_write        (bus_write),
    .bus_read         (bus_read),
    .bus_address      (bus_address),
    .bus_write_data   (bus_write_data),
    .bus_read_data    (bus_read_data),
    .tx_byte          (tx_byte),
    .rx_byte          (rx_byte),
    .driver_code      (driver_code),
    .termination_code (termination_code),
    .vref_code        (vref_code),
    .strobe_code      (strobe_code),
    .zq_cmp_clk       (zq_cmp_clk),
    .zq_swap          (zq_swap),
    .zq_pu_code       (zq_pu_code),
    .zq_pd_code       (zq_pd_code),
    .zq_cmp_pu        (zq_cmp_pu),
    .zq_cmp_pd        (zq_cmp_pd)
  );

  assign lane_view = {phase, strobe_code, vref_code, termination_code, driver_code, tx_byte};
  assign core_view = {tx_ready, rx_valid, rx_word};

  // ---------------------------------------------------------------- strobe monitor
  logic [7:0] strobe_last;

  always @(posedge dqs_d or negedge rst_n) begin
    if (!rst_n) begin
      strobe_last    <= strobe_code;
      strobe_changes <= '0;
      strobe_jumps   <= '0;
      seams_up       <= '0;
      seams_down     <= '0;
    end else begin
      strobe_last <= strobe_code;
      if (strobe_code != strobe_last) begin
        strobe_changes <= strobe_changes + 1'b1;
        if (strobe_code != strobe_last + 8'd1 && strobe_code != strobe_last - 8'd1) begin
          strobe_jumps <= strobe_jumps + 1'b1;
        end
        if (strobe_code == strobe_last + 8'd1 && strobe_code[2:0] == 3'd0) begin
          seams_up[strobe_code[7:3] - 5'd1] <= 1'b1;
        end
        if (strobe_code == strobe_last - 8'd1 && strobe_last[2:0] == 3'd0) begin
          seams_down[strobe_last[7:3] - 5'd1] <= 1'b1;
        end
      end
    end
  end

endmodule
