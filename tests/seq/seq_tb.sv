`timescale 1ns / 1ps

module seq_tb;

  localparam int N_BOOST = 95;
  localparam int N_HOLD = 10;

  // BOOST falls and READY rises on these rising clock edges after EN rises: two
  // for the synchroniser, the count itself, one for the output flop
  localparam int BOOST_EDGES = N_BOOST + 3;
  localparam int READY_EDGES = N_BOOST + N_HOLD + 3;

  localparam real PERIOD = 8.0;
  localparam real IIN = 20e-6;
  localparam real WAKE_OFFSET_LIMIT = 2e-3;
  localparam real OFFSET_LIMIT = 2e-3;
  localparam real OFFSET_TIME = 5000.0;

  // The model may delay its outputs, so they are compared once the expected
  // levels have held for this long, and glitches are caught by counting edges.
  localparam real SETTLE = 1.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  real iin = IIN;
  logic boost, ready;
  real vdata, vref, outp, outn;

  rx_model receiver (
    .clk(clk), .en(en), .iin(iin), .boost(boost), .ready(ready),
    .vdata(vdata), .vref(vref), .outp(outp), .outn(outn)
  );

  int failures = 0;
  string part = "power-down";

  task automatic fail(input string message);
    failures++;
    if (failures <= 40) $display("FAIL %0.3f ns, %s: %s", $realtime, part, message);
  endtask

  // Every clock edge lies on a multiple of 40 ps, which keeps it off the samples
  // at half nanoseconds and off the EN edges at a quarter.
  real half_period = PERIOD / 2.0;
  bit clock_on = 1'b1;

  always begin
    #(half_period);
    if (clock_on || clk) clk = !clk;
  end

  task automatic stop_clock;
    clock_on = 1'b0;
    wait (!clk);
  endtask

  task automatic start_clock(input real period);
    stop_clock();
    half_period = period / 2.0;
    #(half_period);
    clock_on = 1'b1;
  endtask

  // expected levels
  int edges = 0;
  logic boost_expected, ready_expected;
  realtime changed_at = 0.0;

  always @(posedge clk) if (en) edges++;
  always @(negedge en) edges = 0;

  always_comb begin
    boost_expected = !(en && edges >= BOOST_EDGES);
    ready_expected = en && edges >= READY_EDGES;
  end

  always @(boost_expected or ready_expected) changed_at = $realtime;

  // edge counts, compared at the end of each part
  int boost_edges, ready_edges, boost_expected_edges, ready_expected_edges;

  always @(boost) boost_edges++;
  always @(ready) ready_edges++;
  always @(boost_expected) boost_expected_edges++;
  always @(ready_expected) ready_expected_edges++;

  task automatic begin_part(input string name);
    part = name;
    boost_edges = 0;
    ready_edges = 0;
    boost_expected_edges = 0;
    ready_expected_edges = 0;
  endtask

  task automatic end_part;
    if (boost_edges != boost_expected_edges)
      fail($sformatf("BOOST changed %0d times, expected %0d", boost_edges, boost_expected_edges));
    if (ready_edges != ready_expected_edges)
      fail($sformatf("READY changed %0d times, expected %0d", ready_edges, ready_expected_edges));
  endtask

  // levels, every nanosecond
  initial begin
    #0.5;
    forever begin
      if ($realtime - changed_at >= SETTLE && (boost !== boost_expected || ready !== ready_expected))
        fail($sformatf("BOOST %b READY %b, expected %b %b after %0d clock edges",
                       boost, ready, boost_expected, ready_expected, edges));
      #1.0;
    end
  end

  // EN edges
  task automatic to_quarter;
    realtime now = $realtime;
    realtime next = $floor(now) + 0.25;
    if (next < now) next += 1.0;
    #(next - now);
  endtask

  task automatic set_en(input logic level);
    to_quarter();
    en = level;
  endtask

  task automatic after_edges(input int count);
    repeat (count) @(posedge clk);
    #1.5;
  endtask

  // A pulse starts after a rising clock edge, at the phase that keeps both of
  // its edges furthest from the next rising edges.
  function automatic real pulse_phase(input real width);
    real best = 1.25;
    real best_margin = 0.0;
    for (real phase = 1.25; phase < PERIOD - 1.0; phase += 1.0) begin
      real end_phase = phase + width - PERIOD * $floor((phase + width) / PERIOD);
      real margin = phase;
      if (PERIOD - phase < margin) margin = PERIOD - phase;
      if (end_phase < margin) margin = end_phase;
      if (PERIOD - end_phase < margin) margin = PERIOD - end_phase;
      if (margin > best_margin) begin
        best = phase;
        best_margin = margin;
      end
    end
    return best;
  endfunction

  task automatic pulse(input logic level, input real width);
    @(posedge clk);
    #(pulse_phase(width));
    en = level;
    #(width);
    en = !level;
  endtask

  // offset at READY and at 5 us
  real offset_ready, offset_late;
  realtime ready_at = -1.0;
  realtime en_rose_at;

  always @(posedge ready)
    if (part == "wake-up" && ready_at < 0.0) begin
      ready_at = $realtime;
      offset_ready = vdata - vref;
    end

  task automatic check_offset;
`ifdef RX_STAND_IN
    fail("offset at READY not checked, the stand-in has no receiver");
`else
    if (ready_at < 0.0) begin
      fail("READY never rose, offset at READY not measured");
    end else begin
      $display("offset: %0.4f mV at READY (%0.1f ns after EN), %0.4f mV at %0.0f ns",
               offset_ready * 1e3, ready_at - en_rose_at, offset_late * 1e3, OFFSET_TIME);
      if (offset_ready != offset_ready || offset_late != offset_late)
        fail("offset is not a number");
      if (offset_ready > OFFSET_LIMIT || offset_ready < -OFFSET_LIMIT)
        fail($sformatf("offset at READY %0.4f mV", offset_ready * 1e3));
      if (offset_ready - offset_late > WAKE_OFFSET_LIMIT || offset_late - offset_ready > WAKE_OFFSET_LIMIT)
        fail($sformatf("offset moved %0.4f mV from READY to %0.0f ns",
                       (offset_late - offset_ready) * 1e3, OFFSET_TIME));
    end
`endif
  endtask

  // one wake-up followed by EN falling at a chosen edge count
  task automatic wake(input int fall_after);
    set_en(1'b1);
    after_edges(fall_after);
    set_en(1'b0);
    #200;
  endtask

  real low_glitches[3] = '{5.0, 20.0, 100.0};
  real high_glitches[2] = '{30.0, 300.0};

  initial begin
    real width;

    #0.1;
    begin_part("power-down");
    #100;
    end_part();

    // normal wake-up under 20 uA
    begin_part("wake-up");
    set_en(1'b1);
    en_rose_at = $realtime;
    #(OFFSET_TIME - $realtime);
    offset_late = vdata - vref;
    set_en(1'b0);
    #200;
    end_part();
    check_offset();

    // low glitches on a ready receiver, each followed by a whole wake-up
    foreach (low_glitches[index]) begin
      width = low_glitches[index];
      begin_part($sformatf("low glitch of %0.0f ns", width));
      set_en(1'b1);
      after_edges(READY_EDGES + 10);
      pulse(1'b0, width);
      after_edges(READY_EDGES + 10);
      set_en(1'b0);
      #200;
      end_part();
    end

    // high glitches in power-down
    foreach (high_glitches[index]) begin
      width = high_glitches[index];
      begin_part($sformatf("high glitch of %0.0f ns", width));
      pulse(1'b1, width);
      #500;
      end_part();
    end

    // EN falling in boost, in the hold and after READY
    begin_part("EN falling during boost");
    wake(N_BOOST / 2);
    end_part();
    begin_part("EN falling during the hold");
    wake(BOOST_EDGES + N_HOLD / 2);
    end_part();
    begin_part("EN falling after READY");
    wake(READY_EDGES + 20);
    end_part();

    // no clock, then the clock starting with EN high
    begin_part("no clock");
    stop_clock();
    #100;
    set_en(1'b1);
    #2000;
    set_en(1'b0);
    #100;
    set_en(1'b1);
    #500;
    end_part();
    begin_part("clock starting with EN high");
    start_clock(PERIOD);
    after_edges(READY_EDGES + 20);
    set_en(1'b0);
    #200;
    end_part();

    // clock 1 % fast and 1 % slow
    begin_part("clock 1 % fast");
    start_clock(PERIOD * 0.99);
    wake(READY_EDGES + 20);
    end_part();
    begin_part("clock 1 % slow");
    start_clock(PERIOD * 1.01);
    wake(READY_EDGES + 20);
    end_part();

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
