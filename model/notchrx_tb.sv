// Testbench of the notchrx model: clocks, power-down release and tones on the pin

`timescale 1ps / 1fs

module notchrx_tb;

  parameter real GM = 25e-3;
  parameter real A3 = 0.0;
  parameter real ROUT = 50e3;
  parameter real CP = 120e-15;
  parameter real CS = 2.3e-12;
  parameter real CS_HOLD = 2.3e-12;
  parameter real RON = 0.0;
  parameter real GAP = 0.0;
  parameter real RFOLD = 0.0;
  parameter real CFOLD = 0.0;
  parameter real READOUT_GAIN = 0.94;
  parameter real READOUT_LEVEL = 0.40;
  parameter real HOLD_SHIFT = 0.50;
  parameter integer STEPS = 16;

  localparam real HALF_CK_PS = 1e12 / (2.0 * 867.84e6);
  localparam real RF_STEP_PS = HALF_CK_PS / 32.0;
  localparam real ROW_PS = HALF_CK_PS / 16.0;
  localparam real READ_DELAY_PS = 350.0;
  localparam real PI = 3.14159265358979323846;
  localparam integer MAX_SEGMENTS = 4096;

  real rf_in;
  logic ck_p, ck_n, clk16, pd;
  logic ready, bank;
  real out_ia_p, out_ia_n, out_qa_p, out_qa_n, out_ib_p, out_ib_n, out_qb_p, out_qb_n;

  notchrx #(
      .GM(GM),
      .A3(A3),
      .ROUT(ROUT),
      .CP(CP),
      .CS(CS),
      .CS_HOLD(CS_HOLD),
      .RON(RON),
      .GAP(GAP),
      .RFOLD(RFOLD),
      .CFOLD(CFOLD),
      .READOUT_GAIN(READOUT_GAIN),
      .READOUT_LEVEL(READOUT_LEVEL),
      .HOLD_SHIFT(HOLD_SHIFT),
      .STEPS(STEPS)
  ) dut (
      .rf_in(rf_in),
      .ck_p(ck_p),
      .ck_n(ck_n),
      .clk16(clk16),
      .pd(pd),
      .ready(ready),
      .bank(bank),
      .out_ia_p(out_ia_p),
      .out_ia_n(out_ia_n),
      .out_qa_p(out_qa_p),
      .out_qa_n(out_qa_n),
      .out_ib_p(out_ib_p),
      .out_ib_n(out_ib_n),
      .out_qb_p(out_qb_p),
      .out_qb_n(out_qb_n)
  );

  // Tone segments
  real seg_start[MAX_SEGMENTS];
  real seg_stop[MAX_SEGMENTS];
  real seg_omega[MAX_SEGMENTS];
  real seg_amplitude[MAX_SEGMENTS];
  real seg_phase[MAX_SEGMENTS];
  integer segments;
  integer first_open;

  real stop_s;
  real table_from_s;
  string stimulus_path, table_path, samples_path;
  integer table_file, samples_file;

  function automatic real pin_voltage(input real t);
    real sum;
    sum = 0.0;
    for (int s = first_open; s < segments; s++) begin
      if (seg_start[s] > t) break;
      if (t < seg_stop[s]) sum += seg_amplitude[s] * $sin(seg_omega[s] * (t - seg_start[s]) + seg_phase[s]);
    end
    return sum;
  endfunction

  // Plusargs: +stop=SECONDS, +stimulus=FILE with lines "start stop frequency amplitude phase"
  // (s, Hz, V at the pin, rad) sorted by start, +table=FILE from +table_from=SECONDS in the
  // frontend bench's format, +samples=FILE with the outputs at every read instant
  initial begin
    integer file, count;
    real start, stop, frequency, amplitude, phase;

    segments = 0;
    first_open = 0;
    if (!$value$plusargs("stop=%f", stop_s)) $fatal(1, "notchrx_tb: +stop= is required");
    if (!$value$plusargs("table_from=%f", table_from_s)) table_from_s = 0.0;

    if ($value$plusargs("stimulus=%s", stimulus_path)) begin
      file = $fopen(stimulus_path, "r");
      if (file == 0) $fatal(1, "notchrx_tb: cannot read %s", stimulus_path);
      while (!$feof(file)) begin
        count = $fscanf(file, "%f %f %f %f %f\n", start, stop, frequency, amplitude, phase);
        if (count == 5) begin
          if (segments == MAX_SEGMENTS) $fatal(1, "notchrx_tb: more than %0d segments", MAX_SEGMENTS);
          if (segments > 0 && start < seg_start[segments-1])
            $fatal(1, "notchrx_tb: segments of %s are not sorted by start", stimulus_path);
          seg_start[segments] = start;
          seg_stop[segments] = stop;
          seg_omega[segments] = 2.0 * PI * frequency;
          seg_amplitude[segments] = amplitude;
          seg_phase[segments] = phase;
          segments++;
        end else if (count != -1) begin
          $fatal(1, "notchrx_tb: unreadable line in %s", stimulus_path);
        end
      end
      $fclose(file);
    end

    table_file = 0;
    samples_file = 0;
    if ($value$plusargs("table=%s", table_path)) begin
      table_file = $fopen(table_path, "w");
      $fwrite(table_file, "time v(bank) v(rf_in) v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n)");
      $fwrite(table_file, " v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)\n");
    end
    if ($value$plusargs("samples=%s", samples_path)) begin
      samples_file = $fopen(samples_path, "w");
      $fwrite(samples_file, "time bank out_ia_p out_ia_n out_qa_p out_qa_n");
      $fwrite(samples_file, " out_ib_p out_ib_n out_qb_p out_qb_n\n");
    end

    #(stop_s * 1e12);
    if (!ready) $fatal(1, "notchrx_tb: ready never rose");
    if (table_file != 0) $fclose(table_file);
    if (samples_file != 0) $fclose(samples_file);
    $finish;
  end

  // Clocks from absolute times, so that rounding never accumulates
  initial begin
    longint half_periods;
    ck_p = 1'b0;
    ck_n = 1'b1;
    half_periods = 0;
    forever begin
      half_periods++;
      #(half_periods * HALF_CK_PS - $realtime);
      ck_p = ~ck_p;
      ck_n = ~ck_n;
    end
  end

  initial begin
    clk16 = 1'b0;
    forever #31250 clk16 = ~clk16;
  end

  initial begin
    pd = 1'b1;
    #20000 pd = 1'b0;
  end

  // Pin voltage
  initial begin
    longint step;
    real t;
    rf_in = 0.0;
    step = 0;
    forever begin
      t = $realtime * 1e-12;
      while (first_open < segments && seg_stop[first_open] <= t) first_open++;
      rf_in = pin_voltage(t);
      step++;
      #((step + 0.5) * RF_STEP_PS - $realtime);
    end
  end

  // Tables
  initial begin
    longint row;
    row = 0;
    wait (table_file != 0);
    forever begin
      #((row + 0.5) * ROW_PS - $realtime);
      row++;
      if ($realtime * 1e-12 >= table_from_s)
        $fwrite(table_file, "%.9e %.4f %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", $realtime * 1e-12,
                bank ? 1.8 : 0.0, rf_in, out_ia_p, out_ia_n, out_qa_p, out_qa_n, out_ib_p, out_ib_n,
                out_qb_p, out_qb_n);
    end
  end

  always @(bank)
    if (samples_file != 0 && ready) begin
      #(READ_DELAY_PS);
      $fwrite(samples_file, "%.9e %0d %.9e %.9e %.9e %.9e %.9e %.9e %.9e %.9e\n", $realtime * 1e-12, bank,
              out_ia_p, out_ia_n, out_qa_p, out_qa_n, out_ib_p, out_ib_n, out_qb_p, out_qb_n);
    end

  initial begin
    wait (ready);
    $display("ready_s = %.6e", $realtime * 1e-12);
  end

endmodule
