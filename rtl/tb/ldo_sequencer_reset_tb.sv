// LDO sequencer reset test

`timescale 1ns / 1ps

module ldo_sequencer_reset_tb;

  localparam realtime CLOCK_PERIOD = 1000.0;
  localparam realtime SETTLE = 1.0;
  localparam realtime SAMPLE = 50.0;
  localparam int LAST_EDGE = 16;

  logic clk;
  logic pd;
  logic clock_enable = 1'b0;
  logic boost;
  logic ready;

  int checks = 0;
  int failures = 0;
  bit watching = 1'b0;
  string phase = "power-up";

  ldo_sequencer dut (
    .clk   (clk),
    .pd    (pd),
    .boost (boost),
    .ready (ready)
  );

  // Clock
  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_enable) clk = (clk === 1'b1) ? 1'b0 : 1'b1;
  end

  // Count checks and failures
  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // Watch for unknown outputs
  // Every output change and a sample every 50 ns are checked while
  // watching is set, which is from 1 ns after the first reset onwards,
  // except while the test itself corrupts the flip-flops.
  task automatic check_known(input string where);
    check(!$isunknown(boost),
          $sformatf("%s, %s: boost is %b (pd %b, clk %b)", phase, where, boost, pd, clk));
    check(!$isunknown(ready),
          $sformatf("%s, %s: ready is %b (pd %b, clk %b)", phase, where, ready, pd, clk));
  endtask

  always @(boost or ready) begin
    if (watching) begin
      #0;
      check_known("on a change");
    end
  end

  always begin
    #(SAMPLE);
    if (watching) check_known("sampled");
  end

  // Check the reset state shortly after pd rises
  task automatic assert_pd(input string where);
    pd = 1'b1;
    #(SETTLE);
    watching = 1'b1;
    check_known(where);
    check(boost === 1'b1 && ready === 1'b0,
          $sformatf("%s, %s: boost %b and ready %b in reset, expected 1 and 0",
                    phase, where, boost, ready));
  endtask

  // Set every flip-flop unknown
  // The hierarchical names follow the register names in the RTL.
  task automatic corrupt_state();
    watching = 1'b0;
    force dut.sync = 'x;
    force dut.count = 'x;
    force dut.boost_done = 'x;
    force dut.ready_shift = 'x;
    #(SETTLE);
    release dut.sync;
    release dut.count;
    release dut.boost_done;
    release dut.ready_shift;
    #(SETTLE);
    check($isunknown(boost) && $isunknown(ready),
          $sformatf("%s: corrupting the flip-flops left boost %b and ready %b known",
                    phase, boost, ready));
  endtask

  // Release pd mid-cycle and run a number of rising edges
  task automatic run_edges(input int count);
    wait (clk === 1'b0);
    #(CLOCK_PERIOD / 4);
    pd = 1'b0;
    repeat (count) @(posedge clk);
    #(CLOCK_PERIOD / 4);
  endtask

  // Let a sequence run to its end with everything watched
  task automatic run_out(input string where);
    pd = 1'b0;
    repeat (LAST_EDGE + 4) @(posedge clk);
    #(CLOCK_PERIOD / 4);
    check_known(where);
    check(boost === 1'b0 && ready === 1'b1,
          $sformatf("%s, %s: boost %b and ready %b at the end of the sequence",
                    phase, where, boost, ready));
  endtask

  initial begin
    // Power up with pd and the clock unknown
    $display("sequencer_reset_tb: power-up with pd rising, clock unknown");
    #(10.0);
    assert_pd("pd rose from unknown");
    #(3000.0);
    check_known("clock still unknown");

    // Start the clock in reset
    clk = 1'b0;
    clock_enable = 1'b1;
    #(5000.0);
    check_known("clock running in reset");
    run_out("first wake-up");

    // Power up with pd low and pd arriving later
    phase = "power-up with pd low";
    $display("sequencer_reset_tb: %s", phase);
    pd = 1'b0;
    corrupt_state();
    repeat (3) @(posedge clk);
    #(300.0);
    assert_pd("pd rose after power-up");
    #(4000.0);
    run_out("wake-up");

    // Reset in each phase from a running sequence
    for (int count = 0; count <= LAST_EDGE; count++) begin
      phase = $sformatf("reset after %0d edges", count);
      $display("sequencer_reset_tb: %s", phase);
      run_edges(count);
      assert_pd("pd rose");
      #(2500.0);
      run_out("restart");
      #(100.0);
      assert_pd("pd rose after the restart");
    end

    // Reset in each phase from corrupted flip-flops
    for (int count = 0; count <= LAST_EDGE; count++) begin
      phase = $sformatf("reset of unknown state after %0d edges", count);
      $display("sequencer_reset_tb: %s", phase);
      run_edges(count);
      corrupt_state();
      #(200.0);
      assert_pd("pd rose");
      #(2500.0);
      run_out("restart");
      #(100.0);
      assert_pd("pd rose after the restart");
    end

    // Reset with the clock stopped
    phase = "reset with the clock stopped";
    $display("sequencer_reset_tb: %s", phase);
    run_edges(6);
    wait (clk === 1'b0);
    clock_enable = 1'b0;
    corrupt_state();
    assert_pd("pd rose");
    #(10000.0);
    check_known("clock stopped in reset");
    clock_enable = 1'b1;
    run_out("clock restarted");

    // Pulse pd briefly
    phase = "pd pulse of 1 ns";
    $display("sequencer_reset_tb: %s", phase);
    run_edges(8);
    assert_pd("pd pulse");
    pd = 1'b0;
    #(SETTLE);
    check_known("after the pulse");
    run_out("restart");

    // Release pd on a rising edge
    phase = "pd released on a rising edge";
    $display("sequencer_reset_tb: %s", phase);
    assert_pd("pd rose");
    @(posedge clk);
    pd = 1'b0;
    #(SETTLE);
    check_known("after the release");
    run_out("restart");

    // Tally
    phase = "end";
    check(checks > 1000, $sformatf("only %0d checks ran", checks));
    $display("sequencer_reset_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
