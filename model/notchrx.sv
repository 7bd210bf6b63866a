// Real-number model of the notchrx macro: the core model and the wake-up sequencer's RTL

`timescale 1ps / 1fs

module notchrx #(
    parameter real GM = 25e-3,
    parameter real A3 = 0.0,
    parameter real ROUT = 50e3,
    parameter real CP = 120e-15,
    parameter real CS = 2.3e-12,
    parameter real CS_HOLD = 2.3e-12,
    parameter real RON = 0.0,
    parameter real GAP = 0.0,
    parameter real RFOLD = 0.0,
    parameter real CFOLD = 0.0,
    parameter real READOUT_GAIN = 0.94,
    parameter real READOUT_LEVEL = 0.40,
    parameter real HOLD_SHIFT = 0.50,
    parameter integer STEPS = 16
) (
    input real rf_in,
    input logic ck_p,
    input logic ck_n,
    input logic clk16,
    input logic pd,
    output logic ready,
    output logic bank,
    output real out_ia_p,
    output real out_ia_n,
    output real out_qa_p,
    output real out_qa_n,
    output real out_ib_p,
    output real out_ib_n,
    output real out_qb_p,
    output real out_qb_n
);

  logic bias_en, clear, ck_mon;

  notchrx_core #(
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
  ) core (
      .rf_in(rf_in),
      .ck_p(ck_p),
      .ck_n(ck_n),
      .pd(pd),
      .bias_en(bias_en),
      .clear(clear),
      .bank(bank),
      .ck_mon(ck_mon),
      .out_ia_p(out_ia_p),
      .out_ia_n(out_ia_n),
      .out_qa_p(out_qa_p),
      .out_qa_n(out_qa_n),
      .out_ib_p(out_ib_p),
      .out_ib_n(out_ib_n),
      .out_qb_p(out_qb_p),
      .out_qb_n(out_qb_n)
  );

  sequencer sequencer (
      .clk16(clk16),
      .pd(pd),
      .ck_mon(ck_mon),
      .bias_en(bias_en),
      .clear(clear),
      .ready(ready)
  );

endmodule
