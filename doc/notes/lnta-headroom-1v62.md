# LNTA headroom at 1.62 V and 125 C

The LNTA's output sits at vcm, which is 0.31 vdd, so at 1.62 V the PMOS load
stack (RL, ML1, ML2) has 1.12 V and the NMOS stack (MCG, MC) about 0.46 V
above the pin. With resistors low the constant-gm bias runs the LNTA at
3.3 mA there, about 40% more than with them high (doc/notes/crossings.md).
Before this change ML2 was 39 mV into triode at ff_hot with vdd 1.62 and MC
kept 60 mV, which gave an output resistance of 10.8 kohm.

## Load side

Both PMOS cascodes used to share vbpc, a diode drop under a fixed resistor
drop from vdd. That puts ML1's drain at a fixed distance under vdd, so ML2
took every millivolt the supply lost. It also cannot serve both ends of the
corner range: ML1 needs the drop large at ss_cold and ML2 needs it small at
ff_hot and 1.62 V, and the two margins added up to about 175 mV whatever RPC
and MR4 were.

ML2's gate now has its own bias, vbpo, taken from vcm. MRV (lvt, W 8, body at
vdd like ML2) carries 2.5 uA out of vcm in weak inversion, so its gate sits
about one threshold under vcm, and RPO lifts vbpo 0.15 V above that gate. ML2
at its own density then sits at about its Vdsat plus 100 mV over iout, which
follows the supply through vcm, and ML1 gets the rest. At ss_cold MRV cannot
carry its current and vbpo rests near vss, which leaves ML2 220 mV. vbpc still
biases the fold cascode MFC.

ML1 also needs less of the stack. It now has its own reference (MR8 sinks
20 uA from vbnf into the diode MR9), with 0.1 V on RR9 and RL instead of
0.2 V, so its mirror ratio holds and the drop on RL halves. The fold source MF
keeps its 0.2 V, because it carries five times the current and its noise
dominates (see attempt 2). In power-down MPD5 pulls vbpo to vss and MPD6 pulls
vbplb to vdd, and MR7 and MR8 cut the new paths.

The separate gate for ML1 has 1 pF to vdd, and this raised the output
resistance at every corner (51 to 73 kohm at tt, 21.8 to 29.6 kohm at ff_hot).
Before, ML1 and MF shared vbpl with no capacitance on it, so the fold node's
swing reached vbpl through MF's gate-drain overlap and moved the load current
with the output.

## Figures

`signoff sim signoff/notchrx.toml s11` at each corner on commit 2a7fb7c, the
row figures and the margins over Vdsat. The sweep points are those of the
rows' `at`.

| Corner | Rout (kohm) | MC (mV) | ML2 (mV) | ML1 (mV) | MCG (mV) | Gm (mS) | S11 (dB) | iout, LNTA (fF) |
|---|---|---|---|---|---|---|---|---|
| tt | 72.6 | 212 | 131 | 457 | 92 | 30.0 | -13.25 | 91.9 |
| ss_cold | 89.8 | 256 | 221 | 457 | 73 | 24.4 | -17.08 | 87.6 |
| ff_hot | 29.6 | 117 | 151 | 252 | 109 | 34.1 | -11.49 | 102.5 |
| ff_hot, 1.62 V | **13.3** | **60** | 109 | 87 | 76 | 29.6 | -13.70 | 124.7 |
| ff_hot, 1.62 V, -40 C | 61.3 | 240 | 103 | 470 | 65 | 30.8 | -12.80 | 91.0 |
| ff_hot, -40 C | 324 | 312 | 156 | 627 | 92 | 36.6 | -10.42 | 85.5 |
| ss_cold, 125 C | 28.0 | 84 | 113 | 228 | 91 | 24.5 | -17.12 | 114.7 |

Before the change the same runs gave Rout 51.1, 62.0 and 21.8 kohm and
92.3, 89.0 and 109.7 fF at tt, ss_cold and ff_hot, and at ff_hot with 1.62 V
10.8 kohm with ML2 at -39 mV. Noise, stability and the wake-up are in the
crossings note's section on the mend.

## What is still missed

lnta_rout_crossings and lnta_iout_headroom_crossings are still missed, now on
the NMOS side. At ff_hot with 1.62 V the pin sits 45 mV up on the choke's DC
resistance, iout at 0.505 V, and the Vdsats of MC and MCG take 0.32 V of the
0.46 V between them at 3.3 mA. Moving vbc only trades one margin for the
other. With RBS at L 8, MC gets 96 mV but MCG keeps 38 mV, Gm falls to
26.3 mS and Rout to 10.5 kohm, and at ss_cold Gm falls to 22.4 mS (the s11
deck by hand). With the PMOS load replaced by an ideal source the NMOS side
alone gives 15.7 kohm there, so Rout is held by the NMOS side. A wider MC
costs about 0.8 fF of iout per micron.
What is left is the first fix in doc/notes/crossings.md: an LNTA current that
does not grow as 1/R with resistors low. Scaling every LNTA current to 0.7 of
its value at ff_hot with 1.62 V, which is about the current there with
resistors high, gives MC 99 mV, MCG 85 mV, ML2 93 mV, Rout 28.2 kohm and Gm
24.2 mS once RBS is lengthened to L 13 (sizes scaled by hand in the s11 deck,
so not a circuit). Such a reference must keep its current with resistors high,
because Gm is only 1.5 mS over its row at ss_cold and at ss_cold with 125 C.

## Attempts

The design runs use the s11 deck with the LNTA swapped, run by hand with
ngspice, one variant at a time.

| Attempt | ff_hot, 1.62 V: ML2 / ML1 / MC (mV), Rout | Cost | Run |
|---|---|---|---|
| 1. All PMOS degeneration halved, RPC shortened to L 18, both cascodes on vbpc | 141 / 121 / 47, 10.9 kohm | ML1 and MF fall to 65 mV at ss_cold | the s11 deck by hand |
| 2. ML2's gate from vcm, all PMOS degeneration halved | 118 / 100 / 54, 11.4 kohm | noise figure 8.54, 8.71, 8.82 dB at tt, ss_cold, ff_hot against 7.83, 8.18, 7.96 dB | `signoff sim` of s11 and noise on a variant schematic that was not kept |
| 3. ML2's gate from vcm, own reference for ML1 at 0.1 V (kept) | 109 / 87 / 60, 13.3 kohm | none found, see the crossings note | `signoff sim` on 2a7fb7c |
