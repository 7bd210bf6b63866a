| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Conversion gain at 437.31 MHz and -60 dBm | at least 22 | 23.835 | dB | ss_cold | 23.835 | 28.187 | met on the schematic |
| Active power at typical, 1.8 V, 27 C | at most 15 | 8.545 | mW | tt | 8.545 | 8.545 | met on the schematic |
| Model conversion gain less transistor conversion gain, same corner | at least -1, at most 1 |  | dB |  |  |  | not measured |
| DSB noise figure, an estimate from .noise plus kT/C | at most 10 | 8.0325 | dB | ss_cold | 7.7206 | 8.0325 | met on the schematic (stretch) |
| Area of the drawn sampling array | no limit | 35742 | um2 | the bounding box of sampler | 35742 | 35742 | measured (stretch) |
| Conversion gain at 437.31 MHz and -60 dBm in every mismatch sample | at least 22 | 24.471 | dB | tt sample 2 | 24.471 | 28.844 | met on the schematic |
| LNTA output resistance at ff and 125 C over 1.62 to 1.98 V | at least 20 | 13.277 | kohm | ff_hot vdd=1.62 | 13.277 | 21.503 | missed on the schematic |
