# Mismatch at the outer corners

The S-parameter bench was run over the 30 fixed mismatch seeds outside CI at the four outer
corners, after the damped decoupling was drawn and the line pads were retrimmed for the package
network. Each run simulated the extracted core (the layout key of fretap_core in
signoff/fretap.toml) with the schematic coils and terminations:

    signoff sim signoff/fretap.toml sparam --corner ss_cold --samples 30 -j 7 --out build/mismatch/ss_cold
    signoff sim signoff/fretap.toml sparam --corner ss_hot --samples 30 -j 7 --out build/mismatch/ss_hot
    signoff sim signoff/fretap.toml sparam --corner ff_hot --samples 30 -j 7 --out build/mismatch/ff_hot
    signoff sim signoff/fretap.toml sparam --corner ff_cold --samples 30 -j 7 --out build/mismatch/ff_cold

The locked mismatch rows hold at tt only. Every one of the 30 seeds holds the specification's
2 dB of ripple at all four corners (largest 1.87 dB at ff_hot). The eye opening over the
ideal step and the group delay variation over the seeds, from the same runs, are in the table below,
against the project's rows of at least 0.75 and at most 15 ps. The table is read from the
summaries below.

| Corner | Ripple (dB) | eye_32g | Group delay variation (ps) |
|---|---|---|---|
| ss_cold | 0.87 to 1.45 | 0.900 to 0.919 | 10.01 to 11.80 |
| ss_hot | 0.19 to 0.78 | 0.854 to 0.888 | 10.11 to 11.75 |
| ff_hot | 1.52 to 1.87 | 0.811 to 0.834 | 10.19 to 11.07 |
| ff_cold | 1.22 to 1.58 | 0.827 to 0.852 | 9.46 to 10.43 |

The lines below are the command's own summary of each run, as printed, with the rows that have
no mismatch samples left out. signoff labels the rows "on the schematic" because the coils and
terminations outside the core have no layout.

## ss_cold

```
sparam ss_cold: s21_10g_db=16.986, ripple_db=1.0528, s11_max_db=-19.396, s22_max_db=-14.493, mu_min=2.2545, eye_32g=0.90536, group_delay_ps=10.444
sparam ss_cold mismatch: s21_10g_db=16.099..17.607(sigma 0.369), ripple_db=0.86658..1.4538(sigma 0.143), s11_max_db=-19.657..-17.985(sigma 0.357), s22_max_db=-17.136..-12.435(sigma 1.06), mu_min=2.2413..2.276(sigma 0.00835), eye_32g=0.89994..0.9192(sigma 0.0046), group_delay_ps=10.007..11.802(sigma 0.359)
row s21_mismatch, met on the schematic: 16.0993 dB (at least 11) at ss_cold sample 5; 30 values from 16.099 to 17.607
row ripple_mismatch, met on the schematic: 1.45376 dB (at most 2) at ss_cold sample 7; 30 values from 0.86658 to 1.4538
row s11_mismatch, met on the schematic: -17.9851 dB (at most -7) at ss_cold sample 3; 30 values from -19.657 to -17.985
row s22_mismatch, met on the schematic: -12.4347 dB (at most -7) at ss_cold sample 30; 30 values from -17.136 to -12.435
```

## ss_hot

```
sparam ss_hot: s21_10g_db=15.663, ripple_db=0.36643, s11_max_db=-19.35, s22_max_db=-14.605, mu_min=2.2315, eye_32g=0.86646, group_delay_ps=10.479
sparam ss_hot mismatch: s21_10g_db=14.887..16.107(sigma 0.295), ripple_db=0.19237..0.77693(sigma 0.133), s11_max_db=-19.611..-17.648(sigma 0.428), s22_max_db=-16.933..-12.721(sigma 0.955), mu_min=2.219..2.2519(sigma 0.00814), eye_32g=0.85384..0.88753(sigma 0.00808), group_delay_ps=10.106..11.747(sigma 0.309)
row s21_mismatch, met on the schematic: 14.8866 dB (at least 11) at ss_hot sample 5; 30 values from 14.887 to 16.107
row ripple_mismatch, met on the schematic: 0.776933 dB (at most 2) at ss_hot sample 7; 30 values from 0.19237 to 0.77693
row s11_mismatch, met on the schematic: -17.6484 dB (at most -7) at ss_hot sample 3; 30 values from -19.611 to -17.648
row s22_mismatch, met on the schematic: -12.7209 dB (at most -7) at ss_hot sample 30; 30 values from -16.933 to -12.721
```

## ff_hot

```
sparam ff_hot: s21_10g_db=20.828, ripple_db=1.7239, s11_max_db=-14.272, s22_max_db=-12.725, mu_min=1.6865, eye_32g=0.82096, group_delay_ps=10.745
sparam ff_hot mismatch: s21_10g_db=20.127..21.253(sigma 0.274), ripple_db=1.5164..1.8719(sigma 0.0804), s11_max_db=-15.073..-13.706(sigma 0.351), s22_max_db=-14.722..-11.124(sigma 0.809), mu_min=1.6707..1.71(sigma 0.0102), eye_32g=0.81066..0.83412(sigma 0.00536), group_delay_ps=10.19..11.066(sigma 0.204)
row s21_mismatch, met on the schematic: 20.1268 dB (at least 11) at ff_hot sample 5; 30 values from 20.127 to 21.253
row ripple_mismatch, met on the schematic: 1.87185 dB (at most 2) at ff_hot sample 1; 30 values from 1.5164 to 1.8719
row s11_mismatch, met on the schematic: -13.7058 dB (at most -7) at ff_hot sample 19; 30 values from -15.073 to -13.706
row s22_mismatch, met on the schematic: -11.1241 dB (at most -7) at ff_hot sample 30; 30 values from -14.722 to -11.124
```

## ff_cold

```
sparam ff_cold: s21_10g_db=22.479, ripple_db=1.435, s11_max_db=-14, s22_max_db=-12.717, mu_min=1.7211, eye_32g=0.83544, group_delay_ps=10.046
sparam ff_cold mismatch: s21_10g_db=21.653..23.055(sigma 0.341), ripple_db=1.2179..1.5812(sigma 0.0812), s11_max_db=-14.565..-13.45(sigma 0.313), s22_max_db=-15.107..-10.918(sigma 0.93), mu_min=1.7064..1.7445(sigma 0.00994), eye_32g=0.82658..0.85225(sigma 0.00537), group_delay_ps=9.4613..10.425(sigma 0.212)
row s21_mismatch, met on the schematic: 21.6534 dB (at least 11) at ff_cold sample 5; 30 values from 21.653 to 23.055
row ripple_mismatch, met on the schematic: 1.58119 dB (at most 2) at ff_cold sample 1; 30 values from 1.2179 to 1.5812
row s11_mismatch, met on the schematic: -13.4501 dB (at most -7) at ff_cold sample 19; 30 values from -14.565 to -13.45
row s22_mismatch, met on the schematic: -10.9183 dB (at most -7) at ff_cold sample 30; 30 values from -15.107 to -10.918
```
