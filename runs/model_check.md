# Model against the transistors

Written by `make model-check` (signoff run signoff/fretap.toml). The model and the transistor benches
both run on the extracted core at each corner. A difference past its tolerance is
marked as a miss.

| Corner | Figure | Model | Transistors | Difference | Tolerance | Result |
|---|---|---|---|---|---|---|
| tt | S21 at 10 GHz | 18.26 dB | 18.25 dB | +0.01 dB | 1 dB | agrees |
| tt | Largest S21 difference, 1 to 16 GHz | - | - | +0.01 dB | 1 dB | agrees |
| tt | Noise figure at 8 GHz | 5.82 dB | 5.82 dB | -0.00 dB | 0.5 dB | agrees |
| tt | Output P1dB at 8 GHz | 8.55 dBm | 8.33 dBm | +0.22 dB | 1 dB | agrees |
| ss_hot | S21 at 10 GHz | 14.61 dB | 14.61 dB | +0.01 dB | 1 dB | agrees |
| ss_hot | Largest S21 difference, 1 to 16 GHz | - | - | +0.01 dB | 1 dB | agrees |
| ss_hot | Noise figure at 8 GHz | 7.43 dB | 7.43 dB | -0.00 dB | 0.5 dB | agrees |
| ss_hot | Output P1dB at 8 GHz | 7.09 dBm | 7.03 dBm | +0.06 dB | 1 dB | agrees |
| ss_cold | S21 at 10 GHz | 15.90 dB | 15.90 dB | +0.00 dB | 1 dB | agrees |
| ss_cold | Largest S21 difference, 1 to 16 GHz | - | - | +0.00 dB | 1 dB | agrees |
| ss_cold | Noise figure at 8 GHz | 6.25 dB | 6.25 dB | -0.00 dB | 0.5 dB | agrees |
| ss_cold | Output P1dB at 8 GHz | 6.22 dBm | 5.98 dBm | +0.24 dB | 1 dB | agrees |
| ff_hot | S21 at 10 GHz | 20.18 dB | 20.17 dB | +0.01 dB | 1 dB | agrees |
| ff_hot | Largest S21 difference, 1 to 16 GHz | - | - | +0.01 dB | 1 dB | agrees |
| ff_hot | Noise figure at 8 GHz | 5.87 dB | 5.87 dB | -0.00 dB | 0.5 dB | agrees |
| ff_hot | Output P1dB at 8 GHz | 9.22 dBm | 9.10 dBm | +0.12 dB | 1 dB | agrees |
| ff_cold | S21 at 10 GHz | 21.80 dB | 21.79 dB | +0.01 dB | 1 dB | agrees |
| ff_cold | Largest S21 difference, 1 to 16 GHz | - | - | +0.01 dB | 1 dB | agrees |
| ff_cold | Noise figure at 8 GHz | 4.77 dB | 4.77 dB | -0.00 dB | 0.5 dB | agrees |
| ff_cold | Output P1dB at 8 GHz | 9.73 dBm | 9.46 dBm | +0.27 dB | 1 dB | agrees |

## Worst by figure

| Figure | Corner | Difference |
|---|---|---|
| S21 at 10 GHz | ff_hot | +0.01 dB |
| Largest S21 difference, 1 to 16 GHz | ff_hot | +0.01 dB |
| Noise figure at 8 GHz | ss_cold | -0.00 dB |
| Output P1dB at 8 GHz | ff_cold | +0.27 dB |

Misses: none.
