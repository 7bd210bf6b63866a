# Capacitance on iout

Charge left on iout when one integration switch opens and the next closes moves
into the next tap's capacitor, so the capacitance on iout beside Cs is budgeted
at 4% of Cs at cap low (80 fF). The drawn array itself brings about 30 fF
(`iout_cp_ff` less `iout_cp_lnta_ff` of bench/s11.sp), which leaves about 50 fF
for the LNTA.

## Where the LNTA's share comes from

bench/s11.sp prints `iout_cp_lnta_ff`, the LNTA alone with its loop in control.
The share has three parts:

- the drains of the cascode MC and the load cascode ML2, with their overlap
  capacitance, about 2 fF per micron of width together;
- the fold node, which iout sees through the cascode as roughly C_nf/(gm*ro);
  adding 300 fF on the fold node raised iout by 8.7, 5.9 and 15.2 fF at tt,
  ss_cold and ff_hot (the s11 deck by hand), so the fold node's
  own 0.5 to 0.6 pF shows as 15 to 30 fF;
- the clear switch, the 200 kohm sense resistor and the 10 fF wire estimate,
  about 15 fF.

The widths are set by other rows. The cascode and the load carry 20 bias units,
near the 0.28 mA signal peak at -28 dBm (doc/notes/lnta-gm.md). At ff_hot the
constant-gm bias gives them 0.6 mA, and the PMOS cascode then needs W 48 to keep
100 mV over a Vdsat of 0.45 V, the NMOS cascode W 64 to share 0.61 V of iout with
the common-gate device (doc/notes/lnta-pmos-headroom.md). Longer devices for
Rout raise the fold node's capacitance as well.

## Attempts

| Attempt | LNTA share tt / ss_cold / ff_hot (fF) | With the array at ff_hot (fF) | Run |
|---|---|---|---|
| First cut (for reference) | 48 / 46 / 61 | | bench/s11.sp by hand on the first cut's netlist |
| 1. Common-gate device L 0.25, cascode W 56 L 0.18 | 84 / 81 / 97 | 127 | bench/s11.sp by hand on that variant |
| 2. As 3, with the fold cascode at W 60 on its own gate bias, to shrink the fold node | 87 / 85 / 102 | 131 | bench/s11.sp by hand on that variant |
| 3. Common-gate device L 0.35, cascode W 64 L 0.25, clear switch W 6 (landed) | 92 / 89 / 110 | 139 | `signoff sim signoff/notchrx.toml s11` at each corner on commit 52997ff |

Attempt 1 misses Rout at ff_hot (16.2 kohm), and attempt 2 costs the fold
source its headroom (59 to 74 mV) for 5 fF, so attempt 3 is kept. None meets the
budget, and iout_parasitic stays on the pending list with 139 fF at ff_hot
against 80 fF. A smaller share needs a cascode whose gm*ro does not depend on
its width, for example a gain-boosted cascode, which would also let the cascode
and the load carry less current at ff_hot. That is not built.
