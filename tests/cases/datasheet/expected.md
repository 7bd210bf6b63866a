
This section is written by scripts/datasheet.tcl from signoff's spec/table.md and spec/values.csv of the sign-off run of commit 1234abc (2026-01-02). Every figure in it comes from that run. Edit the script, never the tables.

### Rows of the specification, small

| Row | tt | ss_cold | ff_hot | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm | 26.46 | 23.83 | 28.19 | at least 22 | dB | met | schematic, extracted sampler |
| Active power | 8.545 |  |  | at most 15 | mW | met | schematic, extracted sampler |
| Model gain less transistor gain |  |  |  | at least -1, at most 1 | dB | not measured |  |
| DSB noise figure, estimate from .noise plus kT/C | 7.721 | 8.033 | 7.872 | at most 10 | dB | met (stretch) | schematic |

### Rows of the project, small

| Row | tt | ss_cold | ff_hot | Limit | Unit | Status | Source |
|---|---|---|---|---|---|---|---|
| Conversion gain, mismatch samples | 24.47 to 27.57 |  | 27.01 to 28.84 | at least 22 | dB | met | schematic, extracted sampler |
| LNTA output resistance at ff and 125 C over 1.62 to 1.98 V |  |  | 13.28 to 21.50 | at least 20 | kohm | missed | schematic, extracted sampler |

### Figures without a corner

| Row | Value | Limit | Unit | Status | Source |
|---|---|---|---|---|---|
| Area of the drawn sampler | 35742 | no limit | um2 | measured (stretch) | drawn layout |

### Spreads

The greatest value less the least, from the same rows.

| Row | Over | Spread | Unit |
|---|---|---|---|
| Conversion gain at 437.31 MHz, -60 dBm | tt, ss_cold, ff_hot | 4.352 | dB |
| Conversion gain, mismatch samples | 2 samples at tt | 3.103 | dB |
| Conversion gain, mismatch samples | 2 samples at ff_hot | 1.831 | dB |

