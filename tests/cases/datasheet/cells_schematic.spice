* The cells of a bench on schematics alone
* lnta
.subckt lnta vdd vss rf_in iout
R0 rf_in iout 1k
.ends lnta
