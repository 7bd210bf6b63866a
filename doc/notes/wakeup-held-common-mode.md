# Wake-up: reading the held common mode

held_cm_ready_mv, which the row wakeup_held_cm holds within 20 mV, used to be
the mean of all eight outputs at every instant of the two bank cycles after
ready. Each bank is lifted and held for 4 of 16 taps, and outside its hold its
followers sit near their cut-off at about 24 mV, so that mean weighed the
held common mode by about a quarter. A held common mode 40 mV off, twice the
limit, read about 10 mV and passed.

The wake-up deck now saves the bank port, and scripts/wakeup.tcl reads the
outputs as the ADC does: 0.35 ns after each bank edge, the four outputs of the
bank being read (bank A on a falling edge, bank B on a rising one), averaged.
held_cm_ready_mv is the mean of those reads over the two bank cycles after
ready less their mean over the run's last six cycles, and held_cm_shift_mv
compares the last six cycles with the six before them. tests/wakeup.test
holds a synthetic 40 mV step at ready to 40 mV, which fails the row, and a
held common mode at rest to zero.

## Results

`signoff sim signoff/notchrx.toml wakeup` at each corner on 00cce9d:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| held_cm_final_v | 0.466 | 0.294 | 0.635 |
| held_cm_ready_mv (row wakeup_held_cm, within 20) | -0.25 | 0.23 | -0.03 |
| held_cm_shift_mv | -0.03 | 0.005 | 0.03 |
| wakeup_us | 0.812 | 0.813 | 0.812 |

The held common mode is settled at ready at every corner, so the row's margin
is real and not the dilution's.
