// -----------------------------------------------------------------------------
// strobe_step.sv     strobe code register stepping one code a strobe cycle
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

// code changes just after a rising edge of dqs_d, the line's own out, and
// dly_line registers it on a later rising edge of out, so every code is
// held for at least one whole strobe cycle before the line takes it. The
// line settles a one-code step within one strobe cycle, so at one code a
// dqs_d cycle each step has settled before the next is taken, and the tap
// select only ever moves to a neighbouring tap.
//
// A new target is announced by a toggle of request and held until arrived
// toggles back; a request during a walk turns the walk towards the new
// target from where it stands.
module strobe_step #(
  parameter logic [7:0] RESET_CODE = 8'd128
) (
  input  logic       dqs_d,
  input  logic       rst_n,
  input  logic [7:0] target,
  input  logic       request,
  output logic [7:0] code,
  output logic       arrived
);

  typedef enum logic [1:0] {
    HOLD,
    LOAD,
    MOVE
  } state_t;

  state_t     state;
  logic       request_sync;
  logic       request_seen;
  logic [7:0] target_q;
  logic [7:0] remaining;
  logic       upward;

  bit_sync request_synchroniser (
    .clk   (dqs_d),
    .rst_n (rst_n),
    .d     (request),
    .q     (request_sync)
  );

  // The target is taken one cycle before the distance is worked out, so no
  // path crosses from the other clock into the arithmetic.
  always_ff @(posedge dqs_d or negedge rst_n) begin
    if (!rst_n) begin
      state        <= HOLD;
      request_seen <= 1'b0;
      target_q     <= RESET_CODE;
      remaining    <= '0;
      upward       <= 1'b0;
      code         <= RESET_CODE;
      arrived      <= 1'b0;
    end else begin
      request_seen <= request_sync;

      if (request_sync != request_seen) begin
        state    <= LOAD;
        target_q <= target;
      end else begin
        case (state)
          LOAD: begin
            state     <= MOVE;
            upward    <= target_q > code;
            remaining <= (target_q > code) ? target_q - code : code - target_q;
          end
          MOVE: begin
            if (remaining == 8'd0) begin
              state   <= HOLD;
              arrived <= ~arrived;
            end else begin
              code      <= upward ? code + 8'd1 : code - 8'd1;
              remaining <= remaining - 8'd1;
            end
          end
          default: ;
        endcase
      end
    end
  end

endmodule
