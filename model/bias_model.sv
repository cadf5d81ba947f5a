`timescale 1ps / 1ps
`include "model.svh"

module bias_model #(
  parameter real STEP = 20e-12
) (
  input  logic tick,
  input  logic en,
  output real  vbn,
  output real  vddsw
);

  `include "params.svh"

  real awake = 0.0;
  real vbn_share, rail_share, kick;

  // VBN first, then the header opens at its own slew
  // The header's opening lifts VBN above its final value, and the excess decays
  // from its peak. Power-down is taken as immediate, because no bench of the
  // model runs the falling edge of EN.
  always @(tick) begin
    awake = en ? awake + STEP : 0.0;
    vbn_share = (awake - BIAS_VBN_DELAY) / BIAS_VBN_RISE + 0.5;
    rail_share = (awake - BIAS_RAIL_DELAY) / BIAS_RAIL_RISE + 0.5;
    kick = awake < BIAS_KICK_AT ? 0.0 : BIAS_KICK * $exp((BIAS_KICK_AT - awake) / BIAS_KICK_TAU);
    vbn <= BIAS_VBN * `clip(vbn_share, 0.0, 1.0) + kick;
    vddsw <= BIAS_VDDSW * `clip(rail_share, 0.0, 1.0);
  end

  initial begin
    vbn = 0.0;
    vddsw = 0.0;
  end

endmodule
