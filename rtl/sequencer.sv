// The wake-up sequencer brings the front end out of power-down on the 16 MHz bench clock.
// Once pd falls and has passed a two-flop synchroniser, bias_en rises and the rest of the logic
// gets its clock through the kit's clock gate. clear is released BIAS_WAIT cycles later and
// ready rises READY_WAIT cycles after that, both only while ck_mon shows the RF clock running.
// If ck_mon stops, ready falls and clear is asserted again until the clock has been back for
// BIAS_WAIT cycles.

module sequencer (
    input  logic clk16,
    input  logic pd,
    input  logic ck_mon,
    output logic bias_en,
    output logic clear,
    output logic ready
);

  // Worst case from pd falling to ready is (2 + BIAS_WAIT + READY_WAIT) cycles, 813 ns.
  // Clear must not fall before the LNTA sits at its diode point. BIAS_WAIT gives it 437 ns
  // from bias_en, which is still short at ss_cold, where its current starts only after
  // clear falls. The common-mode loop then gets four cycles to trim.
  localparam int BIAS_WAIT = 7;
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

  // Wake-up count
  // The count runs up to BIAS_WAIT - 1 from bias_en alone and goes further only with activity.
  // Once activity has been seen, losing it resets the count, so the clear wait starts over.
  logic seen;
  logic [3:0] count;

  always_ff @(posedge clock or negedge run)
    if (!run) begin
      seen  <= 1'b0;
      count <= '0;
    end else begin
      seen <= seen | active;
      if (seen && !active) count <= '0;
      else if (count < BIAS_WAIT - 1 || (active && count < LAST_COUNT)) count <= count + 1'b1;
    end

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
