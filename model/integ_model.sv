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

  // drive is the injection source's gate below the rail, VDDSW - VO
  real drive = INTEG_DRIVE_PRESET;
  real sensed = 0.0;
  real charge, injection;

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
    // The loop is held at its preset until the rail is nearly up, because the
    // source and the sink only run from there.
    if (vddsw < INTEG_VDDSW_ON) begin
      drive = INTEG_DRIVE_PRESET;
      injection = 0.0;
    end else begin
      drive = drive - charge * STEP / INTEG_C;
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
