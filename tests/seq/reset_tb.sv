`timescale 1ns / 1ps

module reset_tb;

  // EN is low from its declaration, as d_cosim sets it before any process waits
  logic en = 1'b0;
  logic clk = 1'b0;
  logic still_clk = 1'b0;
  logic boost, ready, still_boost, still_ready;
  logic [3:0] outputs;
  int unknown_outputs = 0;
  int samples = 0;

  seq clocked (.clk(clk), .en(en), .boost(boost), .ready(ready));
  seq unclocked (.clk(still_clk), .en(en), .boost(still_boost), .ready(still_ready));

  always #4 clk = ~clk;

  // power-down, a whole wake-up, power-down again
  initial begin
    #300.25 en = 1'b1;
    #1500 en = 1'b0;
    #300 $display("samples: %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  // every nanosecond from the first, off the clock edges
  initial begin
    #0.5;
    forever begin
      outputs = {boost, ready, still_boost, still_ready};
      for (int bit_index = 0; bit_index < 4; bit_index++)
        if ($isunknown(outputs[bit_index])) begin
          unknown_outputs++;
          $display("unknown output at %0.2f ns: boost %b ready %b, without clock boost %b ready %b",
                   $realtime, boost, ready, still_boost, still_ready);
        end
      samples++;
      #1;
    end
  end

endmodule
