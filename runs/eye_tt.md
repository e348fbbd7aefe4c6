# Fretap eye at tt

This page is written by `make eye` from runs/eye.toml, which runs the sparam bench and
benches/eye.sp at tt on the extracted core with the schematic coils and terminations.
The eye bench drives a 32 Gb/s PRBS7 stream (seed 0x7F, 12 ps edges, -20 dBm into 50 ohm)
from 3.95 us after power-up for ten pattern periods, and reads the eye over the last four of the
transient. The sparam bench reads the same eye from S21. The lines below are the command's
own summary, as printed.

```
sparam tt: s21_10g_db=18.788, ripple_db=0.55333, s11_max_db=-17.594, s22_max_db=-13.658, mu_min=1.973, eye_32g=0.91982, group_delay_ps=7.7584
eye tt: eye_32g=0.90897
row eye_32g, met on the schematic: 0.919817 (at least 0.75) at tt
row eye_32g_tran, met on the schematic: 0.908969 (at least 0.75) at tt
```
