// -----------------------------------------------------------------------------
// zq_ctrl.sv     ZQ calibration sequencer for the replica slices
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// One step is STEP_CYCLES core cycles. The replica code changes on the first
// edge of a step, cmp_clk rises half a step later, and the decision is taken
// on the last edge of the step, so the analog node settles for half a step
// and the comparator output is steady for the other half.
//
// A phase walks its code one LSB a step towards the trip. Once the direction
// reverses, the phase takes DITHER more decisions and sums the codes they
// were taken at. Each code is found straight and then swapped, and the mean
// of the two sums is kept, so the comparator offset cancels.
//
// A phase that takes STEP_LIMIT decisions without a reversal ends the
// calibration with timeout set. done pulses then too, and the applied codes
// keep the values they held before the start.
module zq_ctrl #(
  parameter int         STEP_LIMIT  = 128,
  parameter logic [5:0] RESET_ODT   = 6'd32,
  parameter logic [5:0] RESET_DRV   = 6'd32,
  parameter int         STEP_CYCLES = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       cmp_pu,
  input  logic       cmp_pd,
  output logic       cmp_clk,
  output logic       swap,
  output logic [5:0] pu_code,
  output logic [5:0] pd_code,
  output logic [5:0] odt_code,
  output logic [5:0] drv_code,
  output logic       busy,
  output logic       done,
  output logic       timeout
);

  // ---------------------------------------------------------------- constants
  localparam int DITHER_LOG2 = 3;
  localparam int DITHER      = 1 << DITHER_LOG2;
  localparam int SUM_BITS    = 6 + DITHER_LOG2 + 1;
  localparam int STEP_BITS   = $clog2(STEP_LIMIT + 1);
  localparam int TICK_BITS   = (STEP_CYCLES > 2) ? $clog2(STEP_CYCLES) : 1;

  localparam logic [TICK_BITS-1:0] TICK_LAST  = TICK_BITS'(STEP_CYCLES - 1);
  localparam logic [TICK_BITS-1:0] TICK_CLOCK = TICK_BITS'(STEP_CYCLES / 2);
  localparam logic [STEP_BITS-1:0] STEP_LAST  = STEP_BITS'(STEP_LIMIT - 1);
  localparam logic [DITHER_LOG2:0] DITHER_END = (DITHER_LOG2 + 1)'(DITHER - 1);

  typedef enum logic [2:0] {
    IDLE,
    PU_STRAIGHT,
    PU_SWAPPED,
    PD_STRAIGHT,
    PD_SWAPPED
  } phase_t;

  // ---------------------------------------------------------------- state
  phase_t                phase;
  logic [TICK_BITS-1:0]  tick;
  logic [STEP_BITS-1:0]  steps;
  logic [DITHER_LOG2:0]  dither;
  logic                  first;
  logic                  tripped;
  logic                  last_up;
  logic [SUM_BITS-1:0]   sum;

  // ---------------------------------------------------------------- decision
  // Both comparators report "node above 0.5 VDDQ". A high PU node means the
  // pull-up slice is too strong, a high midpoint that the pull-down slice is
  // too weak. swap inverts each decision, and it is inverted back here.
  logic                  pull_up_phase;
  logic                  up;
  logic [5:0]            code;
  logic [5:0]            code_next;
  logic                  toggled;
  logic [SUM_BITS-1:0]   sum_next;
  logic [5:0]            mean;

  assign pull_up_phase = (phase == PU_STRAIGHT) || (phase == PU_SWAPPED);
  assign up            = pull_up_phase ? ~(cmp_pu ^ swap) : (cmp_pd ^ swap);
  assign code          = pull_up_phase ? pu_code : pd_code;
  assign toggled       = !first && (up != last_up);
  assign sum_next      = sum + SUM_BITS'(code);
  assign mean          = 6'((sum_next + SUM_BITS'(DITHER)) >> (DITHER_LOG2 + 1));

  always_comb begin
    if (up) begin
      code_next = (code == 6'd63) ? code : code + 6'd1;
    end else begin
      code_next = (code == 6'd0) ? code : code - 6'd1;
    end
  end

  // ---------------------------------------------------------------- sequencer
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase    <= IDLE;
      tick     <= '0;
      steps    <= '0;
      dither   <= '0;
      first    <= 1'b1;
      tripped  <= 1'b0;
      last_up  <= 1'b0;
      sum      <= '0;
      cmp_clk  <= 1'b0;
      swap     <= 1'b0;
      pu_code  <= RESET_ODT;
      pd_code  <= RESET_DRV;
      odt_code <= RESET_ODT;
      drv_code <= RESET_DRV;
      busy     <= 1'b0;
      done     <= 1'b0;
      timeout  <= 1'b0;
    end else begin
      done <= 1'b0;

      if (phase == IDLE) begin
        cmp_clk <= 1'b0;
        if (start) begin
          phase   <= PU_STRAIGHT;
          tick    <= '0;
          steps   <= '0;
          dither  <= '0;
          first   <= 1'b1;
          tripped <= 1'b0;
          sum     <= '0;
          swap    <= 1'b0;
          pu_code <= odt_code;
          pd_code <= drv_code;
          busy    <= 1'b1;
          timeout <= 1'b0;
        end
      end else if (tick != TICK_LAST) begin
        tick    <= tick + 1'b1;
        cmp_clk <= (tick + 1'b1) >= TICK_CLOCK;
      end else begin
        // step end: take the decision
        tick    <= '0;
        cmp_clk <= 1'b0;
        first   <= 1'b0;
        last_up <= up;

        if (pull_up_phase) begin
          pu_code <= code_next;
        end else begin
          pd_code <= code_next;
        end

        if (!tripped && !toggled) begin
          // still walking: count the step, stop at the limit
          if (steps == STEP_LAST) begin
            phase   <= IDLE;
            swap    <= 1'b0;
            busy    <= 1'b0;
            done    <= 1'b1;
            timeout <= 1'b1;
            pu_code <= odt_code;
            pd_code <= drv_code;
          end else begin
            steps <= steps + 1'b1;
          end
        end else if (dither != DITHER_END) begin
          // dithering about the trip
          tripped <= 1'b1;
          dither  <= dither + 1'b1;
          sum     <= sum_next;
        end else begin
          // phase end
          steps   <= '0;
          dither  <= '0;
          first   <= 1'b1;
          tripped <= 1'b0;
          case (phase)
            PU_STRAIGHT: begin
              phase <= PU_SWAPPED;
              swap  <= 1'b1;
              sum   <= sum_next;
            end
            PU_SWAPPED: begin
              phase   <= PD_STRAIGHT;
              swap    <= 1'b0;
              sum     <= '0;
              pu_code <= mean;
            end
            PD_STRAIGHT: begin
              phase <= PD_SWAPPED;
              swap  <= 1'b1;
              sum   <= sum_next;
            end
            default: begin
              phase    <= IDLE;
              swap     <= 1'b0;
              sum      <= '0;
              pd_code  <= mean;
              odt_code <= pu_code;
              drv_code <= mean;
              busy     <= 1'b0;
              done     <= 1'b1;
            end
          endcase
        end
      end
    end
  end

endmodule
