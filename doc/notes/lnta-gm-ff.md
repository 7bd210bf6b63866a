# The LNTA's Gm at ff and the NMOS cascode gate

The common-gate device MCG passes its signal current to iout through the NMOS
cascode MC. Its drain (the fold node nf) sits at the cascode gate vbc less
MC's Vgs, so vbc sets how far MCG is above its Vdsat. With too little room
MCG's output conductance takes part of the signal current at the fold node,
and the short-circuit Gm falls even though the input conductance and S11
hardly move.

## The old gate and why it failed at ff

vbc used to be an lvt diode MR6 (2.3/0.25) over res_high_po RBS, fed with a
copy of the LNTA's bias. The drop on RBS follows both the LNTA current and the
resistor corner, and both are high at ss and low at ff, so nbs ran from
110 mV at ff, 1.62 V, -40 C to 295 mV at ss, 1.62 V, 125 C. MCG needs about
the same at ss and ff: its Vdsat (76 to 86 mV cold, 144 to 162 mV hot, almost
independent of the process corner) plus 100 mV, over a pin that sits 18 to
51 mV above ground on the choke's resistance. At ff it had 32 to 47 mV, and
only 0.81 of its gm reached iout at ff_hot (0.93 at ss_cold).

The other end of the range is MC. At 1.62 V and 125 C iout sits at 0.50 V,
and MC's Vdsat (133 to 154 mV) and MCG's together leave 130 to 210 mV for both
margins, so vbc cannot simply rise. At ss_cold MC also needs its DC margin,
because lnta_swing_mc kept only 18.6 mV at iout's lowest point on b1c48d8
(`signoff sim signoff/notchrx.toml frontend --corner ss_cold`).

## The gate as drawn

MR6 is now 9.2/1 (two fingers), sixteen times the old gate area, which takes
most of MR6's share of the Gm spread under mismatch (doc/notes/mismatch-gain-spread.md).
Its source node nbs is a divider: RBS (L 10) to vss and RBV (L 33) from vcm.
vcm is a resistor ratio of vdd, with no threshold or resistor corner in it, so
the part of nbs that comes from vcm moves nf against the threshold (up at ff,
down at ss). The L 1 diode's Vgs against MC's (L 0.25) adds a term that rises
with temperature, as MCG's Vdsat does. RBV draws about 8 uA from vcm.

## Attempts

The design runs are copies of the s11 deck with the LNTA subcircuit swapped,
run with ngspice by hand on deb1f42's bench (schematic, averaged bias). The
cases are ff_hot, ss_cold, tt, then ff at 1.62 V and -40 C, ss at 1.62 V and
125 C, and ff at 1.62 V and 125 C.

| Attempt | Gm (mS) | MCG over Vdsat (mV) | MC over Vdsat (mV) | Outcome |
|---|---|---|---|---|
| as on b1c48d8 | 22.5, 28.9, 26.6, 19.4, 28.8, 20.6 | 47, 92, 76, 32, 118, 36 | 247, 224, 242, 307, 25, 154 | lnta_gm missed at ff_hot |
| 1. RBS L 13 | 25.8, 30.5, 28.8, 22.4, -, - | 102, 139, 127, 62, -, - | 193, 177, 191, 278, -, - | every corner moves together, and MC at ss_cold loses 47 mV |
| 2. replica of MC over an lvt device in triode with its gate on vbc (W 1.2/1) | 24.7, 24.9, 25.4, 19.1, 27.9, 23.2 | 78, 43, 59, 30, 93, 69 | 217, 272, 259, 308, 51, 121 | the triode drop follows the overdrive and rises too fast with temperature, so cold cases lose Gm |
| 3. divider from vcm, MR6 2.3/0.25, RBS L 7.2, RBV L 33 | 24.9, 29.9, 28.1, 23.8, 28.1, 22.2 | 83, 117, 107, 84, 98, 55 | 211, 198, 211, 255, 46, 135 | ff lifted, MC at ss_cold 26 mV lower |
| 4. divider from vcm, MR6 9.2/1, RBS L 10.5, RBV L 33 (deb1f42) | 25.1, 29.1, 27.8, 22.9, 27.9, 21.8 | 86, 97, 99, 69, 94, 49 | 208, 219, 219, 270, 50, 141 | kept |

Attempt 2 with the triode device at W 1/1 gave 26.8 mS at ff_hot but left MC
66 mV at ff, 1.62 V, 125 C, under lnta_iout_headroom_crossings.

## Results

`signoff sim signoff/notchrx.toml s11` at the three corners, which also runs
the supply and temperature sweeps of the crossing rows, on b1c48d8 and on
7a59621 (this gate, plus the cascode current and load cascode changes of
doc/notes/lnta-swing.md). Schematic LNTA with the averaged bias.

| Case | Gm (mS) | MCG (mV) | MC (mV) | ML2 (mV) | ML1 (mV) | Rout (kohm) | iout (fF) | S11 (dB) |
|---|---|---|---|---|---|---|---|---|
| tt | 26.64, 28.37 | 76, 98 | 242, 216 | 330, 406 | 316, 200 | 66.2, 79.2 | 116.8, 118.0 | -15.37, -14.38 |
| ss_cold | 28.88, 29.84 | 92, 97 | 224, 215 | 269, 410 | 362, 189 | 122.9, 118.9 | 121.2, 121.4 | -13.87, -13.43 |
| ff_hot | **22.53**, 25.59 | 47, 85 | 247, 204 | 168, 249 | 431, 307 | 29.7, 42.1 | 116.4, 117.6 | -18.59, -16.60 |
| tt, 1.62 V | 25.45, 26.69 | 68, 78 | 196, 182 | 303, 385 | 225, 106 | 49.4, 48.4 | 120.5, 121.9 | -16.23, -15.53 |
| tt, 1.62 V, -40 C | 24.85, 26.85 | 62, 81 | 266, 243 | 270, 370 | 396, 267 | 70.1, 99.8 | 115.8, 116.1 | -16.62, -15.43 |
| tt, 1.98 V, -40 C | 27.17, 29.91 | 74, 118 | 362, 314 | 337, 408 | 568, 463 | 126.8, 638.8 | 111.1, 111.2 | -14.99, -13.49 |
| tt, 1.62 V, 125 C | 26.09, 26.30 | 81, 80 | 83, 81 | 224, 320 | 81, -55 | 21.7, 13.8 | 142.8, 143.8 | -15.85, -15.83 |
| tt, 1.98 V, 125 C | 28.14, 29.33 | 100, 118 | 169, 144 | 263, 363 | 277, 127 | 47.0, 43.4 | 123.4, 126.2 | -14.42, -13.82 |
| ss_cold, 1.98 V | 31.64, **33.21** | 112, 140 | 312, 279 | 339, 458 | 527, 371 | 434, 1746 | 115.4, 115.8 | -12.40, -11.76 |
| ss_cold, 125 C | 28.80, 28.19 | 118, 115 | 25, 34 | 303, 424 | -52, -193 | 11.5, 9.3 | 182.6, 173.1 | -14.17, -14.46 |
| ss_cold, 1.98 V, 125 C | 32.16, **32.44** | 159, 159 | 82, 77 | 352, 475 | 120, -54 | 35.7, 19.4 | 143.5, 146.6 | -12.23, -12.17 |
| ff_hot, 1.62 V | **20.60**, **22.35** | 36, 49 | 154, 136 | 132, 209 | 227, 110 | **19.4**, 20.1 | 125.3, 127.4 | -19.16, -18.98 |
| ff_hot, 1.62 V, -40 C | **19.36**, 23.38 | 32, 65 | 307, 271 | 259, 324 | 439, 346 | 31.6, 65.9 | 110.8, 111.7 | -19.15, -18.62 |
| ff_hot, -40 C | **21.66**, 26.48 | 42, 100 | 406, 345 | 295, 359 | 641, 549 | 43.9, 213.4 | 107.6, 107.3 | -18.95, -16.05 |

lnta_gm now keeps 2.6 mS (11%) at ff_hot, and lnta_rout_crossings is met
(20.1 kohm, from 19.4), as are every other s11 row. The Gm window of 23 to
32 mS is still missed at two ends. At ff, 1.62 V, 125 C (22.35 mS) MCG keeps
49 mV, because MC must keep lnta_iout_headroom_crossings there and the two
share 0.19 V. At ss with 1.98 V (33.21 and 32.44 mS) MCG has more than it
needs, because the vcm part of nbs and the LNTA's current both rise with the
supply. The current's part is MR1: at ss_cold and 1.62 V it has 136 mV for a
Vdsat of 91 mV, so its ratio to the bias is 1.35 there and 1.46 at 1.98 V. A
cascode would take more of that room, so the fix left is more room for MR1
(a lower Vgs on MR2 and MF) and then a vbc with less supply in it.

iout grows by 1.2 fF at tt and ff_hot, since MC's drain sits nearer its
source. The frontend, stability and start-up runs are in
doc/notes/lnta-swing.md.
