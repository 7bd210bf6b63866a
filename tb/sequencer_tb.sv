// Self-checking testbench of the wake-up sequencer against a reference model
`timescale 1ns / 1ps

module sequencer_tb;

  // Bench clocks
  localparam realtime CLK16_PERIOD = 62.5;
  localparam realtime CK_MON_PERIOD = 1000.0 / 54.24;

  // Sequence timing, in clk16 cycles
  localparam int SYNC_CYCLES = 2;
  localparam int BIAS_CYCLES = 4;
  localparam int READY_CYCLES = 4;

  // How soon the sequencer may and must see ck_mon start or stop, in clk16 cycles
  // from the first or last ck_mon edge. ck_mon is divided by 8 before it is
  // synchronised, so a start is seen 2 to 7 cycles late and a stop 3 to 10.
  localparam int DETECT_MIN = 2;
  localparam int DETECT_MAX = 7;
  localparam int LOSS_MIN = 3;
  localparam int LOSS_MAX = 10;

  // A pd fall this close before a clk16 edge may be caught by that edge or the next.
  localparam realtime PD_CLOSE = 1.0;

  // Outputs settle this soon after a clk16 edge or a pd rise. The gate netlist
  // with the kit's unit delays needs about 5 ns.
  parameter realtime OUTPUT_DELAY = 2.0;

  localparam realtime WAKEUP_LIMIT = 900.0;

  logic clk16 = 1'b0;
  logic pd = 1'b1;
  logic ck_mon = 1'b0;
  wire bias_en, clear, ready;

  sequencer dut (
      .clk16  (clk16),
      .pd     (pd),
      .ck_mon (ck_mon),
      .bias_en(bias_en),
      .clear  (clear),
      .ready  (ready)
  );

  int failures = 0;
  int seed = 20261222;

  // clk16, first rising edge at half a period
  always #(CLK16_PERIOD / 2) clk16 = ~clk16;

  function automatic realtime edge_time(int n);
    return (n - 0.5) * CLK16_PERIOD;
  endfunction

  int edge_count = 0;
  realtime last_edge = -1.0e9;

  always @(posedge clk16) begin
    edge_count++;
    last_edge = $realtime;
  end

  // ck_mon
  // rf_on is the bench's request. The generator keeps the times of the first
  // and last edge of every run, which the model works from.
  bit rf_on = 1'b1;
  bit rf_running = 1'b0;
  realtime rf_run_start = 0.0;
  realtime rf_last_edge = -1.0e9;
  realtime rf_stop_time = -1.0e9;

  initial begin
    #(CK_MON_PERIOD * 0.37);
    forever begin
      #(CK_MON_PERIOD / 2);
      if (rf_on) begin
        if (!rf_running) begin
          rf_running = 1'b1;
          rf_run_start = $realtime;
        end
        ck_mon = ~ck_mon;
        rf_last_edge = $realtime;
      end else if (rf_running) begin
        rf_running = 1'b0;
        rf_stop_time = rf_last_edge;
      end
    end
  end

  // pd history
  realtime pd_rise_time = 0.0;
  realtime pd_fall_time = 1.0e12;

  always @(posedge pd) pd_rise_time = $realtime;
  always @(negedge pd) pd_fall_time = $realtime;

  // Reference model
  typedef enum {NO, MAYBE, YES} activity_t;
  typedef enum {LOW, HIGH, EITHER} expect_t;

  realtime last_sample = 0.0;
  int fall_edge = 0;
  bit fall_close = 1'b0;
  int bias_edge = 0;
  bit clear_state = 1'b1;
  int clear_edge = 0;
  bit seen_yes = 1'b0;
  bit seen_maybe = 1'b0;
  bit restart_certain = 1'b0;
  bit restart_possible = 1'b0;
  realtime first_start = -1.0;
  bit normal_wakeup = 1'b0;
  realtime worst_wakeup = 0.0;
  realtime best_wakeup = 1.0e9;
  int wakeups = 0;
  realtime restart_clear_min = 1.0e9;
  realtime restart_clear_max = 0.0;
  int restarts = 0;

  function automatic realtime latest(realtime a, realtime b);
    return a > b ? a : b;
  endfunction

  // What the sequencer may have seen of ck_mon by the edge at time t
  function automatic activity_t activity(realtime t);
    realtime bias_time, start, run;
    if (bias_edge == 0) return NO;
    bias_time = edge_time(bias_edge);
    if (rf_running) begin
      start = latest(rf_run_start, bias_time);
      if (t - start >= DETECT_MAX * CLK16_PERIOD) return YES;
      if (t - start < DETECT_MIN * CLK16_PERIOD) return NO;
      return MAYBE;
    end
    if (rf_stop_time < bias_time) return NO;
    if (t - rf_stop_time >= LOSS_MAX * CLK16_PERIOD) return NO;
    run = rf_stop_time - latest(rf_run_start, bias_time);
    if (run >= DETECT_MAX * CLK16_PERIOD && t - rf_stop_time < LOSS_MIN * CLK16_PERIOD) return YES;
    return MAYBE;
  endfunction

  function automatic string level(expect_t value);
    return value == LOW ? "0" : value == HIGH ? "1" : "0 or 1";
  endfunction

  // Outputs that may still be settling after a pd rise are left to the
  // asynchronous check below.
  bit settling = 1'b0;

  task automatic compare(string name, logic actual, expect_t expected);
    if (settling) return;
    if (actual !== 1'b0 && actual !== 1'b1 ||
        expected == LOW && actual !== 1'b0 || expected == HIGH && actual !== 1'b1) begin
      failures++;
      if (failures <= 40)
        $display("%t edge %0d: %s is %b, model says %s", $realtime, edge_count, name,
                 actual, level(expected));
    end
  endtask

  task automatic power_down_model();
    fall_edge = 0;
    bias_edge = 0;
    clear_state = 1'b1;
    clear_edge = 0;
    seen_yes = 1'b0;
    seen_maybe = 1'b0;
    restart_certain = 1'b0;
    restart_possible = 1'b0;
    first_start = -1.0;
  endtask

  // Outputs are compared in the middle of every clk16 cycle, against the state
  // that the model reaches at the edge before.
  task automatic check_cycle();
    int n;
    realtime t, earliest, latest_start;
    activity_t seen;
    expect_t bias_expected, clear_expected, ready_expected;
    bit may, must;

    n = edge_count;
    t = edge_time(n);
    settling = $realtime - pd_rise_time < OUTPUT_DELAY;

    // pd
    if (pd !== 1'b0 || pd_rise_time > last_sample) power_down_model();
    if (pd === 1'b0 && fall_edge == 0 && pd_fall_time <= t) begin
      fall_edge = n;
      fall_close = t - pd_fall_time < PD_CLOSE;
      normal_wakeup = rf_running && rf_run_start < pd_fall_time;
    end
    last_sample = $realtime;

    // bias_en
    if (fall_edge == 0 || n < fall_edge + SYNC_CYCLES - 1) bias_expected = LOW;
    else if (bias_edge != 0) bias_expected = HIGH;
    else if (n == fall_edge + SYNC_CYCLES - 1 && fall_close) bias_expected = EITHER;
    else bias_expected = HIGH;
    compare("bias_en", bias_en, bias_expected);
    if (bias_edge == 0 && bias_expected != LOW && bias_en === 1'b1) bias_edge = n;

    // Activity and the restart of the clear wait, which counts only cycles with the
    // RF clock seen
    if (bias_edge != 0 && first_start < 0.0 && rf_running) first_start = rf_run_start;
    seen = activity(t);
    if (seen == YES) seen_yes = 1'b1;
    if (seen != NO) seen_maybe = 1'b1;
    if (!rf_running && seen_yes) restart_certain = 1'b1;
    if (!rf_running && seen_maybe) restart_possible = 1'b1;

    // clear
    if (bias_edge == 0 || n <= bias_edge) clear_expected = HIGH;
    else if (clear_state) begin
      latest_start = latest(rf_run_start, edge_time(bias_edge));
      earliest = restart_certain ? latest_start : latest(first_start, edge_time(bias_edge));
      may = seen != NO && t >= earliest + (DETECT_MIN + BIAS_CYCLES) * CLK16_PERIOD;
      must = may && seen == YES && t >= latest_start + (DETECT_MAX + BIAS_CYCLES) * CLK16_PERIOD;
      clear_expected = must ? LOW : may ? EITHER : HIGH;
    end else begin
      clear_expected = seen == NO ? HIGH : seen == MAYBE ? EITHER : LOW;
    end
    compare("clear", clear, clear_expected);

    if (clear_expected == LOW || clear_expected == EITHER && clear === 1'b0) begin
      if (clear_state) begin
        clear_edge = n;

        // release after a late start or a return of the RF clock
        if (rf_running && rf_run_start > edge_time(bias_edge)) begin
          restarts++;
          restart_clear_min = t - rf_run_start < restart_clear_min ? t - rf_run_start : restart_clear_min;
          restart_clear_max = latest(restart_clear_max, t - rf_run_start);
        end
      end
      clear_state = 1'b0;
    end else if (!clear_state) begin
      clear_state = 1'b1;
      restart_certain = 1'b1;
      restart_possible = 1'b1;
    end
    else clear_state = 1'b1;

    // ready
    ready_expected = !clear_state && n >= clear_edge + READY_CYCLES ? HIGH : LOW;
    compare("ready", ready, ready_expected);

    // Wake-up time with ck_mon running from before pd fell
    if (ready_expected == HIGH && n == clear_edge + READY_CYCLES && normal_wakeup &&
        !restart_possible) begin
      wakeups++;
      worst_wakeup = latest(worst_wakeup, t - pd_fall_time);
      best_wakeup = t - pd_fall_time < best_wakeup ? t - pd_fall_time : best_wakeup;
      if (t - pd_fall_time > WAKEUP_LIMIT) begin
        failures++;
        $display("%t: ready came %.1f ns after pd fell", $realtime, t - pd_fall_time);
      end
    end
    settling = 1'b0;
  endtask

  always @(negedge clk16) if (edge_count > 0) check_cycle();

  // Power-down is asynchronous
  always @(posedge pd) begin
    #(OUTPUT_DELAY);
    if (pd === 1'b1 && edge_count > 0) begin
      settling = 1'b0;
      compare("bias_en after pd", bias_en, LOW);
      compare("clear after pd", clear, HIGH);
      compare("ready after pd", ready, LOW);
    end
  end

  // Outputs move only just after a clk16 edge or a pd rise
  always @(bias_en, clear, ready)
    if (edge_count > 0 && $realtime - last_edge > OUTPUT_DELAY &&
        $realtime - pd_rise_time > OUTPUT_DELAY) begin
      failures++;
      $display("%t: outputs moved away from any edge (%b %b %b)", $realtime, bias_en, clear,
               ready);
    end

  // Stimulus helpers
  function automatic realtime uniform(realtime low, realtime high);
    return low + (high - low) * ($unsigned($random(seed)) % 1000000) / 1000000.0;
  endfunction

  task automatic cycles(int count);
    repeat (count) @(posedge clk16);
  endtask

  // Move pd at a given time after the next clk16 edge
  task automatic set_pd(logic value, realtime offset);
    @(posedge clk16);
    #(offset);
    pd = value;
  endtask

  // A phase within a quarter of a nanosecond of a clk16 edge, either side
  function automatic realtime near_edge();
    realtime offset = uniform(0.0, 0.25);
    return uniform(0.0, 1.0) < 0.5 ? offset : CLK16_PERIOD - offset;
  endfunction

  task automatic stop_rf(int length);
    rf_on = 1'b0;
    cycles(length);
    rf_on = 1'b1;
  endtask

  // ck_mon stops, in cycles after pd falls and in length
  int stop_at[6] = '{20, 22, 10, 12, 6, 30};
  int stop_length[6] = '{12, 30, 15, 40, 20, 11};

  initial begin
    int start;

    $timeformat(-9, 2, " ns", 0);

    // Power-down from time zero
    cycles(6);

    // Normal wake-ups at random phases and close to the edges
    for (int i = 0; i < 12; i++) begin
      set_pd(1'b0, i < 6 ? uniform(0.0, CLK16_PERIOD) : near_edge());
      cycles(24);
      set_pd(1'b1, uniform(0.0, CLK16_PERIOD));
      cycles(3);
    end
    $display("normal wake-ups: %0d, fastest %.1f ns, slowest %.1f ns", wakeups, best_wakeup,
             worst_wakeup);

    // RF clock starting late, before and after the clear wait would end
    for (int delay = 0; delay <= 24; delay += 3) begin
      rf_on = 1'b0;
      cycles(4);
      set_pd(1'b0, uniform(0.0, CLK16_PERIOD));
      cycles(delay);
      #(uniform(0.0, CLK16_PERIOD));
      rf_on = 1'b1;
      cycles(24);
      set_pd(1'b1, uniform(0.0, CLK16_PERIOD));
      cycles(3);
    end

    // RF clock stopping and coming back: after ready, between clear and
    // ready, and during the clear wait
    for (int i = 0; i < 6; i++) begin
      set_pd(1'b0, uniform(0.0, CLK16_PERIOD));
      cycles(stop_at[i]);
      #(uniform(0.0, CLK16_PERIOD));
      stop_rf(stop_length[i]);
      cycles(30);
      set_pd(1'b1, uniform(0.0, CLK16_PERIOD));
      cycles(3);
    end

    // pd raised in every part of the sequence
    for (int raise = 1; raise <= 16; raise++) begin
      set_pd(1'b0, uniform(0.0, CLK16_PERIOD));
      cycles(raise);
      set_pd(1'b1, uniform(0.0, CLK16_PERIOD));
      cycles(2);
    end
    set_pd(1'b0, uniform(0.0, CLK16_PERIOD));
    cycles(24);

    // pd pulses at awkward phases of clk16, none shorter than 1.5 ns
    for (int i = 0; i < 60; i++) begin
      start = $unsigned($random(seed)) % 16;
      cycles(start);
      set_pd(1'b1, near_edge());
      if (i % 3 == 0) #(uniform(1.5, 4.0));
      else begin
        cycles(1 + $unsigned($random(seed)) % 2);
        #(near_edge());
      end
      pd = 1'b0;
    end
    cycles(24);

    $display("clear after a late or returning RF clock: %0d, %.1f to %.1f ns", restarts,
             restart_clear_min, restart_clear_max);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
