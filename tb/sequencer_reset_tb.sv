// Sequencer reset test

`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       clk;
  logic       rst_n;
  logic [1:0] mode;

  logic bias_en, rf_en, precharge, ready;

  sequencer dut (
    .clk      (clk),
    .rst_n    (rst_n),
    .mode     (mode),
    .bias_en  (bias_en),
    .rf_en    (rf_en),
    .precharge(precharge),
    .ready    (ready)
  );

  int unknowns = 0;

  task automatic count_unknowns(input string when);
    logic [3:0] outputs;
    int found;
    outputs = {bias_en, rf_en, precharge, ready};
    found = 0;
    foreach (outputs[i]) if ($isunknown(outputs[i])) found++;
    $display("reset test, %s: bias_en rf_en precharge ready = %b, %0d unknown", when, outputs, found);
    unknowns += found;
  endtask

  task automatic cycles(input int count);
    repeat (count) begin
      #10 clk = 1'b1;
      #10 clk = 1'b0;
    end
  endtask

  initial begin
    // Every input unknown
    clk   = 1'bx;
    rst_n = 1'bx;
    mode  = 2'bxx;
    #20;

    // Reset with the clock and mode still unknown
    rst_n = 1'b0;
    #5;
    count_unknowns("rst_n low, clock and mode unknown");

    // Clock running in deep sleep, then release
    mode = 2'b00;
    clk  = 1'b0;
    cycles(3);
    count_unknowns("rst_n low, deep sleep, clock running");
    #5 rst_n = 1'b1;
    cycles(10);
    count_unknowns("released in deep sleep, clock running");

    // Wake into keep-alive, where any register left unknown would show
    #0.5 mode = 2'b01;
    cycles(80);
    count_unknowns("keep-alive after the start wait");
    #0.5 mode = 2'b10;
    cycles(10);
    count_unknowns("active");

    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
