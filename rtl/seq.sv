`timescale 1ns / 1ps

module seq #(
  parameter int N_BOOST = 95,
  parameter int N_HOLD = 10
) (
  input  logic clk,
  input  logic en,
  output logic boost,
  output logic ready
);

  localparam int LAST = N_BOOST + N_HOLD;
  localparam int WIDTH = $clog2(LAST + 1);

  logic             reset_n;
  logic [1:0]       sync;
  logic [WIDTH-1:0] count;
  logic             narrow_q;
  logic             ready_q;

  // d_cosim sets en before any process waits, and the clock is gated while en
  // is low, so the flops would never see a reset. The time-zero run of
  // always_comb gives reset_n a falling edge instead.
  always_comb reset_n = en;

  // release synchroniser
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) sync <= '0;
    else sync <= {sync[0], 1'b1};

  // cycle counter, stops at the end of the hold
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) count <= '0;
    else if (sync[1] && count != WIDTH'(LAST)) count <= count + 1'b1;

  // registered so the comparators cannot glitch the outputs
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      narrow_q <= 1'b0;
      ready_q <= 1'b0;
    end else begin
      narrow_q <= count >= WIDTH'(N_BOOST);
      ready_q <= count == WIDTH'(LAST);
    end

  // en low forces the power-down levels without a clock
  assign boost = !en || !narrow_q;
  assign ready = en && ready_q;

endmodule
