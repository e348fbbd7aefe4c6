# Mismatch at the outer corners

The S-parameter bench was run over the 30 fixed mismatch seeds outside CI, at both slow corners
and at ff_hot, where the nominal ripple is highest, after the lines were retuned on the extracted
core. Each run simulated the extracted core (the layout key of fretap_core in signoff/fretap.toml)
with the schematic coils and terminations:

    signoff sim signoff/fretap.toml sparam --corner ss_cold --samples 30 -j 5 --out build/mismatch/ss_cold
    signoff sim signoff/fretap.toml sparam --corner ss_hot --samples 30 -j 5 --out build/mismatch/ss_hot
    signoff sim signoff/fretap.toml sparam --corner ff_hot --samples 30 -j 5 --out build/mismatch/ff_hot

The locked mismatch rows hold at tt only. Every one of the 30 seeds holds the specification's 2 dB
of ripple at all three corners (largest 1.75 dB at ss_cold, seed 19). The lines below are the
command's own summary of each run, as printed, with the rows that have no mismatch samples left
out. signoff labels the rows "on the schematic" because the coils and terminations outside the
core have no layout.

## ss_cold

```
sparam ss_cold: s21_10g_db=16.569, ripple_db=1.443, s11_max_db=-18.354, s22_max_db=-14.287, mu_min=2.2546, eye_32g=0.8777, group_delay_ps=11.857
sparam ss_cold mismatch: s21_10g_db=15.871..17.236(sigma 0.366), ripple_db=1.2404..1.7505(sigma 0.138), s11_max_db=-18.493..-16.666(sigma 0.493), s22_max_db=-16.501..-12.886(sigma 0.897), mu_min=2.2373..2.2757(sigma 0.00967), eye_32g=0.86072..0.88682(sigma 0.00642), group_delay_ps=11.369..13.469(sigma 0.514)
row s21_mismatch, met on the schematic: 15.8708 dB (at least 11) at ss_cold sample 19; 30 values from 15.871 to 17.236
row ripple_mismatch, met on the schematic: 1.75048 dB (at most 2) at ss_cold sample 19; 30 values from 1.2404 to 1.7505
row s11_mismatch, met on the schematic: -16.6656 dB (at most -7) at ss_cold sample 12; 30 values from -18.493 to -16.666
row s22_mismatch, met on the schematic: -12.886 dB (at most -7) at ss_cold sample 10; 30 values from -16.501 to -12.886
```

## ss_hot

```
sparam ss_hot: s21_10g_db=15.238, ripple_db=0.7642, s11_max_db=-17.859, s22_max_db=-14.426, mu_min=2.2316, eye_32g=0.87428, group_delay_ps=11.776
sparam ss_hot mismatch: s21_10g_db=14.71..15.77(sigma 0.288), ripple_db=0.57865..1.0794(sigma 0.123), s11_max_db=-18.459..-16.09(sigma 0.661), s22_max_db=-16.438..-13.161(sigma 0.817), mu_min=2.2154..2.2509(sigma 0.00909), eye_32g=0.85725..0.88274(sigma 0.00667), group_delay_ps=11.298..13.275(sigma 0.481)
row s21_mismatch, met on the schematic: 14.7101 dB (at least 11) at ss_hot sample 19; 30 values from 14.71 to 15.77
row ripple_mismatch, met on the schematic: 1.07937 dB (at most 2) at ss_hot sample 19; 30 values from 0.57865 to 1.0794
row s11_mismatch, met on the schematic: -16.0901 dB (at most -7) at ss_hot sample 12; 30 values from -18.459 to -16.09
row s22_mismatch, met on the schematic: -13.1614 dB (at most -7) at ss_hot sample 10; 30 values from -16.438 to -13.161
```

## ff_hot

```
sparam ff_hot: s21_10g_db=20.572, ripple_db=1.411, s11_max_db=-16.008, s22_max_db=-12.789, mu_min=1.6865, eye_32g=0.93466, group_delay_ps=10.223
sparam ff_hot mismatch: s21_10g_db=20.081..21.055(sigma 0.263), ripple_db=1.1797..1.4934(sigma 0.0761), s11_max_db=-16.21..-15.185(sigma 0.191), s22_max_db=-14.45..-11.62(sigma 0.747), mu_min=1.6689..1.707(sigma 0.0106), eye_32g=0.91557..0.93974(sigma 0.00773), group_delay_ps=9.8172..10.348(sigma 0.141)
row s21_mismatch, met on the schematic: 20.0814 dB (at least 11) at ff_hot sample 19; 30 values from 20.081 to 21.055
row ripple_mismatch, met on the schematic: 1.49337 dB (at most 2) at ff_hot sample 21; 30 values from 1.1797 to 1.4934
row s11_mismatch, met on the schematic: -15.1851 dB (at most -7) at ff_hot sample 16; 30 values from -16.21 to -15.185
row s22_mismatch, met on the schematic: -11.6202 dB (at most -7) at ff_hot sample 10; 30 values from -14.45 to -11.62
```
