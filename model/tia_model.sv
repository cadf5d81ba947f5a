`timescale 1ps / 1ps

module tia_model #(
  parameter real STEP = 20e-12
) (
  input  logic tick,
  input  real  vddsw,
  input  real  iin,
  input  real  iinj,
  output real  vdata,
  output real  vref
);

  `include "params.svh"

  localparam real A1 = 1.0 - $exp(-STEP / TIA_TAU1);
  localparam real A2 = 1.0 - $exp(-STEP / TIA_TAU2);
  localparam real AREF = 1.0 - $exp(-STEP / TIA_TAU_REF);

  real signal_level, dummy_level;
  real signal_pole = 0.0, signal_out = 0.0;
  real dummy_pole = 0.0, dummy_out = 0.0, filter = 0.0;

  // each output follows the rail up until it reaches its own level
  always @(tick) begin
    signal_level = TIA_VDARK - TIA_RT * iin;
    dummy_level = TIA_VDARK - TIA_RT * iinj;
    if (vddsw < signal_level) signal_level = vddsw;
    if (vddsw < dummy_level) dummy_level = vddsw;

    // two real poles, then the VREF low-pass
    signal_pole = signal_pole + A1 * (signal_level - signal_pole);
    signal_out = signal_out + A2 * (signal_pole - signal_out);
    dummy_pole = dummy_pole + A1 * (dummy_level - dummy_pole);
    dummy_out = dummy_out + A2 * (dummy_pole - dummy_out);
    filter = filter + AREF * (dummy_out - filter);
    vdata <= signal_out;
    vref <= filter;
  end

  initial begin
    vdata = 0.0;
    vref = 0.0;
  end

endmodule
