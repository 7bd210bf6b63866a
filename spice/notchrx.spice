* notchrx: the macro, front end and wake-up sequencer

.subckt notchrx vdd vss rf_in ck_p ck_n clk16 pd ready bank
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n
xcore vdd vss rf_in ck_p ck_n pd bias_en clear bank ck_mon
+ out_ia_p out_ia_n out_qa_p out_qa_n out_ib_p out_ib_n out_qb_p out_qb_n notchrx_core
xsequencer vdd vss clk16 pd ck_mon bias_en clear ready sequencer
.ends notchrx
