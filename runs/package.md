# Fretap common ground inductance

This page is written by `make package`. It runs the package S-parameter bench (vdd
through 0.1 ohm and 1 nH) with the inductance between the die's ground and the ports'
ground swept, on the extracted core with the schematic coils and terminations, and
takes the largest inductance up to which mu stays above 1 from 0.1 to 40 GHz and
the ripple within 2 dB from 1 to 16 GHz at every smaller step. The smallest
step, 0.001 pH, stands for no inductance.

The limit over the corners swept is 10 pH.

| Corner | Inductance (pH) | Ripple (dB) | mu | Holds |
|---|---|---|---|---|
| ff_hot | 0.001 | 1.24 | 1.686 | yes |
| ff_hot | 5 | 1.52 | 1.684 | yes |
| ff_hot | 10 | 1.81 | 1.663 | yes |
| ff_hot | 15 | 2.11 | 1.213 | no |
| ff_hot | 20 | 2.42 | 0.882 | no |
| ff_hot | 25 | 2.74 | 0.627 | no |
| ff_hot | 30 | 3.06 | 0.427 | no |
| ff_hot | 40 | 3.72 | 0.132 | no |
| ff_hot | 50 | 4.75 | -0.071 | no |
| ff_hot | 70 | 7.11 | -0.331 | no |
| ff_hot | 100 | 11.04 | -0.546 | no |
| tt | 0.001 | 0.57 | 1.973 | yes |
| tt | 5 | 0.84 | 1.971 | yes |
| tt | 10 | 1.16 | 1.909 | yes |
| tt | 15 | 1.49 | 1.488 | yes |
| tt | 20 | 1.84 | 1.166 | yes |
| tt | 25 | 2.21 | 0.910 | no |
| tt | 30 | 2.59 | 0.703 | no |
| tt | 40 | 3.39 | 0.389 | no |
| tt | 50 | 4.22 | 0.163 | no |
| tt | 70 | 5.99 | -0.135 | no |
| tt | 100 | 8.79 | -0.388 | no |

Limit at ff_hot: 10 pH.
Limit at tt: 20 pH.
