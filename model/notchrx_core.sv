// Real-number model of the analog core: LNTA, both sampler banks and the readout.
// The LNTA is a transconductance with a cubic term, an output resistance and a branch for its
// fold node, driving the iout node (Cp) that is switched onto one of eight capacitors (Cs) per
// tap, so each tap's charge and the charge shared through Cp at every tap change are
// integrated step by step. Taps follow
// the ck_p edges after clear, in the chip's order, and a held bank is read through a linear
// follower with the characterised gain and level.

`timescale 1ps / 1fs

module notchrx_core #(
    parameter real GM = 25e-3,  // S, short-circuit current per pin volt
    parameter real A3 = 0.0,  // 1/V^2, i = GM*(v - A3*v^3)
    parameter real ROUT = 50e3,  // ohm
    parameter real CP = 120e-15,  // F on iout beside Cs
    parameter real CS = 2.3e-12,  // F on each top plate while integrating
    parameter real CS_HOLD = 2.3e-12,  // F on each top plate while held
    parameter real RON = 0.0,  // ohm; 0 merges iout with the tap's capacitor
    parameter real GAP = 0.0,  // s with no switch closed after each tap change
    parameter real RFOLD = 0.0,  // ohm to the LNTA's fold-node branch; 0 leaves it out
    parameter real CFOLD = 0.0,  // F of that branch
    parameter real READOUT_GAIN = 0.94,
    parameter real READOUT_LEVEL = 0.40,  // V at the outputs for a held plate at rest
    parameter real HOLD_SHIFT = 0.50,  // V that the lift adds to a top plate
    parameter integer STEPS = 16  // integration steps per tap
) (
    input real rf_in,
    input logic ck_p,
    input logic ck_n,
    input logic pd,
    input logic bias_en,
    input logic clear,
    output logic bank,
    output logic ck_mon,
    output real out_ia_p,
    output real out_ia_n,
    output real out_qa_p,
    output real out_qa_n,
    output real out_ib_p,
    output real out_ib_n,
    output real out_qb_p,
    output real out_qb_n
);

  localparam real TAP_PS = 1e12 / (4.0 * 433.92e6);
  localparam real STEP_PS = TAP_PS / STEPS;

  // Capacitor c = 4*bank + line holds I+, Q+, I-, Q- for lines 0 to 3. Voltages are relative
  // to vcm.
  real top[8];
  real iout;
  real fold;
  real last_time;
  real held_current;
  integer tap;
  integer active;
  logic running;
  logic armed;
  integer sync_count;
  logic lift_a;
  logic lift_b;
  event tap_started;

  // The cubic turns over at 1/sqrt(3*A3), so the current is held at its peak beyond that
  // rather than falling back towards zero.
  function automatic real lnta_current(input real v);
    real limit;
    if (A3 > 0.0) begin
      limit = 1.0 / $sqrt(3.0 * A3);
      if (v > limit) v = limit;
      if (v < -limit) v = -limit;
    end
    return GM * (v - A3 * v * v * v);
  endfunction

  // A held plate keeps its charge, so its voltage scales by CS/CS_HOLD.
  function automatic real follower(input real plate, input logic lifted);
    real level;
    if (lifted) level = READOUT_LEVEL + READOUT_GAIN * plate * CS / CS_HOLD;
    else level = READOUT_LEVEL + READOUT_GAIN * (plate - HOLD_SHIFT);
    return level > 0.0 ? level : 0.0;
  endfunction

  // Integrate from the last update up to now. rf_in is held between its own events, so the
  // LNTA current is constant over every step, and the nodes (iout, the active capacitor when
  // RON separates it, the fold branch) are solved by backward Euler, which keeps their charge
  // exactly. Every change of rf_in ends a step, which keeps the result independent of where
  // the input's updates fall against the steps.
  task automatic advance();
    real now, h, a[3][3], b[3], v[3], c0, factor, sum;
    logic used[3];
    now = $realtime * 1e-12;
    h = now - last_time;
    if (h > 0.0 && running) begin
      for (int i = 0; i < 3; i++) begin
        b[i] = 0.0;
        for (int j = 0; j < 3; j++) a[i][j] = 0.0;
      end

      // iout, merged with the active capacitor when RON is zero
      c0 = CP;
      if (active >= 0 && RON == 0.0) c0 = CP + CS;
      a[0][0] = c0 / h + 1.0 / ROUT;
      b[0] = c0 / h * iout + held_current;

      used[1] = active >= 0 && RON > 0.0;
      if (used[1]) begin
        a[0][0] += 1.0 / RON;
        a[0][1] = -1.0 / RON;
        a[1][0] = -1.0 / RON;
        a[1][1] = CS / h + 1.0 / RON;
        b[1] = CS / h * top[active];
      end else begin
        a[1][1] = 1.0;
      end

      used[2] = RFOLD > 0.0;
      if (used[2]) begin
        a[0][0] += 1.0 / RFOLD;
        a[0][2] = -1.0 / RFOLD;
        a[2][0] = -1.0 / RFOLD;
        a[2][2] = CFOLD / h + 1.0 / RFOLD;
        b[2] = CFOLD / h * fold;
      end else begin
        a[2][2] = 1.0;
      end

      for (int k = 0; k < 3; k++)
        for (int i = k + 1; i < 3; i++) begin
          factor = a[i][k] / a[k][k];
          for (int j = k; j < 3; j++) a[i][j] -= factor * a[k][j];
          b[i] -= factor * b[k];
        end
      for (int i = 2; i >= 0; i--) begin
        sum = b[i];
        for (int j = i + 1; j < 3; j++) sum -= a[i][j] * v[j];
        v[i] = sum / a[i][i];
      end

      iout = v[0];
      if (used[1]) top[active] = v[1];
      else if (active >= 0) top[active] = iout;
      if (used[2]) fold = v[2];
    end
    last_time = now;
    held_current = lnta_current(rf_in);
  endtask

  // Close the switch of one capacitor. Without RON the charge on Cp is shared at once.
  task automatic connect(input integer index);
    if (RON == 0.0) begin
      iout = (CP * iout + CS * top[index]) / (CP + CS);
      top[index] = iout;
    end
    active = index;
  endtask

  task automatic drive_outputs();
    if (!bias_en || pd) begin
      out_ia_p = 0.0;
      out_ia_n = 0.0;
      out_qa_p = 0.0;
      out_qa_n = 0.0;
      out_ib_p = 0.0;
      out_ib_n = 0.0;
      out_qb_p = 0.0;
      out_qb_n = 0.0;
    end else begin
      out_ia_p = follower(top[0], lift_a);
      out_qa_p = follower(top[1], lift_a);
      out_ia_n = follower(top[2], lift_a);
      out_qa_n = follower(top[3], lift_a);
      out_ib_p = follower(top[4], lift_b);
      out_qb_p = follower(top[5], lift_b);
      out_ib_n = follower(top[6], lift_b);
      out_qb_n = follower(top[7], lift_b);
    end
  endtask

  task automatic discharge(input integer first);
    for (int c = first; c < first + 4; c++) top[c] = 0.0;
  endtask

  initial begin
    for (int c = 0; c < 8; c++) top[c] = 0.0;
    iout = 0.0;
    fold = 0.0;
    last_time = 0.0;
    held_current = 0.0;
    tap = 0;
    active = -1;
    running = 1'b0;
    armed = 1'b0;
    sync_count = 0;
    lift_a = 1'b0;
    lift_b = 1'b0;
    bank = 1'b0;
    drive_outputs();
  end

  // Integration steps between the clock edges, on an absolute grid
  always @(rf_in) advance();

  initial begin
    longint step;
    step = 0;
    forever begin
      step++;
      #(step * STEP_PS - $realtime);
      advance();
      drive_outputs();
    end
  end

  // Clear and its release, resynchronised on four ck_n edges
  always @(posedge clear or posedge pd or negedge bias_en) begin
    advance();
    running = 1'b0;
    armed = 1'b0;
    sync_count = 0;
    active = -1;
    iout = 0.0;
    fold = 0.0;
    discharge(0);
    discharge(4);
    lift_a = 1'b0;
    lift_b = 1'b0;
    bank = 1'b0;
    drive_outputs();
  end

  always @(posedge ck_n)
    if (!clear && !pd && bias_en && !running && !armed) begin
      sync_count = sync_count + 1;
      if (sync_count >= 4) armed = 1'b1;
    end

  // Tap changes on both ck_p edges. The first tap after release is tap 0, bank A, phase 0.
  always @(ck_p) begin
    advance();
    if (armed && !running && !clear) begin
      running = 1'b1;
      armed = 1'b0;
      tap = 0;
      connect(0);
    end else if (running) begin
      active = -1;
      tap = (tap + 1) % 16;

      // hold, discharge and the bank port
      case (tap)
        1: lift_b = 1'b1;
        4: bank = 1'b1;
        5: begin
          lift_b = 1'b0;
          discharge(4);
        end
        9: lift_a = 1'b1;
        12: bank = 1'b0;
        13: begin
          lift_a = 1'b0;
          discharge(0);
        end
        default: ;
      endcase

      if (GAP == 0.0) connect(4 * (tap / 8) + tap % 4);
      else -> tap_started;
    end
    drive_outputs();
  end

  always @(tap_started) begin
    #(GAP * 1e12);
    advance();
    if (running) connect(4 * (tap / 8) + tap % 4);
    drive_outputs();
  end

  // ck/16 for the sequencer's activity check, reset by pd
  logic [3:0] monitor;

  always @(posedge ck_p or posedge pd)
    if (pd) monitor <= '0;
    else monitor <= monitor + 1'b1;

  assign ck_mon = monitor[3];

endmodule
