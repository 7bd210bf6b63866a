* notchrx wakeup: power-down release to settled bias, LNTA, vcm, sampler and ready
.include $ROOT/spice/clock_gen.spice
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

.save v(pd) v(ready) v(xtop.xcore.vcm) v(xtop.xcore.iout) v(xtop.clear)
+ @m.xtop.xcore.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
+ @m.xtop.xcore.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]

.options klu trtol=40
.control
* trtol 40: the figures are slow settlings to 1%, the clock edges only load
* them; see the wake-up time-step note in doc/notes. Final values are the
* means over the run's last 50 ns.
let tstop = 800n
let tfinal = 750n
tran 50p $&tstop
let ibias = @m.xtop.xcore.xbias.xm9.msky130_fd_pr__nfet_01v8[id]
let ilnta = @m.xtop.xcore.xlnta.xmcg.msky130_fd_pr__nfet_01v8_lvt[id]
let vcm = v(xtop.xcore.vcm)
meas tran tpd when v(pd)=0.9 fall=1
meas tran tready when v(ready)=0.9 rise=1
meas tran ibias_final avg ibias from=$&tfinal to=$&tstop
meas tran ilnta_final avg ilnta from=$&tfinal to=$&tstop
meas tran vcm_final avg vcm from=$&tfinal to=$&tstop

* settling time: the last instant outside 1% of the final value
let bias_out = abs(ibias / ibias_final - 1) > 0.01
let lnta_out = abs(ilnta / ilnta_final - 1) > 0.01
let vcm_out = abs(vcm / vcm_final - 1) > 0.01
let bias_us = 1e6 * (vecmax(time * bias_out) - tpd)
let lnta_us = 1e6 * (vecmax(time * lnta_out) - tpd)
let vcm_us = 1e6 * (vecmax(time * vcm_out) - tpd)
let ready_us = 1e6 * (tready - tpd)

* the sampler's DC current, from the mean of iout over vcm once ready: the
* capacitors integrate it over two taps each, so the mean offset is I*Tf/Cs
let offset = v(xtop.xcore.iout) - v(xtop.xcore.vcm)
meas tran offset_after avg offset from=tready to=$&tstop
let sampler_dc_ua = 1e6 * offset_after * 2.3e-12 / 576.13e-12

let wakeup = bias_us
if lnta_us > wakeup
  let wakeup = lnta_us
end
if vcm_us > wakeup
  let wakeup = vcm_us
end
if ready_us > wakeup
  let wakeup = ready_us
end
echo "bias_us = $&bias_us"
echo "lnta_us = $&lnta_us"
echo "vcm_us = $&vcm_us"
echo "ready_us = $&ready_us"
echo "sampler_dc_ua = $&sampler_dc_ua"
echo "wakeup_us = $&wakeup"
.endc
.end
