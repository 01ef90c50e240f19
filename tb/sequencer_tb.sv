// Sequencer self-checking testbench

`timescale 1ns / 1ps

module sequencer_tb;

  parameter int START_CYCLES     = 64;
  parameter int PRECHARGE_CYCLES = 2;
  parameter int SETTLE_CYCLES    = 1;
  parameter int RANDOM_CYCLES    = 4000;
  parameter int SEED             = 1234;

  localparam int READY_STEP  = PRECHARGE_CYCLES + SETTLE_CYCLES;
  localparam int ACTIVE_EDGE = START_CYCLES - PRECHARGE_CYCLES;
  localparam int MAX_EDGES   = 100000;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [1:0] mode = 2'b00;

  logic bias_en, rf_en, precharge, ready;
  logic model_bias_en, model_rf_en, model_precharge, model_ready;

  // Design and reference model
`ifdef GATE_LEVEL
  sequencer dut (
`else
  sequencer #(
    .START_CYCLES    (START_CYCLES),
    .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
    .SETTLE_CYCLES   (SETTLE_CYCLES)
  ) dut (
`endif
    .clk      (clk),
    .rst_n    (rst_n),
    .mode     (mode),
    .bias_en  (bias_en),
    .rf_en    (rf_en),
    .precharge(precharge),
    .ready    (ready)
  );

  sequencer_model #(
    .START_CYCLES    (START_CYCLES),
    .PRECHARGE_CYCLES(PRECHARGE_CYCLES),
    .SETTLE_CYCLES   (SETTLE_CYCLES)
  ) model (
    .clk      (clk),
    .rst_n    (rst_n),
    .mode     (mode),
    .bias_en  (model_bias_en),
    .rf_en    (model_rf_en),
    .precharge(model_precharge),
    .ready    (model_ready)
  );

  // 50 MHz clock
  always #10 clk = ~clk;

  int failures = 0;
  int edge_index = -1;
  int scenarios = 0;
  string scenario = "start";

  // Outputs after each edge, sampled mid-period
  logic [3:0] history [0:MAX_EDGES-1];
  int bias_rise = 0;
  int active_rise = 0;
  int ready_rises = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 30)
      $display("FAIL at %0.1f ns, edge %0d, %s: %s", $realtime, edge_index, scenario, what);
  endtask

  always @(posedge clk) edge_index++;

  // Compare with the model and check the timing rules
  always @(negedge clk) begin
    logic [3:0] now;
    logic [3:0] previous;
    int since_bias;
    int since_active;
    bit wait_window;

    now = {bias_en, rf_en, precharge, ready};
    if (edge_index >= 0 && edge_index < MAX_EDGES) history[edge_index] = now;

    if (now !== {model_bias_en, model_rf_en, model_precharge, model_ready})
      fail($sformatf("bias_en rf_en precharge ready = %b, model %b", now,
                     {model_bias_en, model_rf_en, model_precharge, model_ready}));

    previous = (edge_index > 0) ? history[edge_index - 1] : 4'b0000;
    if (!previous[3] && bias_en) bias_rise = edge_index;
    if (!previous[2] && rf_en) active_rise = edge_index;
    if (!previous[0] && ready) ready_rises++;
    since_bias = edge_index - bias_rise;
    since_active = edge_index - active_rise;
    wait_window = since_bias >= ACTIVE_EDGE && since_bias < START_CYCLES;

    if (rf_en && !bias_en) fail("rf_en high without bias_en");
    if (ready && !rf_en) fail("ready high without rf_en");
    if (precharge && !bias_en) fail("precharge high without bias_en");
    if (ready && since_bias < START_CYCLES + SETTLE_CYCLES)
      fail($sformatf("ready high %0d edges after bias_en rose", since_bias));
    if (rf_en && since_bias < ACTIVE_EDGE)
      fail($sformatf("rf_en high %0d edges after bias_en rose", since_bias));
    if (bias_en && !rf_en && precharge !== wait_window)
      fail($sformatf("precharge %b outside the active sequence, %0d edges after bias_en rose", precharge, since_bias));
    if (rf_en && since_active < PRECHARGE_CYCLES && !precharge)
      fail($sformatf("precharge low %0d edges after rf_en rose", since_active));
    if (rf_en && since_active == PRECHARGE_CYCLES && precharge)
      fail($sformatf("precharge still high %0d edges after rf_en rose", since_active));
    if (rf_en && ready !== (since_active >= READY_STEP))
      fail($sformatf("ready is %b %0d edges after rf_en rose", ready, since_active));
  end

  // Stimulus steps, each ending 0.5 ns after a rising edge
  task automatic step(input int edges);
    repeat (edges) @(posedge clk);
    #0.5;
  endtask

  // Edge that will sample the mode set now
  function automatic int next_edge();
    return edge_index + 1;
  endfunction

  task automatic set_mode(input logic [1:0] next_mode);
    mode = next_mode;
  endtask

  task automatic sleep();
    set_mode(2'b00);
    step(3);
  endtask

  task automatic expect_at(input int at_edge, input int bit_index, input logic value, input string what);
    if (history[at_edge][bit_index] !== value)
      fail($sformatf("%s is %b after edge %0d, expected %b", what, history[at_edge][bit_index], at_edge, value));
  endtask

  // Rise or fall on exactly the given edge
  task automatic expect_rise(input int at_edge, input int bit_index, input string what);
    expect_at(at_edge - 1, bit_index, 1'b0, what);
    expect_at(at_edge, bit_index, 1'b1, what);
  endtask

  task automatic expect_fall(input int at_edge, input int bit_index, input string what);
    expect_at(at_edge - 1, bit_index, 1'b1, what);
    expect_at(at_edge, bit_index, 1'b0, what);
  endtask

  task automatic expect_low_until(input int last_edge, input int first_edge, input int bit_index, input string what);
    for (int e = first_edge; e <= last_edge; e++) expect_at(e, bit_index, 1'b0, what);
  endtask

  // Assert rst_n inside a cycle, check the outputs clear at once, release later
  task automatic pulse_reset(input real offset_ns, input int held_edges);
    #(offset_ns);
    rst_n = 1'b0;
    #3;
    if ({bias_en, rf_en, precharge, ready} !== 4'b0000)
      fail($sformatf("outputs %b 3 ns after rst_n fell", {bias_en, rf_en, precharge, ready}));
    step(held_edges);
    #4.5;
    rst_n = 1'b1;
    step(1);
  endtask

  localparam int BIAS = 3, RF = 2, PRE = 1, READY = 0;

  initial begin
    int start_edge;
    int active_edge;
    int wait_points [11];
    logic [1:0] first_modes [3];
    logic [1:0] targets [4];
    int seed;

    $display("sequencer bench: START_CYCLES %0d, PRECHARGE_CYCLES %0d, SETTLE_CYCLES %0d",
             START_CYCLES, PRECHARGE_CYCLES, SETTLE_CYCLES);

    // Reset and release in deep sleep
    step(3);
    #5 rst_n = 1'b1;
    step(3);

    // Deep sleep to active, behind the two edges of the reset release
    scenario = "deep sleep to active after reset";
    set_mode(2'b10);
    start_edge = next_edge() + 2;
    step(START_CYCLES + 10);
    expect_rise(start_edge, BIAS, "bias_en");
    expect_rise(start_edge + ACTIVE_EDGE, RF, "rf_en");
    expect_rise(start_edge + ACTIVE_EDGE, PRE, "precharge");
    expect_fall(start_edge + START_CYCLES, PRE, "precharge");
    expect_rise(start_edge + START_CYCLES + SETTLE_CYCLES, READY, "ready");
    sleep();

    // Deep sleep to active
    scenario = "deep sleep to active";
    expect_at(edge_index - 1, BIAS, 1'b0, "bias_en");
    set_mode(2'b11);
    start_edge = next_edge();
    step(START_CYCLES + 10);
    expect_rise(start_edge, BIAS, "bias_en");
    expect_low_until(start_edge + ACTIVE_EDGE - 1, start_edge, RF, "rf_en");
    expect_low_until(start_edge + ACTIVE_EDGE - 1, start_edge, PRE, "precharge");
    expect_rise(start_edge + ACTIVE_EDGE, RF, "rf_en");
    expect_rise(start_edge + ACTIVE_EDGE, PRE, "precharge");
    expect_fall(start_edge + START_CYCLES, PRE, "precharge");
    expect_low_until(start_edge + START_CYCLES, start_edge, READY, "ready");
    expect_rise(start_edge + START_CYCLES + SETTLE_CYCLES, READY, "ready");
    sleep();

    // Keep-alive to active
    scenario = "keep-alive to active";
    set_mode(2'b01);
    step(START_CYCLES + 5);
    set_mode(2'b11);
    active_edge = next_edge();
    step(10);
    expect_rise(active_edge, RF, "rf_en");
    expect_rise(active_edge, PRE, "precharge");
    expect_fall(active_edge + PRECHARGE_CYCLES, PRE, "precharge");
    expect_rise(active_edge + READY_STEP, READY, "ready");

    // Leaving active drops rf_en and ready on the next edge
    scenario = "active to keep-alive";
    set_mode(2'b01);
    active_edge = next_edge();
    step(3);
    expect_fall(active_edge, RF, "rf_en");
    expect_fall(active_edge, READY, "ready");
    expect_at(active_edge, BIAS, 1'b1, "bias_en");
    scenario = "keep-alive to deep sleep";
    set_mode(2'b00);
    active_edge = next_edge();
    step(3);
    expect_fall(active_edge, BIAS, "bias_en");

    // Keep-alive request during a deep-sleep start, then active waits for the count
    scenario = "keep-alive during a deep-sleep start";
    set_mode(2'b01);
    start_edge = next_edge();
    step(ACTIVE_EDGE / 2);
    set_mode(2'b10);
    step(START_CYCLES + 10);
    expect_low_until(start_edge + ACTIVE_EDGE - 1, start_edge, RF, "rf_en");
    expect_rise(start_edge + ACTIVE_EDGE, RF, "rf_en");
    expect_fall(start_edge + START_CYCLES, PRE, "precharge");
    expect_rise(start_edge + START_CYCLES + SETTLE_CYCLES, READY, "ready");
    sleep();

    // Deep-sleep start into active, interrupted by keep-alive early in the wait and resumed
    scenario = "deep-sleep start interrupted early";
    set_mode(2'b11);
    start_edge = next_edge();
    step(ACTIVE_EDGE / 3);
    set_mode(2'b01);
    step(ACTIVE_EDGE / 3);
    set_mode(2'b11);
    step(START_CYCLES);
    expect_low_until(start_edge + ACTIVE_EDGE - 1, start_edge, RF, "rf_en");
    expect_rise(start_edge + ACTIVE_EDGE, RF, "rf_en");
    expect_rise(start_edge + START_CYCLES + SETTLE_CYCLES, READY, "ready");
    sleep();

    // Deep-sleep start into active, interrupted by keep-alive once the sequence began
    scenario = "deep-sleep start interrupted late";
    set_mode(2'b11);
    start_edge = next_edge();
    step(ACTIVE_EDGE + 2);
    set_mode(2'b01);
    active_edge = next_edge();
    step(3);
    expect_rise(start_edge + ACTIVE_EDGE, RF, "rf_en");
    expect_fall(active_edge, RF, "rf_en");
    set_mode(2'b11);
    active_edge = next_edge();
    step(10);
    expect_rise(active_edge, RF, "rf_en");
    expect_at(active_edge + PRECHARGE_CYCLES - 1, PRE, 1'b1, "precharge");
    expect_fall(active_edge + PRECHARGE_CYCLES, PRE, "precharge");
    expect_rise(active_edge + READY_STEP, READY, "ready");
    sleep();

    // Precharge is the OR of the start-wait pulse and the active pulse
    scenario = "active asked in the last cycle of a keep-alive start";
    set_mode(2'b01);
    start_edge = next_edge();
    step(START_CYCLES - 1);
    set_mode(2'b11);
    active_edge = next_edge();
    step(10);
    expect_low_until(start_edge + ACTIVE_EDGE - 1, start_edge, PRE, "precharge");
    expect_rise(start_edge + ACTIVE_EDGE, PRE, "precharge");
    if (active_edge != start_edge + START_CYCLES - 1) fail("the active request missed the last cycle of the wait");
    for (int e = start_edge + ACTIVE_EDGE; e < active_edge + PRECHARGE_CYCLES; e++)
      expect_at(e, PRE, 1'b1, "precharge");
    expect_fall(active_edge + PRECHARGE_CYCLES, PRE, "precharge");
    expect_rise(active_edge, RF, "rf_en");
    expect_rise(active_edge + READY_STEP, READY, "ready");
    sleep();

    // rf_en rises PRECHARGE_CYCLES before the start wait ends
    scenario = "rf_en ahead of the end of the start wait";
    set_mode(2'b11);
    start_edge = next_edge();
    step(START_CYCLES + 5);
    expect_rise(start_edge + START_CYCLES - PRECHARGE_CYCLES, RF, "rf_en");
    expect_at(start_edge + START_CYCLES - 1, READY, 1'b0, "ready");
    sleep();

    // The first wake after a reset released in deep sleep comes two edges late
    scenario = "first wake after a reset released in deep sleep";
    pulse_reset(1.0, 2);
    set_mode(2'b11);
    start_edge = next_edge();
    step(START_CYCLES + 10);
    expect_low_until(start_edge + 1, start_edge, BIAS, "bias_en");
    expect_rise(start_edge + 2, BIAS, "bias_en");
    expect_rise(start_edge + 2 + ACTIVE_EDGE, RF, "rf_en");
    sleep();

    // 11 to 01 changes one bit, so no edge can sample deep sleep
    // The change moves across the cycle but stays clear of the edges, where the unit delays of
    // the gate-level cells would sample it an edge later than the reference model.
    scenario = "active as 11 to keep-alive at points across the cycle";
    set_mode(2'b01);
    step(START_CYCLES + 2);
    for (int offset = 0; offset <= 20; offset++) begin
      set_mode(2'b11);
      step(READY_STEP + 2);
      start_edge = next_edge();
      #(0.8 + offset * 0.6);
      mode[1] = 1'b0;
      step(3);
      for (int e = start_edge - 1; e < edge_index; e++) expect_at(e, BIAS, 1'b1, "bias_en");
      expect_at(edge_index - 1, RF, 1'b0, "rf_en");
    end

    // 10 to 01 with the bits either side of an edge is sampled as deep sleep
    scenario = "active as 10 to keep-alive straddling an edge";
    set_mode(2'b10);
    step(READY_STEP + 2);
    start_edge = next_edge();
    #14.5;
    mode[1] = 1'b0;
    #8;
    mode[0] = 1'b1;
    step(2);
    expect_fall(start_edge, BIAS, "bias_en");
    expect_rise(start_edge + 1, BIAS, "bias_en");
    sleep();

    // Every mode change from every point of the start wait
    wait_points = '{0, 1, START_CYCLES / 2, ACTIVE_EDGE - 2, ACTIVE_EDGE - 1, ACTIVE_EDGE, ACTIVE_EDGE + 1,
                    START_CYCLES - 1, START_CYCLES, START_CYCLES + 1, START_CYCLES + 5};
    first_modes = '{2'b01, 2'b10, 2'b11};
    targets = '{2'b00, 2'b01, 2'b10, 2'b11};
    foreach (first_modes[f]) foreach (wait_points[w]) foreach (targets[t]) begin
      scenario = $sformatf("mode %b, to %b after wait edge %0d", first_modes[f], targets[t], wait_points[w]);
      scenarios++;
      set_mode(first_modes[f]);
      step(wait_points[w] + 1);
      set_mode(targets[t]);
      step(START_CYCLES + 10);
      sleep();
    end

    // Every mode change from every step of the active sequence
    foreach (first_modes[f]) for (int s = 0; s <= READY_STEP + 3; s++) foreach (targets[t]) begin
      if (first_modes[f] == 2'b01) continue;
      scenario = $sformatf("active %b, to %b after step %0d", first_modes[f], targets[t], s);
      scenarios++;
      set_mode(2'b01);
      step(START_CYCLES + 2);
      set_mode(first_modes[f]);
      step(s + 1);
      set_mode(targets[t]);
      step(START_CYCLES + 10);
      sleep();
    end

    // rst_n asserted at several points
    scenario = "reset in deep sleep";
    pulse_reset(2.0, 2);
    scenario = "reset early in the start wait";
    set_mode(2'b10);
    step(10);
    pulse_reset(5.0, 1);
    step(START_CYCLES + 10);
    scenario = "reset in the precharge pulse";
    sleep();
    set_mode(2'b11);
    step(ACTIVE_EDGE + 1);
    pulse_reset(1.5, 3);
    step(START_CYCLES + 10);
    scenario = "reset in active";
    pulse_reset(4.0, 2);
    step(START_CYCLES + 10);
    scenario = "reset in keep-alive";
    set_mode(2'b01);
    step(5);
    pulse_reset(3.0, 1);
    step(START_CYCLES + 10);
    scenario = "reset released in deep sleep";
    sleep();
    pulse_reset(1.0, 4);
    set_mode(2'b10);
    step(START_CYCLES + 10);
    sleep();

    // Seeded random modes
    scenario = "random";
    seed = SEED;
    begin
      int edges_run;
      edges_run = 0;
      while (edges_run < RANDOM_CYCLES) begin
        int pick;
        int hold;
        pick = $unsigned($random(seed)) % 100;
        set_mode(pick < 20 ? 2'b00 : pick < 50 ? 2'b01 : pick < 75 ? 2'b10 : 2'b11);
        pick = $unsigned($random(seed)) % 4;
        hold = pick < 2 ? 1 + $unsigned($random(seed)) % 5
             : pick == 2 ? 6 + $unsigned($random(seed)) % 35
             : 41 + $unsigned($random(seed)) % 60;
        if ($unsigned($random(seed)) % 60 == 0) begin
          pulse_reset(1.0 + ($unsigned($random(seed)) % 5), 1 + ($unsigned($random(seed)) % 3));
          edges_run += 4;
        end
        step(hold);
        edges_run += hold;
      end
    end

    $display("sequencer bench: %0d sweep scenarios, %0d edges, ready rose %0d times",
             scenarios, edge_index + 1, ready_rises);
    if (edge_index + 1 > MAX_EDGES) fail("history too short for the run");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
