// Sequencer reference model

`timescale 1ns / 1ps

module sequencer_model #(
  parameter int START_CYCLES     = 64,
  parameter int PRECHARGE_CYCLES = 2,
  parameter int SETTLE_CYCLES    = 1
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [1:0] mode,
  output logic       bias_en,
  output logic       rf_en,
  output logic       precharge,
  output logic       ready
);

  // Edges counted since bias_en rose and since the active sequence began
  int released;
  int wait_edges;
  int active_edges;

  function automatic bit wait_pulse(int edges);
    return edges >= START_CYCLES - PRECHARGE_CYCLES && edges < START_CYCLES;
  endfunction

  task automatic clear_outputs();
    bias_en      = 1'b0;
    rf_en        = 1'b0;
    precharge    = 1'b0;
    ready        = 1'b0;
    wait_edges   = 0;
    active_edges = 0;
  endtask

  initial begin
    released = 0;
    clear_outputs();
  end

  always @(negedge rst_n) begin
    released = 0;
    clear_outputs();
  end

  always @(posedge clk) begin : edge_step
    logic [1:0] sampled;
    sampled = mode;

    // Skip edges that the clock gate holds back
    if (rst_n !== 1'b1) disable edge_step;
    if (sampled == 2'b00 && !bias_en) disable edge_step;

    // Spend the first two gated edges on the reset release
    if (released < 2) begin
      released = released + 1;
      disable edge_step;
    end

    if (sampled == 2'b00) begin
      clear_outputs();
      disable edge_step;
    end

    // Start wait
    if (!bias_en) begin
      bias_en    = 1'b1;
      wait_edges = 0;
    end else if (wait_edges < START_CYCLES) begin
      wait_edges = wait_edges + 1;
    end

    // Active sequence
    if (!sampled[1]) begin
      rf_en        = 1'b0;
      active_edges = 0;
    end else if (rf_en) begin
      if (active_edges < PRECHARGE_CYCLES + SETTLE_CYCLES) active_edges = active_edges + 1;
    end else if (START_CYCLES - wait_edges <= PRECHARGE_CYCLES) begin
      rf_en        = 1'b1;
      active_edges = 0;
    end

    precharge = wait_pulse(wait_edges) || (rf_en && active_edges < PRECHARGE_CYCLES);
    ready     = rf_en && active_edges >= PRECHARGE_CYCLES + SETTLE_CYCLES;
  end

endmodule
