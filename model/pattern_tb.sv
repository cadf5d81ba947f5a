`timescale 1ps / 1ps

module pattern_tb;

  // light of AVERAGE +/- AMPLITUDE/2 carrying bits.txt from START, 100 ps edges
  parameter int COUNT = 127;
  parameter real AVERAGE = 20e-6;
  parameter real AMPLITUDE = 10e-6;
  parameter longint START = 1_200_000;
  parameter longint UI = 800;
  parameter longint EDGE = 100;
  parameter longint SAMPLE = 50;
  localparam longint EN_AT = 100_000;

  logic clk = 1'b0, en = 1'b0;
  logic boost, ready;
  real iin = AVERAGE;
  real vdata, vref, outp, outn;
  logic bits [COUNT];
  integer record;
  longint t_ready = -1;

  rx_model receiver (.*);

  initial begin
    #2000;
    forever begin
      clk = 1'b1;
      #4000 clk = 1'b0;
      #4000;
    end
  end

  initial #(EN_AT) en = 1'b1;
  always @(posedge ready) if (t_ready < 0) t_ready = $time;

  // linear edges between the levels, as the transistor benches' PWL source
  initial begin
    real from, to;
    $readmemb("bits.txt", bits);
    #(START);
    for (int k = 0; k < COUNT; k++) begin
      if (bits[k] === 1'bx) $fatal(1, "bits.txt holds fewer than %0d bits", COUNT);
      from = iin;
      to = bits[k] ? AVERAGE + 0.5 * AMPLITUDE : AVERAGE - 0.5 * AMPLITUDE;
      for (longint t = 0; t < EDGE; t += 20) begin
        iin = from + (to - from) * t / EDGE;
        #20;
      end
      iin = to;
      #(UI - EDGE);
    end
  end

  initial begin
    record = $fopen("eye.txt", "w");
    if (record == 0) $fatal(1, "cannot write eye.txt");
    #(START - 10 * UI);
    repeat ((COUNT + 20) * UI / SAMPLE) begin
      $fdisplay(record, "%.6e %.6e", $realtime * 1e-12, outp - outn);
      #(SAMPLE);
    end
    $fclose(record);
    if (t_ready < 0) $fatal(1, "READY never rose");
    $display("ready_ns = %.3f", (t_ready - EN_AT) / 1000.0);
    $finish;
  end

endmodule
