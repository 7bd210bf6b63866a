// Reset test of the sequencer from unknown flop states, pd as the only reset
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam realtime CLK16_PERIOD = 62.5;
  localparam realtime CK_MON_PERIOD = 1000.0 / 54.24;

  // Nothing here initialises the sequencer. Every flop starts at x, and the
  // outputs are counted from the first clk16 fall after pd is high.
  logic clk16 = 1'b0;
  logic pd;
  logic ck_mon = 1'b0;
  bit rf_on = 1'b1;
  wire bias_en, clear, ready;

  sequencer dut (
      .clk16  (clk16),
      .pd     (pd),
      .ck_mon (ck_mon),
      .bias_en(bias_en),
      .clear  (clear),
      .ready  (ready)
  );

  always #(CLK16_PERIOD / 2) clk16 = ~clk16;
  always #(CK_MON_PERIOD / 2) if (rf_on) ck_mon = ~ck_mon;

  // Unknown outputs
  bit counting = 1'b0;
  int unknown_outputs = 0;
  int samples = 0;

  task automatic count_unknown(string name, logic value);
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown_outputs++;
      if (unknown_outputs <= 20) $display("%t: %s is %b", $realtime, name, value);
    end
  endtask

  // Every half cycle, away from both clock edges
  always @(clk16) begin
    #(CLK16_PERIOD / 4);
    if (counting) begin
      samples++;
      count_unknown("bias_en", bias_en);
      count_unknown("clear", clear);
      count_unknown("ready", ready);
    end
  end

  task automatic cycles(int count);
    repeat (count) @(posedge clk16);
  endtask

  // Two ways into reset: pd high from time zero, where only the first clk16
  // edge gives the reset an edge in simulation, or pd low with the clock
  // running, so that the flops stay unknown until pd rises between two edges.
  initial begin
    $timeformat(-9, 2, " ns", 0);
    if ($test$plusargs("pd_from_start")) begin
      pd = 1'b1;
      $display("reset: pd high from time zero");
    end else begin
      pd = 1'b0;
      cycles(3);
      #(CLK16_PERIOD * 0.3);
      $display("before reset: bias_en %b, clear %b, ready %b", bias_en, clear, ready);
      pd = 1'b1;
      $display("reset: pd raised after three cycles with pd low");
    end
    @(negedge clk16);
    counting = 1'b1;

    // Held in power-down, then a wake-up to ready
    cycles(10);
    #(CLK16_PERIOD * 0.6);
    pd = 1'b0;
    cycles(20);

    // ck_mon stopped and back, then power-down and a second wake-up
    rf_on = 1'b0;
    cycles(15);
    rf_on = 1'b1;
    cycles(20);
    #(CLK16_PERIOD * 0.2);
    pd = 1'b1;
    cycles(3);
    #(CLK16_PERIOD * 0.9);
    pd = 1'b0;
    cycles(20);

    $display("samples: %0d of three outputs", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
