# Fretap

Fretap is a broadband distributed driver amplifier IP on IHP SG13G2 for the off-package link of an
AI accelerator. It takes 50 ohm in and drives 50 ohm out with at least 11 dB of gain from 1 to
16 GHz, from one 1.14 to 1.26 V supply over 0 to 85 C.

Three gain cells sit on lumped LC base and collector lines. Each cell cascades two common-emitter
npn13G2 stages. A series peaking coil joins the rppd-loaded collector of the first stage (x1) to an
interstage MIM Cc, which drives the base of the second stage (b2), and an rppd Rt terminates b2 to a
local bypass. A constant-gm reference feeds two diode-connected replicas, Q1r and Q2r, which set
the bases of both stages, so the reference sets both currents and the supply sets neither.

```
 in -|DC block|-+-- Lb_in --+-- Lb --+-- Lb --+-- Lb_end --+-- termination (50 ohm rppd + 20 pF)
               b1_1        b1_2     b1_3                   +-- vline (DC of the base line)
              [cell 1]    [cell 2] [cell 3]     cell: b1 - Q1 - x1 - Lp - l2 - Cc - b2 - Q2 - c2
               c2_1        c2_2     c2_3              R1 from vdd to x1, Rt from b2 to a bypass fed by vb2
 termination -+-- Lc_end --+-- Lc --+-- Lc --+-- Lc_out -- out (bias tee: DC from vdd, 50 ohm load)
 bias: constant-gm reference -+- replica diode Q2r - vb2 - Riso and Rt of each cell - b2
                              +- replica diode Q1r - vb1 - Rline - vline - base line - b1
```

The differential version, `fretap_diff`, runs two halves of this amplifier in anti-phase for 100
ohm in and out. Each half keeps its own lines, coils, pads, terminations and DC block, while the
six cells share one bias: one reference and one vb1 and vb2, driven by two replicas in parallel,
so that only the cells differ between the halves. Each replica's feeds carry the base currents of
three cells, as in the single-ended amplifier, and each half's base line takes vb1 through its
own Rline.

```
 inp -|DC block|- base line P - cells P1..P3 - collector line P - outp
                                vline_p - Rline -+
                                vb2 -------------+- replicas A and B in parallel - reference (pbias)
                                vline_n - Rline -+
 inn -|DC block|- base line N - cells N1..N3 - collector line N - outn
```

## 1 Results

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives every row with its least, typical and
greatest value over the corners, the typical curves, the package network, the supply rejection,
the ratings, the bias, the model with its equations and the layout. The tables below give the
worst corner of each row.

The core (three cells, the bias and the decoupling) is drawn in Magic and extracted, while the
coils, line pads, terminations and DC block outside it are schematic models, as the specification
places them. Every figure below was made by `signoff run signoff/fretap.toml`, which simulates the
amplifier with the extracted core at the five corners and over 30 mismatch seeds at tt, and ended
SIGNOFF OPEN with supply_peak as its one open row. signoff labels these rows "on the schematic"
because the parts outside the core have no layout. The model rows come from the model, which is
composed from block runs on the extracted core. Each figure is the worst over the five corners,
with the corner named.

The specification's rows are given in the following table.

| Row | Limit | Worst, extracted core |
|---|---|---|
| S21 at 10 GHz | at least 11 dB | 15.66 dB (ss_hot) |
| Gain ripple, 1 to 16 GHz | at most 2 dB | 1.72 dB (ff_hot) |
| Largest S11, 1 to 16 GHz | at most -7 dB | -14.0 dB (ff_cold) |
| Largest S22, 1 to 16 GHz | at most -7 dB | -12.7 dB (ff_cold) |
| Least mu, 0.1 to 40 GHz | above 1 | 1.69 (ff_hot) |
| Noise figure at 8 GHz | at most 8 dB | 6.90 dB (ss_hot) |
| Supply power at tt, bias tee included | at most 90 mW | 67.7 mW |
| Transient gain at 10 GHz from power-up | at least 11 dB | 15.60 dB (ss_hot) |
| Start-up ratio, 100 us over fast ramp | 0.95 to 1.05 | 1.000 (all) |
| S21 at 10 GHz over mismatch (tt) | at least 11 dB | 18.31 dB |
| Ripple over mismatch (tt) | at most 2 dB | 0.64 dB |
| Output P1dB at 8 GHz (model) | at least 3 dBm | 6.18 dBm (ss_cold) |
| OIP3 at 8 GHz (model, stretch) | at least 13 dBm | 14.27 dBm (ss_cold) |
| Model against transistors, S21 at 10 GHz | at most 1 dB | 0.005 dB (ff_hot) |

The S-parameter rows are taken with the sparam bench's output bias tee of 100 nH and 100 pF, and
least mu depends on that tee. A tee of larger choke gives a lower least mu, still above 1, as the
datasheet gives in section 5.

The project's own rows, from the same run, are given in the following table. The cell, breakdown
and coil rows run on schematics, and decap_leakage on the decoupling leaf's schematic.

| Row | Limit | Worst |
|---|---|---|
| Output P1dB at 8 GHz on the transistors | at least 3 dBm | 5.94 dBm (ss_cold) |
| Q2's peak Vce up to the 1 dB point | at most 2.4 V | 2.24 V (ff_hot) |
| Q2's BVcer on its own base network (schematic) | at least 2.4 V | 2.58 V (ff_cold) |
| Cell currents against their design ratio to the reference | -15 to +15 % | -10.8 % (ss_hot) to +7.5 % (ff_cold) |
| Settled vb1, vb2 and Ic2 on both ramps | -15 to +15 % | -10.1 % (ss_hot) to +7.4 % (ff_cold) |
| Peak over settled supply current, fast ramp | at most 1.5 | 1.005 (ff_hot) |
| Least Re(Y22) of a collector tap, 0.1 to 40 GHz (schematic) | at least -0.5 mS | -0.050 mS (ff_cold) |
| Largest S11 and S22 over mismatch (tt) | at most -7 dB | -16.5 and -11.8 dB |
| Cell \|Y21\| flatness, 1 to 16 GHz (schematic) | at most 1 dB | 0.85 dB (ss_hot) |
| Largest current a contact of a strip | at most 0.27 mA | 0.262 mA (ff_hot, R1) |
| Hottest junction of Q1, Q2, Q1r and Q2r | at most 125 C | 116.6 C (ff_hot, Q2) |
| vss strap current a um (TopMetal2) | at most 12.8 mA/um | 8.92 mA/um (ff_hot) |
| Ripple in the package network | at most 2 dB | 1.84 dB (ss_cold) |
| Largest S11 in the package network | at most -7 dB | -16.1 dB (ff_hot) |
| Largest S22 in the package network | at most -7 dB | -17.0 dB (ss_hot) |
| Least mu in the package network | at least 1 | 1.61 (ff_cold) |
| Die's vdd over the board's ripple (supply_tank) | at most 3 dB | 2.38 dB (ff_hot) |
| Supply gain peak over its 10 MHz value (supply_peak) | at most 3 dB | 7.23 dB (ff_cold), open |
| Decoupling leakage at 1.26 V (schematic) | at most 1 uA | 4.2e-12 uA (ff_hot) |
| 32 Gb/s PRBS7 eye from S21, over the ideal step | at least 0.75 | 0.821 (ff_hot) |
| Group delay variation, 1 to 16 GHz | at most 15 ps | 10.75 ps (ff_hot) |
| Coil Q at 10 GHz (schematic) | 9.5 to 10.5 | 10.0 |

The S-parameter rows here are taken with the same output bias tee of 100 nH and 100 pF. The group
delay variation depends on it, because the choke adds delay below 2 GHz, and it fails with a tee
of larger choke at the fast corners (datasheet, section 5). That case stands open in
`signoff/pending` as output_tee.

The package rows feed vdd through 0.1 ohm and 1 nH and put 10 pH between the die's ground and
the ports' ground, with an output bias tee of 100 nH and 100 pF. `make package` (`runs/package.md`)
finds the common ground inductance limited to 10 pH by the ripple at ff_hot, and to 20 pH at tt.
supply_peak is out of reach, because the IP's own gain from vdd rises from 10 MHz to a peak near
46 to 87 MHz whatever the decoupling. The datasheet gives the board ripple that a user can allow.

The differential version's rows, of the project's own, come from `signoff run
signoff/fretap_diff.toml`, which simulates `fretap_diff` with its drawn core extracted at the
five corners. Before its package and mismatch rows were added it ended SIGNOFF PASS. The
mixed-mode figures take 100 ohm differential and 25 ohm common-mode references. They are given
in the following table, each the worst over the corners.

| Row | Limit | Worst, extracted differential core |
|---|---|---|
| Sdd21 at 10 GHz | at least 11 dB | 15.67 dB (ss_hot) |
| Ripple of Sdd21, 1 to 16 GHz | at most 2 dB | 1.51 dB (ff_hot) |
| Largest Sdd11 and Sdd22, 1 to 16 GHz | at most -7 dB | -14.0 and -12.7 dB (ff_cold) |
| Largest Scc11 and Scc22, 1 to 16 GHz | at most -7 dB | -14.0 and -12.7 dB (ff_cold) |
| Least mu of the differential and common-mode two-ports, 0.1 to 40 GHz | above 1 | 1.64 and 1.69 (ff_hot) |
| Supply power at tt, both bias tees included | at most 180 mW | 134.2 mW |
| Cell currents of all six cells against their design ratio | -15 to +15 % | -11.1 % (ss_hot) to +7.3 % (ff_cold) |
| Start-up ratio, 100 us over fast ramp | 0.95 to 1.05 | 1.000 (all) |
| Settled vb1, vb2 and Ic2 on both ramps | -15 to +15 % | -10.3 % (ss_hot) to +7.1 % (ff_cold) |
| Peak over settled supply current, fast ramp | at most 1.5 | 1.004 (ff_hot) |
| Largest current a contact of a strip | at most 0.27 mA | 0.261 mA (ff_hot, R1) |
| Hottest junction of Q1, Q2 and the replicas | at most 125 C | 116.2 C (ff_hot) |
| vss strap current a um (TopMetal2, 16 um) | at most 12.8 mA/um | 11.1 mA/um (ff_hot) |

The mixed-mode rows are taken with an output bias tee of 100 nH and 100 pF on each output, as in
the single-ended bench. Both least mu figures depend on that tee, and a tee of larger choke gives
lower figures.

`signoff run signoff/fretap_diff_core.toml` judges the drawn differential core on its own row,
Sdd21 at 10 GHz with the core extracted, at 19.13 dB (tt), 15.67 dB (ss_hot) and 22.48 dB
(ff_cold), and ended SIGNOFF PASS.

The package and mismatch rows of the differential version are given in the following table.
The package rows come from `signoff sim signoff/fretap_diff.toml sparam_diff_package` at the five
corners and the mismatch rows from `signoff sim signoff/fretap_diff.toml sparam_diff supply_diff
--corner tt --samples 30`, both on the extracted differential core. Three of them are not met and
stand open in `signoff/pending`.

| Row | Limit | Worst | Status |
|---|---|---|---|
| Ripple of Sdd21 in the package network | at most 2 dB | 1.51 dB (ff_hot) | met |
| Least mu of the differential two-port in the package network | above 1 | 1.65 (ff_hot) | met |
| Least mu of the common-mode two-port in the package network | above 1 | 0.84 (ff_cold, at 30 GHz) | open |
| Mode rejection, 1 to 16 GHz, 30 seeds at tt | at least 30 dB | 24.0 dB (10 of 30 seeds below) | open |
| Gain from the board's ripple (0.1 ohm and 1 nH) to the differential output, 30 seeds at tt | at most -10 dB | -5.7 dB (5 of 30 seeds above) | open |

The shared bias leaves only the cells to differ between the halves, and `runs/mismatch_split.md`
(`make mismatch-split`) puts two thirds of the variance of the single-ended S21 at 10 GHz in the
cells and a tenth in the bias, so a retune must narrow the cells' own spread. The common mode returns through the 10 pH common
ground with both halves' current and has more gain than the differential mode near 30 GHz. No
design change has been tried on these three rows yet. The differential noise figure and
compression rows and the datasheet's section on the differential version are not built yet.

In the tran bench of the same run (extracted core), the reference runs from 39.0 uA at ss_cold to
80.8 uA at ff_hot against 52.5 uA at tt. Ic2 of each cell is 8.6 mA at ss_cold, 12.2 mA at tt and
19.2 mA at ff_hot (1.93 mA an emitter), and the supply power 45.9 to 111.6 mW, of which only tt
(67.7 mW) is held by the specification. The S-parameters at tt, on the extracted core, are plotted
below from the same run by `make plots`.

![S-parameters at tt](doc/sparam_tt.png)

## 2 Set-up and use

The project needs `signoff`, the sign-off command installed on the machine, together with ngspice
45, xschem, Magic, netgen, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last
line reads SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has every failing item on the
list in `signoff/pending`, which CI prints.

| Command | Action |
|---|---|
| `make` | netlists the leaf cells, builds the Python venv and draws both cores (build/layout/fretap_core.gds and build/layout/fretap_diff_core.gds) |
| `make test` | runs the pytest suite of the measurement package |
| `make tt` | runs every bench at tt and prints the table |
| `make signoff` | runs `signoff run` on each configuration in `signoff/` |
| `make crossings` | runs the shortest benches at the four corner crossings and writes `runs/crossings.md` (outside CI) |
| `make plots` | draws the datasheet's plots from the records of `signoff run signoff/fretap.toml`, and `doc/layout.png` and `doc/layout_diff.png` |
| `make characteristics` | writes the datasheet's table `doc/characteristics.rst` from the values of the same run |
| `make model-check` | compares the model's S21, NF and P1dB with the transistor benches of the same run at the five corners and writes `runs/model_check.md` |
| `make eye` | runs a PRBS7 transient of the amplifier at tt beside the linear eye and writes `runs/eye_tt.md` and `doc/eye_tran_tt.png` (outside CI, about an hour) |
| `make package` | sweeps the common ground inductance of the package bench from 0 to 100 pH at tt and ff_hot and writes `runs/package.md` (outside CI) |
| `make mismatch-split` | runs the sparam bench at tt over 30 seeds with mismatch everywhere, in the bias alone and in the cells alone, and writes `runs/mismatch_split.md` (outside CI) |
| `make gain-split` | runs the sparam bench at ss_hot and ff_cold with one model group at a time set to typical and writes `runs/gain_split.md` (outside CI) |

`.ci/run` does the set-up, the tests and the sign-off run of every configuration in `signoff/`
from a clean clone.

## 3 Blocks

The design is split into the following blocks.

| Block | Source | Ports |
|---|---|---|
| `gain_cell` | `cells/gain_cell.sch` | b1 x1 l2 c2 vb2 vdd vss |
| `reference` | `cells/reference.sch` (constant-gm core and start-up) | pbias vdd vss |
| `replica` | `cells/replica.sch` (one PMOS feed pair, Q1r, Q2r and their resistors) | pbias vb1 vb2 vdd vss |
| `decap` | `cells/decap.sch`, drawn by `layout/decap.tcl` (200 pF of thick-oxide MOS behind a 2.5 ohm damping resistor) | vdd vss |
| `coil` | `cells/coil.sch` | a b (parameter l) |
| `termination` | `cells/termination.sch` | line vss |
| `fretap_core` | `spice/fretap_core.spice`, drawn by `layout/fretap_core.tcl` (three cells, one reference, one replica, the vb1 and vb2 bypasses, Rline, one decap) | b1_1..3 x1_1..3 l2_1..3 c2_1..3 vline vdd vss |
| `fretap` | `spice/fretap.spice` | in out vdd vss |
| `fretap_diff_core` | `spice/fretap_diff_core.spice`, drawn by `layout/fretap_diff_core.tcl` (six cells, one reference, two replicas with vb1 and vb2 joined, each half's bypasses, Rline and decap) | b1p_1..3 b1n_1..3 x1p_1..3 x1n_1..3 l2p_1..3 l2n_1..3 c2p_1..3 c2n_1..3 vline_p vline_n vdd vss |
| `fretap_diff` | `spice/fretap_diff.spice` (the differential core and two sets of the single-ended amplifier's lines) | inp inn outp outn vdd vss |

x1 and l2 are both ports of the cell and of the core, because the peaking coil joins them outside
the drawn core.

The pins of the two amplifiers are given in the following table.

| Pin | `fretap` | `fretap_diff` |
|---|---|---|
| RF input | in, 50 ohm | inp and inn, 100 ohm differential |
| RF output | out, 50 ohm, DC from vdd through the user's bias tee | outp and outn, 100 ohm differential, each with its own bias tee |
| vdd | 1.14 to 1.26 V | 1.14 to 1.26 V |
| vss | ground | ground |

## 4 Benches

Every bench is an ngspice deck in `benches/`, run by `signoff` with the kit's models at each
corner. Figures come from the decks or from the `fretap` Python package.

| Bench | Analysis | Figures |
|---|---|---|
| `sparam` | .sp 0.1 to 40 GHz with an output bias tee of 100 nH and 100 pF | s21_10g_db, ripple_db, s11_max_db, s22_max_db, mu_min, eye_32g (32 Gb/s PRBS7 eye from S21, `fretap/link.py`), group_delay_ps |
| `noise` | .noise from 1 to 16 GHz, noiseless 50 ohm source and load | nf_8g_db, rn_ohm |
| `tran` | power-up from a 1 us ramp, then -20 dBm at 10 GHz | idle_power_mw, gain_10g_db, iref_ua, Ic1 and Ic2 of each cell, bias_error_high_pct and bias_error_low_pct |
| `startup` | 100 us and fast supply ramps | on_ratio, peak_ratio, settled_error_high_pct and settled_error_low_pct (vb1, vb2, Ic2) |
| `compression` | power-up, then an 8 GHz tone raised 1 dB a nanosecond until 3 dB of compression | p1db_8g_dbm, Q2's peak Vce, least mean base current, internal Vbc of both stages |
| `bvcer` | one cell, Q2's collector ramped on its own base network | bvcer_v, ib_reverse_v |
| `cell_y` | .sp of one cell (schematic) with its peaking coil, bench bias | cin_8g_ff, cout_8g_ff, gout_min_ms, y21_flatness_db, pads |
| `coil_q` | .op and .ac of one line coil | coil_rdc_ohm, coil_q_10g |
| `ratings` | the tran bench's power-up without the tone, settled strip, rail and transistor loads, with the contact counts and strap widths that `layout/contacts.py` reads from the drawn GDS | contact_current_ma and one figure a strip group, vss_strap_ma_um, vdd_strap_ma_um, current an emitter and junction temperature of Q1 and Q2 |
| `supply` | .ac of vdd through 1 ohm and, in a second copy, through 0.1 ohm and 1 nH from a ripple source, 10 MHz to 16 GHz, output tees of 10 uH and 10 nF from a clean supply | supply_gain_db (1 ohm), supply_gain_l_db, supply_peak_db (over the 10 MHz value) and supply_tank_db (the die's vdd over the board's ripple), each with its frequency |
| `sparam_package` | the sparam bench with vdd through 0.1 ohm and 1 nH and 10 pH from the die's ground to the ports' ground | as `sparam` |
| `leakage` | transient of the decoupling leaf on a ramped supply | decap_leakage_ua |
| `sparam_diff` | .sp of `fretap_diff` with four 50 ohm ports and a bias tee on each output, 0.1 to 40 GHz, converted to mixed mode (100 ohm differential, 25 ohm common mode) by `fretap/mixed.py` | sdd21_10g_db, ripple_dd_db, sdd11_max_db, sdd22_max_db, scc11_max_db, scc22_max_db, mu_dd_min, mu_cc_min, mode_rejection_db |
| `sparam_diff_package` | `sparam_diff` with vdd through 0.1 ohm and 1 nH and 10 pH from the die's ground to the ports' ground | as `sparam_diff` |
| `supply_diff` | `supply` on `fretap_diff`, both outputs from clean tees | supply_diff_db and supply_diff_l_db (to the differential output), supply_common_db and supply_common_l_db (to the common-mode output), each with its frequency |
| `power_diff` | power-up of `fretap_diff` from a 1 us ramp with no tone, as `ratings` | idle_power_mw, iref_ua, Ic1 and Ic2 of all six cells, bias_error_high_pct and bias_error_low_pct, and the `ratings` figures of the differential core |
| `startup_diff` | `startup` on `fretap_diff`, six cells on one reference | as `startup` |
| `model` | command bench `python -m fretap.model`: block runs on the extracted core composed with scikit-rf, cells in place for large signal, the whole amplifier at 10 GHz for comparison | gt_8g_db, ga_8g_db, gp_8g_db, k_min, mu_min, s21_error_db, nf_8g_db_model, p1db_8g_dbm, oip3_8g_dbm, Q2's peak Vce, base current and internal Vbc at the 1 dB point |

## 5 Layout

`layout/fretap_core.tcl` draws the core in Magic from `layout/gain_cell.tcl`,
`layout/reference.tcl` and `layout/replica.tcl`, which share the drawing procedures of
`layout/bias_common.tcl`. The three cells sit in a row at a 160 um pitch with their vdd, vb2 and
vss rails on TopMetal2 joined by abutment, and the bias (the replica with the reference at its
right end and the vb1 and vb2 bypasses over its feeds, 408 x 36.5 um) sits below the centre cell. Q1r and Q2r are at the
top edge of the bias, under the centre cell, unrotated like Q1 and Q2. M1 and M2 are interdigitated
with dummies, M3 and M4 share a centroid, Rs sits between two dummy strips of its own size, M8 and
M9 are interleaved in two-finger units with dummies, and every resistor of a ratio is drawn from
equal unit strips in one direction (Re1 and Re1r, Re2 and
Re2r, Rt, Riso and Rb2r, Rline and Rb1r). `layout/npn.py` makes the npn13G2 cells from the kit's
KLayout PCell, and `layout/extblock.py` adds EXTBlock over each rppd in the GDS that Magic writes.
The decoupling, one sg13_hv_nmos of 288 fingers of 80 x 2 um (about 200 pF) behind a 2.5 ohm rppd
of nine 20 x 1.5 um strips, is drawn by `layout/decap.tcl` below the bias, as eight blocks of three
12-finger parts with a substrate tie on both sides of each part, so that no part of its active is
over 20 um from a tie. The line pads,
schematic models outside the core, are 8.3 um (base) and 6.8 um (collector) squares, trimmed for
the package network. The core is 504 by 343.3 um (173,023 um2) and is built by `make layout` into
`build/layout/fretap_core.gds`. No GDS is committed. The picture is written by `make plots`.

![Layout of fretap_core](doc/layout.png)

`layout/fretap_diff_core.tcl` draws the differential core from the same procedures. The P row of
cells sits at the top with its taps on the top edge and the N row is its mirror image at the
bottom, so both halves see the same wiring. Each half's decoupling leaf lies between its row and
the bias. Replica A, with its bypasses and with the reference at its right end, sits just above
the centre line and replica B is its mirror image just below, so the pair's centroid is the core's
centre. Metal3 jumpers across the centre line carry pbias to replica B and join both replicas' vb1
and vb2, each half's vb2 runs up a riser to its row's rail, and each Rline runs out to its vline
port on the left edge. vss enters on a 16 um TopMetal2 spine and vdd on an 8 um one, sized for
both halves' current. The core is 506 by 692.6 um (350,466 um2).

![Layout of fretap_diff_core](doc/layout_diff.png)

## 6 Open items and listed misses

`signoff/pending` lists every row that is not met, with its best figure. Every row of the
specification is met. The list holds the project's row supply_peak, open and out of reach, and
one of the project's own design targets, the bypass corner of Rt. The design target of 7 dB of NF
at ss_hot is met (6.90 dB in the same run) and has left the list. `runs/mismatch_corners.md` holds
the S-parameter bench over the 30 seeds at the four outer corners, outside CI, on the current
core: every seed holds 2 dB of ripple (largest 1.87 dB at ff_hot). The pytest suite holds one
listed miss, marked as an expected failure: `tests/test_tone.py::test_coarse_uneven_grid` reads a
tone 0.7 % low at 30 samples a period, so the transient benches force at least 100 samples a
period.

Seven faults are planted. `signoff/fretap.toml` holds `tests/faults/end_coils_whole.patch` (the end
coils of both lines at a whole section, caught by the ripple row),
`tests/faults/q2_four_emitters.patch` (Q2 of every cell drawn from the four-emitter npn13G2 cell,
in schematic and layout alike, caught by the model's p1db row),
`tests/faults/emitter_strips_narrow.patch` (Re1 and Re2 drawn as 0.5 um strips of the same
resistance, with one contact an end, caught by the contact_current row) and
`tests/faults/decap_undamped.patch` (the decoupling without its damping resistor, caught by the
supply_tank row). `signoff/fretap_core.toml` holds `tests/faults/re2_strip_missing.patch` (Re2
drawn with nine of its ten strips, caught by lvs), and `signoff/fretap_diff_core.toml` holds
`tests/faults/diff_vb1_unjoined.patch` (the differential core without the jumper that joins the
two replicas' vb1, caught by lvs). `signoff/fretap_diff.toml` holds
`tests/faults/diff_lines_on_inp.patch` (the N half's lines wired to inp, which leaves no
differential gain, caught by the sdd21 row).

Design failures and their fixes are kept in `doc/design_notes.rst`, the review findings with their
coverage in `doc/design_review.rst`, and the crossings of the corners in `runs/crossings.md`.
