`timescale 1ps / 1ps

module rx_model (
  input  logic clk,
  input  logic en,
  input  real  iin,
  output logic boost,
  output logic ready,
  output real  vdata,
  output real  vref,
  output real  outp,
  output real  outn
);

  // every block advances on the same fixed step of 20 ps
  localparam int STEP_PS = 20;
  localparam real STEP = STEP_PS * 1e-12;

  logic tick = 1'b0;
  always #(STEP_PS) tick = !tick;

  real vbn, vddsw, vo, iinj;

  seq #(.N_BOOST(95), .N_HOLD(10)) sequencer (
    .clk(clk), .en(en), .boost(boost), .ready(ready)
  );

  bias_model #(.STEP(STEP)) bias (
    .tick(tick), .en(en), .vbn(vbn), .vddsw(vddsw)
  );

  tia_model #(.STEP(STEP)) tia (
    .tick(tick), .vddsw(vddsw), .iin(iin), .iinj(iinj), .vdata(vdata), .vref(vref)
  );

  integ_model #(.STEP(STEP)) integ (
    .tick(tick), .boost(boost), .vddsw(vddsw), .vbn(vbn), .vdata(vdata), .vref(vref), .vo(vo), .iinj(iinj)
  );

  // VREF on the positive input, so light drives OUTP high
  lim_model #(.STEP(STEP)) lim (
    .tick(tick), .vddsw(vddsw), .inp(vref), .inn(vdata), .outp(outp), .outn(outn)
  );

endmodule
