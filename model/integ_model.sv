`timescale 1ps / 1ps
`include "model.svh"

module integ_model #(
  parameter real STEP = 20e-12
) (
  input  logic tick,
  input  logic boost,
  input  real  vddsw,
  input  real  vdata,
  input  real  vref,
  output real  vo,
  output real  iinj
);

  `include "params.svh"

  localparam real AIN = 1.0 - $exp(-STEP / INTEG_TAU_IN);

  // VO is held on the Miller capacitor against ground, and the injection source
  // sees it as a gate drive below the rail, so a rail still rising adds injection.
  real held = 0.0;
  real sensed = 0.0;
  real charge, drive, injection;

  always @(tick) begin
    sensed = sensed + AIN * (vdata - vref - sensed);

    // transconductor into the Miller capacitor, boost or narrow
    if (boost) begin
      charge = INTEG_GM_BOOST * sensed;
      charge = `clip(charge, -INTEG_I_BOOST, INTEG_I_BOOST);
    end else begin
      charge = INTEG_GM_NARROW * sensed;
      charge = `clip(charge, -INTEG_I_NARROW, INTEG_I_NARROW);
    end

    // a positive offset raises VO and cuts the injection
    // The loop waits at its preset drive until the rail is nearly up, because
    // the injection source and the standing sink only run from there.
    if (vddsw < INTEG_VDDSW_ON) begin
      held = INTEG_VDDSW_ON - INTEG_DRIVE_PRESET;
      drive = INTEG_DRIVE_PRESET;
      injection = 0.0;
    end else begin
      held = held + charge * STEP / INTEG_C;
      held = `clip(held, vddsw - INTEG_DRIVE_MAX, vddsw - INTEG_DRIVE_MIN);
      drive = vddsw - held - INTEG_RZ * charge;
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
