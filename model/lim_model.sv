`timescale 1ps / 1ps

module lim_model #(
  parameter real STEP = 20e-12
) (
  input  logic tick,
  input  real  vddsw,
  input  real  inp,
  input  real  inn,
  output real  outp,
  output real  outn
);

  `include "params.svh"

  localparam real A = 1.0 - $exp(-STEP / LIM_TAU);

  real stage1 = 0.0, stage2 = 0.0, stage3 = 0.0;
  real on;

  // three saturating stages with one pole each, scaled by the rail while it rises
  always @(tick) begin
    on = vddsw < BIAS_VDDSW ? vddsw / BIAS_VDDSW : 1.0;
    stage1 = stage1 + A * (on * LIM_SWING1 * $tanh(LIM_GAIN * (inp - inn) / LIM_SWING1) - stage1);
    stage2 = stage2 + A * (on * LIM_SWING2 * $tanh(LIM_GAIN * stage1 / LIM_SWING2) - stage2);
    stage3 = stage3 + A * (on * LIM_SWING3 * $tanh(LIM_GAIN * stage2 / LIM_SWING3) - stage3);
    outp <= on * LIM_VCM + 0.5 * stage3;
    outn <= on * LIM_VCM - 0.5 * stage3;
  end

  initial begin
    outp = 0.0;
    outn = 0.0;
  end

endmodule
