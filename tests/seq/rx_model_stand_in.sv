`timescale 1ns / 1ps

// Stand-in for rx_model with its ports and sequencer only. It runs the bench's
// sequencer checks where model/rx_model.sv is absent, and the bench counts its
// offset check as failed.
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

  seq #(.N_BOOST(95), .N_HOLD(10)) sequencer (
    .clk(clk), .en(en), .boost(boost), .ready(ready)
  );

  assign vdata = 0.0;
  assign vref = 0.0;
  assign outp = 0.0;
  assign outn = 0.0;

endmodule
