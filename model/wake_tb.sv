`timescale 1ps / 1ps

module wake_tb;

  // EN at 100 ns and a constant light, as in the transistors' wake-up
  parameter real LIGHT = 20e-6;
  parameter string RECORD = "wake.txt";
  localparam longint EN_AT = 100_000;
  localparam longint STOP = 5_200_000;
  localparam longint SAMPLE = 1_000;

  logic clk = 1'b0, en = 1'b0;
  logic boost, ready;
  real iin = LIGHT;
  real vdata, vref, outp, outn;
  integer record;
  longint t_ready = -1, t_narrow = -1;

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
  always @(negedge boost) if (en && t_narrow < 0) t_narrow = $time;

  initial begin
    record = $fopen(RECORD, "w");
    if (record == 0) $fatal(1, "cannot write %s", RECORD);
    while ($time <= STOP) begin
      $fdisplay(record, "%.6e %.9e", $realtime * 1e-12, vdata - vref);
      #(SAMPLE);
    end
    $fclose(record);
    if (t_ready < 0) $fatal(1, "READY never rose");
    $display("model_t_ready_ns = %.3f", (t_ready - EN_AT) / 1000.0);
    $display("model_t_narrow_ns = %.3f", (t_narrow - EN_AT) / 1000.0);
    $display("model_offset_end_mv = %.4f", 1e3 * (vdata - vref));
    $finish;
  end

endmodule
