// goldphase mode sequencer

module sequencer #(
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

  localparam int START_WIDTH  = $clog2(START_CYCLES + 1);
  localparam int READY_STEP   = PRECHARGE_CYCLES + SETTLE_CYCLES;
  localparam int STEP_WIDTH   = $clog2(READY_STEP + 1);

  logic                   gated_clk;
  logic                   clock_enable;
  logic [1:0]             reset_sync;
  logic                   reset_n;
  logic [START_WIDTH-1:0] start_left;
  logic [START_WIDTH-1:0] start_left_next;
  logic [STEP_WIDTH-1:0]  step;
  logic [STEP_WIDTH-1:0]  step_next;
  logic                   awake;
  logic                   active_next;

  // Gate the clock once asleep
  // The latch of the gate cell holds the enable while clk is high, and bias_en is low
  // only after an edge has sampled deep sleep, so the gated clock never glitches.
  assign clock_enable = (mode != 2'b00) || bias_en;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
    .CLK (clk),
    .GATE(clock_enable),
    .GCLK(gated_clk)
  );

  // Release reset on the gated clock
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end
  assign reset_n = reset_sync[1];

  // Start wait, loaded on every rise of bias_en
  assign awake = (mode != 2'b00);

  always_comb begin
    if (!bias_en)            start_left_next = START_WIDTH'(START_CYCLES);
    else if (start_left != 0) start_left_next = start_left - 1'b1;
    else                     start_left_next = '0;
  end

  // Active sequence, which may begin once no more than PRECHARGE_CYCLES of the wait remain
  assign active_next = mode[1] && (rf_en || start_left_next <= PRECHARGE_CYCLES);

  always_comb begin
    if (!rf_en)                 step_next = '0;
    else if (step != READY_STEP) step_next = step + 1'b1;
    else                        step_next = step;
  end

  // Register the outputs
  always_ff @(posedge gated_clk or negedge reset_n) begin
    if (!reset_n) begin
      bias_en    <= 1'b0;
      rf_en      <= 1'b0;
      precharge  <= 1'b0;
      ready      <= 1'b0;
      start_left <= '0;
      step       <= '0;
    end else if (!awake) begin
      bias_en    <= 1'b0;
      rf_en      <= 1'b0;
      precharge  <= 1'b0;
      ready      <= 1'b0;
      start_left <= '0;
      step       <= '0;
    end else begin
      bias_en    <= 1'b1;
      start_left <= start_left_next;
      rf_en      <= active_next;
      step       <= active_next ? step_next : '0;
      precharge  <= (start_left_next != 0 && start_left_next <= PRECHARGE_CYCLES)
                 || (active_next && step_next < PRECHARGE_CYCLES);
      ready      <= active_next && step_next >= READY_STEP;
    end
  end

endmodule
