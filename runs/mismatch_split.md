# Fretap S21 spread over mismatch, bias and cells apart

This page is written by `make mismatch-split` from `build/mismatch_split/run/spec/values.csv`, the values of
`signoff sim runs/mismatch_split.toml sparam split_bias split_cells --corner tt --samples 30`. The S-parameter bench runs on the
extracted single-ended core at tt over the same seeds three times: with the kit's mismatch
in every device, in the bias alone (reference, replica, bypasses and Rline) and in the
three cells alone. A group's mismatch is switched off with the kit's instance parameter
mm_ok=0 on its devices. The line terminations and the decoupling keep no mismatch in the
split runs, so the two groups' variances need not add up to the whole. Switching a group
off changes the draws that a seed gives the others, so the runs compare as spreads and
not seed by seed.

The spread of S21 at 10 GHz is given in the following table.

| Mismatch in | Seeds | Mean (dB) | Sigma (dB) | Least (dB) | Greatest (dB) | Share of the variance |
|---|---|---|---|---|---|---|
| every device | 30 | 19.067 | 0.3330 | 18.308 | 19.675 | 100 % |
| bias alone | 30 | 19.147 | 0.1045 | 18.848 | 19.317 | 10 % |
| cells alone | 30 | 19.159 | 0.2706 | 18.626 | 19.664 | 66 % |

The cells set the larger part of the spread (sigma 0.271 dB against 0.104 dB).
