* notchrx wakeup: power-down release to settled bias, LNTA, vcm, sampler and ready
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/notchrx_core.spice
.include $ROOT/spice/notchrx.spice
.include $ROOT/build/sequencer/sequencer.spice
.param tck={1/867.84e6} tedge=80p
.param tpd=20n t16=62.5n

* pd falls 1 ns after a clk16 rising edge, the slowest phase for the synchroniser
Vpd pd_src 0 PWL(0 {vdd} {tpd+1n} {vdd} {tpd+1.1n} 0)
Vclk16 clk16_src 0 PULSE(0 {vdd} {tpd} 1n 1n {t16/2-1n} {t16})
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0
xbuf_pd pd_src vss vss vbench vbench pd sky130_fd_sc_hd__buf_2
xbuf_clk16 clk16_src vss vss vbench vbench clk16 sky130_fd_sc_hd__buf_2

* antenna port terminated, no signal
Rsource rf_in 0 50
Cpad rf_in 0 0.5p
Lchoke rf_in choke 200n
Rchoke choke 0 {2*3.14159265*433.92e6*200n/30}

xtop vdd vss rf_in ck_p ck_n clk16 pd ready bank
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n notchrx
Cadc_ia_p out_ia_p 0 0.5p
Cadc_ia_n out_ia_n 0 0.5p
Cadc_qa_p out_qa_p 0 0.5p
Cadc_qa_n out_qa_n 0 0.5p
Cadc_ib_p out_ib_p 0 0.5p
Cadc_ib_n out_ib_n 0 0.5p
Cadc_qb_p out_qb_p 0 0.5p
Cadc_qb_n out_qb_n 0 0.5p
Cbank bank 0 50f
xready ready vss vss vbench vbench ready_load sky130_fd_sc_hd__inv_1

.save v(pd) v(ready) v(bank) v(xtop.xcore.vcm)
+ v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)
+ @m.xtop.xcore.xbias.xcore.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xcore.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
+ @m.xtop.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[id]
+ @m.xtop.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[id]

.options klu trtol=40
.control
set wr_vecnames
set wr_singlescale

* trtol 40: the figures are slow settlings to 1%, the clock edges only load
* them (doc/notes/wakeup-time-step.md). The run goes 290 ns past ready so
* that scripts/wakeup.tcl can show its final values are final.
tran 50p 1000n

* the sampler's DC current is what the load cascode ML2 brings into iout less
* what the common-gate cascode MC takes out; the clear dump is off after ready
* and the loop's sense resistor carries no DC
let ibias = @m.xtop.xcore.xbias.xcore.xm9.msky130_fd_pr__nfet_01v8[id]
let ilnta = @m.xtop.xcore.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
let isampler = @m.xtop.xcore.xlnta.xml2.msky130_fd_pr__pfet_01v8_lvt[id] - @m.xtop.xcore.xlnta.xmc.msky130_fd_pr__nfet_01v8_lvt[id]
let vcm = v(xtop.xcore.vcm)
wrdata wakeup.dat v(pd) v(ready) ibias ilnta vcm isampler v(bank)
+ v(out_ia_p) v(out_ia_n) v(out_qa_p) v(out_qa_n) v(out_ib_p) v(out_ib_n) v(out_qb_p) v(out_qb_n)
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
