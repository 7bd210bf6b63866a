* notchrx_core: the analog front end, LNTA to readout

.subckt notchrx_core vdd vss rf_in ck_p ck_n pd bias_en clear bank ck_mon
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n

* references
xbias vdd vss bias_en ck_bias vbn vbp bias
xvcm vdd vss bias_en vbp vcm vcm vcm_buffer

* transconductor; the loop senses iout at the sampler
xlnta vdd vss bias_en vbn vbp rf_in iout iout vcm clear_sync cg_gate cg_gate lnta

* timing
xclock vdd vss ck_p ck_n pd clear g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3
+ dis_a dis_b lift_a lift_a_n lift_b lift_b_n clear_sync bank ck_mon ck_bias clock_gen

* both banks
xsampler vss vcm iout g_a0 g_a1 g_a2 g_a3 g_b0 g_b1 g_b2 g_b3 dis_a dis_b
+ lift_a lift_a_n lift_b lift_b_n
+ top_ia_p top_qa_p top_ia_n top_qa_n top_ib_p top_qb_p top_ib_n top_qb_n sampler

* readout
xro_ia_p vdd vss vbn top_ia_p out_ia_p readout
xro_ia_n vdd vss vbn top_ia_n out_ia_n readout
xro_qa_p vdd vss vbn top_qa_p out_qa_p readout
xro_qa_n vdd vss vbn top_qa_n out_qa_n readout
xro_ib_p vdd vss vbn top_ib_p out_ib_p readout
xro_ib_n vdd vss vbn top_ib_n out_ib_n readout
xro_qb_p vdd vss vbn top_qb_p out_qb_p readout
xro_qb_n vdd vss vbn top_qb_n out_qb_n readout
.ends notchrx_core
