// The wake-up sequencer brings the front end out of power-down on the 16 MHz bench clock.
// Once pd falls and has passed a two-flop synchroniser, bias_en rises and the rest of the logic
// gets its clock through the kit's clock gate. clear is released once ck_mon has shown the RF
// clock running for BIAS_WAIT cycles, and ready rises READY_WAIT cycles after that. The bias runs
// from the RF clock, so the wait counts only cycles with the clock seen. If ck_mon stops, ready
// falls, clear is asserted again and the wait starts over when the clock returns.

module sequencer (
    input  logic clk16,
    input  logic pd,
    input  logic ck_mon,
    output logic bias_en,
    output logic clear,
    output logic ready
);

  // The bias's switched resistor settles only while the RF clock runs, and activity is seen at
  // least 74 ns plus a synchroniser cycle after the clock starts, so BIAS_WAIT counted from then
  // gives the bias, vcm and the LNTA at its diode point 390 ns of clock or more before clear
  // falls. With the clock running before pd falls, activity is seen two to four cycles after
  // bias_en, so ready rises 12 to 14 cycles (750 to 875 ns) after pd falls. The common-mode loop
  // then gets four cycles to trim.
  localparam int BIAS_WAIT = 4;
  localparam int READY_WAIT = 4;
  localparam int LAST_COUNT = BIAS_WAIT + READY_WAIT - 1;

  // The divided ck_mon has an edge every 74 ns, so a detected edge follows the previous one
  // within three clk16 cycles even when a synchroniser flop resolves late.
  localparam int ACTIVITY_WINDOW = 4;

  // pd synchroniser
  logic pd_meta, pd_sync, run;

  always_ff @(posedge clk16 or posedge pd)
    if (pd) begin
      pd_meta <= 1'b1;
      pd_sync <= 1'b1;
    end else begin
      pd_meta <= 1'b0;
      pd_sync <= pd_meta;
    end

  // Every other flop is reset by pd_sync, which pd sets without a clock. Taking the reset from
  // the synchroniser rather than from pd itself also gives the reset an edge in simulation
  // when pd is already high at time zero.
  assign run = ~pd_sync;
  assign bias_en = run;

  // Gated clock
  logic clock;

  sky130_fd_sc_hd__dlclkp_1 clock_gate (
      .CLK (clk16),
      .GATE(run),
      .GCLK(clock)
  );

  // ck_mon divider
  // ck_mon is blocked until pd_sync falls, so a running RF clock does not toggle the counter's
  // clock buffers in power-down. The gate can clip an edge as the reset is released, which
  // only shifts the divider's phase.
  logic monitor_clock;
  logic [2:0] monitor_count;

  assign monitor_clock = ~(ck_mon | pd_sync);

  always_ff @(posedge monitor_clock or posedge pd_sync)
    if (pd_sync) monitor_count <= '0;
    else monitor_count <= monitor_count + 1'b1;

  // Activity detection
  logic monitor_meta, monitor_sync, monitor_last, monitor_edge, active;
  logic [2:0] window;

  always_ff @(posedge clock or negedge run)
    if (!run) begin
      monitor_meta <= 1'b0;
      monitor_sync <= 1'b0;
      monitor_last <= 1'b0;
    end else begin
      monitor_meta <= monitor_count[2];
      monitor_sync <= monitor_meta;
      monitor_last <= monitor_sync;
    end

  assign monitor_edge = monitor_sync ^ monitor_last;

  always_ff @(posedge clock or negedge run)
    if (!run) window <= '0;
    else if (monitor_edge) window <= 3'(ACTIVITY_WINDOW);
    else if (window != 0) window <= window - 1'b1;

  assign active = window != 0;

  // Wake-up count, cycles with activity seen
  logic [3:0] count;

  always_ff @(posedge clock or negedge run)
    if (!run) count <= '0;
    else if (!active) count <= '0;
    else if (count < LAST_COUNT) count <= count + 1'b1;

  // Outputs
  always_ff @(posedge clock or negedge run)
    if (!run) begin
      clear <= 1'b1;
      ready <= 1'b0;
    end else begin
      clear <= !(active && count >= BIAS_WAIT - 1);
      ready <= active && count >= LAST_COUNT;
    end

endmodule
