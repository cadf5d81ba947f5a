`timescale 1ps / 1ps
`include "model.svh"

module integ_model #(
  parameter real STEP = 20e-12
) (
  input  logic tick,
  input  logic boost,
  input  real  vddsw,
  input  real  vbn,
  input  real  vdata,
  input  real  vref,
  output real  vo,
  output real  iinj
);

  `include "params.svh"

  localparam real AIN = 1.0 - $exp(-STEP / INTEG_TAU_IN);

  // gate drive of the injection source (VDDSW - VO), held on the Miller capacitor
  real held = INTEG_DRIVE_PRESET;
  real sensed = 0.0;
  real bias, charge, drive, injection;

  always @(tick) begin
    sensed = sensed + AIN * (vdata - vref - sensed);

    // tail currents, and with them gm and the current limit, follow VBN by the square law
    bias = (vbn - INTEG_VBN_TH) / (BIAS_VBN - INTEG_VBN_TH);
    bias = bias < 0.0 ? 0.0 : bias * bias;

    // transconductor into the Miller capacitor, boost or narrow
    if (boost) begin
      charge = bias * INTEG_GM_BOOST * sensed;
      charge = `clip(charge, -bias * INTEG_I_BOOST, bias * INTEG_I_BOOST);
    end else begin
      charge = bias * INTEG_GM_NARROW * sensed;
      charge = `clip(charge, -bias * INTEG_I_NARROW, bias * INTEG_I_NARROW);
    end

    // a positive offset raises VO and cuts the injection
    // The loop waits at its preset drive until the rail is nearly up, because
    // the injection source and the standing sink only run from there.
    if (vddsw < INTEG_VDDSW_ON) begin
      held = INTEG_DRIVE_PRESET;
      drive = held;
      injection = 0.0;
    end else begin
      held = held - charge * STEP / INTEG_C;
      held = `clip(held, INTEG_DRIVE_MIN, INTEG_DRIVE_MAX);
      drive = held - INTEG_RZ * charge;
      drive = `clip(drive, INTEG_DRIVE_MIN, INTEG_DRIVE_MAX);
      injection = INJ_GM * (drive - INJ_DRIVE_ZERO);
      injection = `clip(injection, INJ_MIN, INJ_MAX);
    end
    vo <= vddsw - drive;
    iinj <= injection;
  end

  initial begin
    vo = 0.0;
    iinj = 0.0;
  end

endmodule
