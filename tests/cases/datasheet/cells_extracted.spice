* The cells of a bench with the drawn sampler
* sampler, extracted by Magic
.subckt sampler vss vcm iout top
C0 top vss 10f
C1 iout vss 2f
.ends sampler
* lnta
.subckt lnta vdd vss rf_in iout
R0 rf_in iout 1k
.ends lnta
