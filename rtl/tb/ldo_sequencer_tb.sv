// LDO sequencer testbench

`timescale 1ns / 1ps

module ldo_sequencer_tb;

  localparam realtime CLOCK_PERIOD = 1000.0;
  localparam int SYNC_EDGES = 2;
  localparam int BOOST_EDGES = 10;
  localparam int READY_EDGES = 2;
  localparam int BOOST_FALL_EDGE = SYNC_EDGES + BOOST_EDGES;
  localparam int READY_RISE_EDGE = BOOST_FALL_EDGE + READY_EDGES;
  localparam realtime READY_EARLIEST = 13000.0;
  localparam realtime READY_LATEST = 15000.0;
  localparam realtime SETTLE = 1.0;
  localparam realtime STALL = 50000.0;

  // Regulator model
  // vout slews at Itail/CC and then settles with the loop's time constant
  // 1/GBW. Boost doubles the tail, and with the pair in weak inversion it
  // doubles gm1 as well. Slews are in V/ns and time constants in ns.
  localparam real VOUT_TARGET = 1.2;
  localparam real VOUT_TOLERANCE = 0.02 * VOUT_TARGET;
  localparam real SLEW_BOOST = 0.4e-3;
  localparam real SLEW_NORMAL = 0.2e-3;
  localparam real TAU_BOOST = 200.0;
  localparam real TAU_NORMAL = 400.0;
  localparam real TAU_DISCHARGE = 1000.0;
  localparam realtime MODEL_STEP = 10.0;

  logic clk = 1'b0;
  logic pd;
  logic clock_enable = 1'b0;
  logic boost;
  logic ready;

  int checks = 0;
  int failures = 0;

  ldo_sequencer dut (
    .clk   (clk),
    .pd    (pd),
    .boost (boost),
    .ready (ready)
  );

  // Clock
  always begin
    #(CLOCK_PERIOD / 2);
    if (clock_enable) clk = !clk;
  end

  // Regulator
  real vout = 0.0;
  real step;
  always begin
    #(MODEL_STEP);
    if (pd !== 1'b0) begin
      vout = vout - vout * MODEL_STEP / TAU_DISCHARGE;
    end else if (boost === 1'b1) begin
      step = (VOUT_TARGET - vout) * MODEL_STEP / TAU_BOOST;
      vout = vout + ((step < SLEW_BOOST * MODEL_STEP) ? step : SLEW_BOOST * MODEL_STEP);
    end else begin
      step = (VOUT_TARGET - vout) * MODEL_STEP / TAU_NORMAL;
      vout = vout + ((step < SLEW_NORMAL * MODEL_STEP) ? step : SLEW_NORMAL * MODEL_STEP);
    end
  end

  // Count checks and failures
  task automatic check(input bit condition, input string message);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    end
  endtask

  // Reference model
  // edges counts rising clock edges since pd last fell, and the expected
  // outputs follow from it alone.
  int edges = 0;
  realtime release_time = 0.0;
  realtime last_event = 0.0;
  bit timed = 1'b0;
  int boost_fall_edges = -1;
  int ready_rises = 0;
  int timed_rises = 0;
  realtime earliest_ready = 1.0e9;
  realtime latest_ready = 0.0;
  int releases = 0;
  string phase = "power-up";

  function automatic bit expected_boost();
    return (pd === 1'b1) || (edges < BOOST_FALL_EDGE);
  endfunction

  function automatic bit expected_ready();
    return (pd === 1'b0) && (edges >= READY_RISE_EDGE);
  endfunction

  task automatic compare(input string where);
    check(boost === expected_boost(),
          $sformatf("%s, %s, %0d edges: boost is %b, expected %b",
                    phase, where, edges, boost, expected_boost()));
    check(ready === expected_ready(),
          $sformatf("%s, %s, %0d edges: ready is %b, expected %b",
                    phase, where, edges, ready, expected_ready()));
  endtask

  // Follow pd
  always @(pd) begin
    last_event = $realtime;
    if (pd === 1'b0) begin
      edges = 0;
      release_time = $realtime;
      boost_fall_edges = -1;
      releases++;
    end
    #(SETTLE);
    compare(pd === 1'b1 ? "after pd rose" : "after pd fell");
  end

  // Follow the clock
  always @(posedge clk) begin
    last_event = $realtime;
    if (pd === 1'b0 && edges < 1000) edges++;
    #(SETTLE);
    compare("after a rising edge");
  end

  // Sample between edges
  always @(negedge clk) compare("at a falling edge");

  // Watch boost
  always @(boost) begin
    check($realtime - last_event <= SETTLE,
          $sformatf("%s: boost moved to %b with no clock or pd edge before it",
                    phase, boost));
    if (boost === 1'b0 && pd === 1'b0) begin
      boost_fall_edges = edges;
      check(edges - SYNC_EDGES == BOOST_EDGES,
            $sformatf("%s: boost was high for %0d cycles after the synchroniser, expected %0d",
                      phase, edges - SYNC_EDGES, BOOST_EDGES));
    end
  end

  // Watch ready
  always @(ready) begin
    check($realtime - last_event <= SETTLE,
          $sformatf("%s: ready moved to %b with no clock or pd edge before it",
                    phase, ready));
    if (ready === 1'b1) begin
      ready_rises++;
      check(boost_fall_edges >= 0 && edges - boost_fall_edges == READY_EDGES,
            $sformatf("%s: ready rose %0d cycles after boost fell, expected %0d",
                      phase, edges - boost_fall_edges, READY_EDGES));
      check(vout >= VOUT_TARGET - VOUT_TOLERANCE && vout <= VOUT_TARGET + VOUT_TOLERANCE,
            $sformatf("%s: ready rose with vout at %0.4f V, outside 2 %% of %0.1f V",
                      phase, vout, VOUT_TARGET));
      if (timed) begin
        timed_rises++;
        if ($realtime - release_time < earliest_ready) earliest_ready = $realtime - release_time;
        if ($realtime - release_time > latest_ready) latest_ready = $realtime - release_time;
        check($realtime - release_time >= READY_EARLIEST && $realtime - release_time <= READY_LATEST,
              $sformatf("%s: ready rose %0.3f us after pd fell, expected 13 to 15 us",
                        phase, ($realtime - release_time) / 1000.0));
      end
    end
  end

  // Wait for rising edges
  task automatic wait_edges(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Release pd a given time after a rising edge
  task automatic release_after_edge(input realtime delay);
    @(posedge clk);
    #(delay);
    pd = 1'b0;
  endtask

  // Run one whole sequence and check its end
  task automatic finish_sequence(input string name);
    int rises_before;
    rises_before = ready_rises;
    #(SETTLE);
    while (edges < READY_RISE_EDGE + 4) begin
      @(posedge clk);
      #(SETTLE);
    end
    #(CLOCK_PERIOD / 4);
    check(boost === 1'b0 && ready === 1'b1,
          $sformatf("%s: sequence did not finish (boost %b, ready %b)", name, boost, ready));
    check(ready_rises == rises_before + 1,
          $sformatf("%s: ready rose %0d times, expected once", name, ready_rises - rises_before));
  endtask

  // Hold pd and check the reset state
  task automatic pulse_pd(input realtime width, input string name);
    pd = 1'b1;
    #(SETTLE);
    check(boost === 1'b1 && ready === 1'b0,
          $sformatf("%s: pd did not reset the outputs at once (boost %b, ready %b)",
                    name, boost, ready));
    #(width - SETTLE);
    check(boost === 1'b1 && ready === 1'b0,
          $sformatf("%s: outputs left reset while pd was high (boost %b, ready %b)",
                    name, boost, ready));
  endtask

  // Check that outputs hold while the clock is stopped
  task automatic stall(input bit level, input bit boost_level, input bit ready_level,
                       input string name);
    wait (clk === level);
    clock_enable = 1'b0;
    repeat (10) begin
      #(STALL / 10);
      check(boost === boost_level && ready === ready_level,
            $sformatf("%s: with the clock stopped %s, boost %b and ready %b, expected %b and %b",
                      name, level ? "high" : "low", boost, ready, boost_level, ready_level));
    end
    #(CLOCK_PERIOD / 4);
    clock_enable = 1'b1;
  endtask

  initial begin
    int expected_rises;
    realtime phases[3];
    realtime widths[2];

    expected_rises = 0;
    phases = '{100.0, 450.0, 900.0};
    widths = '{200.0, 3000.0};

    // Power up in power-down with the clock running
    $display("sequencer_tb: power-up");
    #(20.0);
    pd = 1'b1;
    clock_enable = 1'b1;
    #(5000.0);

    // Wake up at three clock phases
    timed = 1'b1;
    foreach (phases[index]) begin
      phase = $sformatf("wake-up %0.0f ns after an edge", phases[index]);
      $display("sequencer_tb: %s", phase);
      release_after_edge(phases[index]);
      finish_sequence(phase);
      expected_rises++;
      check(vout >= VOUT_TARGET - VOUT_TOLERANCE,
            $sformatf("%s: vout %0.4f V after wake-up", phase, vout));
      pulse_pd(5000.0, phase);
    end

    // Assert pd in every state and restart
    for (int count = 0; count <= READY_RISE_EDGE + 1; count++) begin
      foreach (widths[index]) begin
        phase = $sformatf("pd of %0.0f ns after %0d edges", widths[index], count);
        $display("sequencer_tb: %s", phase);
        release_after_edge(300.0);
        wait_edges(count);
        #(400.0);
        if (count >= READY_RISE_EDGE) expected_rises++;
        pulse_pd(widths[index], phase);
        phase = {phase, ", restart"};
        pd = 1'b0;
        finish_sequence(phase);
        expected_rises++;
        pulse_pd(2000.0, phase);
      end
    end

    // Stop the clock before the first edge
    timed = 1'b0;
    phase = "clock stopped low from wake-up";
    $display("sequencer_tb: %s", phase);
    release_after_edge(700.0);
    stall(1'b0, 1'b1, 1'b0, phase);
    finish_sequence(phase);
    expected_rises++;
    pulse_pd(2000.0, phase);

    phase = "clock stopped high from wake-up";
    $display("sequencer_tb: %s", phase);
    release_after_edge(200.0);
    stall(1'b1, 1'b1, 1'b0, phase);
    finish_sequence(phase);
    expected_rises++;
    pulse_pd(2000.0, phase);

    // Stop the clock during the count
    phase = "clock stopped during the count";
    $display("sequencer_tb: %s", phase);
    release_after_edge(300.0);
    wait_edges(SYNC_EDGES + 4);
    stall(1'b0, 1'b1, 1'b0, phase);
    finish_sequence(phase);
    expected_rises++;
    pulse_pd(2000.0, phase);

    // Stop the clock between boost and ready
    phase = "clock stopped between boost and ready";
    $display("sequencer_tb: %s", phase);
    release_after_edge(300.0);
    wait_edges(BOOST_FALL_EDGE + 1);
    stall(1'b0, 1'b0, 1'b0, phase);
    finish_sequence(phase);
    expected_rises++;

    // Assert pd long after ready and wake up again
    timed = 1'b1;
    phase = "pd after a long run";
    $display("sequencer_tb: %s", phase);
    pulse_pd(2000.0, phase);
    release_after_edge(300.0);
    finish_sequence(phase);
    expected_rises++;
    wait_edges(40);
    pulse_pd(10000.0, phase);
    check(vout < 0.01,
          $sformatf("%s: model vout %0.4f V not discharged in power-down", phase, vout));
    phase = "wake-up from a discharged output";
    release_after_edge(600.0);
    finish_sequence(phase);
    expected_rises++;
    pulse_pd(2000.0, phase);

    // Tally
    phase = "end";
    check(ready_rises == expected_rises,
          $sformatf("ready rose %0d times, expected %0d", ready_rises, expected_rises));
    check(releases > 0 && checks > 1000,
          $sformatf("only %0d releases of pd and %0d checks ran", releases, checks));
    $display("sequencer_tb: %0d releases of pd, %0d ready rises", releases, ready_rises);
    $display("sequencer_tb: ready rose %0.3f to %0.3f us after pd fell in %0d timed wake-ups",
             earliest_ready / 1000.0, latest_ready / 1000.0, timed_rises);
    $display("sequencer_tb: %0d checks, %0d failures", checks, failures);
    $finish;
  end

endmodule
