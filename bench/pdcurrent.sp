* notchrx pdcurrent: supply current in power-down with both clocks running
* The transient starts from the operating point with pd high. A node that is
* left floating sits there at its leakage balance, which is where it would
* drift to after a long power-down, so the run need not wait for the drift.
* The current is averaged over four clk16 periods (250 ns, 217 RF clock
* periods) after 150 ns of both clocks running.
.include $ROOT/spice/clock_gen.spice
.include $ROOT/spice/bias.spice
.include $ROOT/spice/notchrx_core.spice
.include $ROOT/spice/notchrx.spice
.include $ROOT/build/sequencer/sequencer.spice
.param tck={1/867.84e6} tedge=80p t16=62.5n

Vclk16 clk16_src 0 PULSE(0 {vdd} 0 1n 1n {t16/2-1n} {t16})
Vckp ckp_src 0 PULSE(0 {vdd} 0 {tedge} {tedge} {tck/2-tedge} {tck})
Vckn ckn_src 0 PULSE({vdd} 0 0 {tedge} {tedge} {tck/2-tedge} {tck})
Rckp ckp_src ck_p 50
Rckn ckn_src ck_n 50

Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vss vss 0 0
xtie vss vss vbench vbench pd pd_low sky130_fd_sc_hd__conb_1
xbuf_clk16 clk16_src vss vss vbench vbench clk16 sky130_fd_sc_hd__buf_2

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

.save i(vdd)

.options klu
.control
tran 100p 400n
meas tran idd avg i(vdd) from=150n to=400n
let idd_pd_ua = -1e6 * idd
echo "idd_pd_ua = $&idd_pd_ua"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
