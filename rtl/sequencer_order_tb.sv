`timescale 1ns / 1ps

// Order check of the sequencer's lock and stop: launch and reference edges of LOCK and ACQUIRE,
// READY, the detector release, TRIM, and a one-cycle STOP on each of the first three ACQUIRE
// edges. Run with `iverilog -g2012 -s sequencer_order_tb rtl/sequencer_order_tb.sv rtl/sequencer.sv`.
module sequencer_order_tb;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, stop = 1'b0, trim = 1'b0;
  logic launch_en, ref_en, detector_reset, preset_en, ready;
  int   failures = 0;

  sequencer dut (
      .clk           (clk),
      .rst_n         (rst_n),
      .en            (en),
      .stop          (stop),
      .trim          (trim),
      .launch_en     (launch_en),
      .ref_en        (ref_en),
      .detector_reset(detector_reset),
      .preset_en     (preset_en),
      .ready         (ready)
  );

  always #16 clk = !clk;

  // edges gated through the launch and reference clock gates, latched while the clock is low
  int edge_count = 0;
  logic launched_edge, referenced_edge;
  always @(posedge clk) begin
    launched_edge   = launch_en;
    referenced_edge = ref_en;
    edge_count++;
  end

  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, message);
    end
  endtask

  // edges from the first rising edge of LOCK: returns the launch pattern and READY's edge
  task automatic run_lock(output string pattern, output int ready_edge);
    pattern = "";
    ready_edge = -1;
    for (int cycle = 0; cycle < 20 && ready_edge < 0; cycle++) begin
      @(posedge clk);
      #1;
      pattern = {pattern, launched_edge ? "L" : "."};
      if (ready) ready_edge = cycle;
    end
  endtask

  task automatic wake();
    en = 1'b0;
    repeat (2) @(posedge clk);
    #2 en = 1'b1;
    wait (dut.state == dut.LOCK);
  endtask

  string pattern;
  int ready_edge;
  int launches;

  initial begin
    #5 rst_n = 1'b1;

    // coarse part on alternate edges, fine part on every edge, READY after the fine part
    wake();
    run_lock(pattern, ready_edge);
    $display("LOCK launches from the first edge: %s, READY on edge %0d", pattern, ready_edge);
    check(pattern == "L.L.L.LLLLLLL", "launch pattern of LOCK");
    check(ready_edge == dut.COARSE_CYCLES + dut.FINE_CYCLES - 1, "READY at the end of the fine part");
    check(!detector_reset, "detector released in LOCK");

    // a one-cycle STOP on each of the first three ACQUIRE edges, each from a fresh wake
    for (int stop_edge = 0; stop_edge < 3; stop_edge++) begin
      wake();
      wait (ready);
      #4 launches = 0;
      for (int cycle = 0; cycle < 6; cycle++) begin
        if (cycle == stop_edge) stop = 1'b1;
        @(posedge clk);
        #1;
        if (launched_edge) launches++;
        #3 stop = 1'b0;
      end
      $display("STOP on ACQUIRE edge %0d: %0d waves, state %s, READY %b", stop_edge, launches,
               dut.state.name(), ready);
      check(dut.state == dut.DRAIN || dut.state == dut.READ, "STOP taken");
      check(launches == 3, "three ACQUIRE waves");
      check(!ready, "READY low after STOP");
    end

    // the return from READ runs the same LOCK
    wait (dut.state == dut.LOCK);
    run_lock(pattern, ready_edge);
    $display("LOCK after READ: %s, READY on edge %0d", pattern, ready_edge);
    check(pattern == "L.L.L.LLLLLLL", "launch pattern of the LOCK after READ");

    // TRIM holds the coarse part and READY low, and the count starts again when it drops
    trim = 1'b1;
    wake();
    repeat (30) begin
      @(posedge clk);
      #1;
      check(!ready, "READY low in TRIM");
      check(preset_en || $time < 100, "preset on in TRIM");
    end
    run_lock(pattern, ready_edge);
    $display("LOCK in TRIM: %s", pattern);
    check(pattern == "L.L.L.L.L.L.L.L.L.L." || pattern == ".L.L.L.L.L.L.L.L.L.L", "alternate launches in TRIM");
    @(negedge clk);
    trim = 1'b0;
    run_lock(pattern, ready_edge);
    $display("LOCK after TRIM drops: %s, READY on edge %0d", pattern, ready_edge);
    check(ready_edge == dut.COARSE_CYCLES + dut.FINE_CYCLES - 1, "a whole LOCK after TRIM drops");

    if (failures == 0) $display("ORDER CHECK PASS");
    else $display("ORDER CHECK FAIL: %0d", failures);
    $finish;
  end

endmodule
