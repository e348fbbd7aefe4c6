# Model against the transistors

Written by `make model-check` (signoff run signoff/fretap.toml). The model and the transistor benches
both run on the extracted core at each corner. A difference past its tolerance is
marked as a miss.

| Corner | Figure | Model | Transistors | Difference | Tolerance | Result |
|---|---|---|---|---|---|---|
| tt | S21 at 10 GHz | 19.13 dB | 19.13 dB | +0.00 dB | 1 dB | agrees |
| tt | Largest S21 difference, 1 to 16 GHz | - | - | +0.00 dB | 1 dB | agrees |
| tt | Noise figure at 8 GHz | 5.47 dB | 5.47 dB | -0.00 dB | 0.5 dB | agrees |
| tt | Output P1dB at 8 GHz | 8.58 dBm | 8.41 dBm | +0.17 dB | 1 dB | agrees |
| ss_hot | S21 at 10 GHz | 15.67 dB | 15.66 dB | +0.00 dB | 1 dB | agrees |
| ss_hot | Largest S21 difference, 1 to 16 GHz | - | - | +0.00 dB | 1 dB | agrees |
| ss_hot | Noise figure at 8 GHz | 6.90 dB | 6.90 dB | -0.00 dB | 0.5 dB | agrees |
| ss_hot | Output P1dB at 8 GHz | 7.39 dBm | 7.24 dBm | +0.15 dB | 1 dB | agrees |
| ss_cold | S21 at 10 GHz | 16.99 dB | 16.99 dB | +0.00 dB | 1 dB | agrees |
| ss_cold | Largest S21 difference, 1 to 16 GHz | - | - | +0.00 dB | 1 dB | agrees |
| ss_cold | Noise figure at 8 GHz | 5.74 dB | 5.74 dB | -0.00 dB | 0.5 dB | agrees |
| ss_cold | Output P1dB at 8 GHz | 6.18 dBm | 5.94 dBm | +0.24 dB | 1 dB | agrees |
| ff_hot | S21 at 10 GHz | 20.83 dB | 20.83 dB | +0.01 dB | 1 dB | agrees |
| ff_hot | Largest S21 difference, 1 to 16 GHz | - | - | +0.01 dB | 1 dB | agrees |
| ff_hot | Noise figure at 8 GHz | 5.62 dB | 5.62 dB | -0.00 dB | 0.5 dB | agrees |
| ff_hot | Output P1dB at 8 GHz | 9.57 dBm | 9.43 dBm | +0.13 dB | 1 dB | agrees |
| ff_cold | S21 at 10 GHz | 22.48 dB | 22.48 dB | +0.00 dB | 1 dB | agrees |
| ff_cold | Largest S21 difference, 1 to 16 GHz | - | - | +0.00 dB | 1 dB | agrees |
| ff_cold | Noise figure at 8 GHz | 4.55 dB | 4.55 dB | -0.00 dB | 0.5 dB | agrees |
| ff_cold | Output P1dB at 8 GHz | 9.75 dBm | 9.54 dBm | +0.21 dB | 1 dB | agrees |

## Worst by figure

| Figure | Corner | Difference |
|---|---|---|
| S21 at 10 GHz | ff_hot | +0.01 dB |
| Largest S21 difference, 1 to 16 GHz | ff_hot | +0.01 dB |
| Noise figure at 8 GHz | ss_cold | -0.00 dB |
| Output P1dB at 8 GHz | ss_cold | +0.24 dB |

Misses: none.
