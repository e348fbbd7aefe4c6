Fretap design review
====================

1 Scope
-------

The plan was reviewed before design work, and a second reading of the plan added one case (R16).
The first transistor-level circuit was then read and rerun at the five corners (R17 to R21), the
AC-coupled plan that replaced it was reviewed by hand calculation (R22 to R25), and a trial of that
plan with ideal replica feeds found two more cases (R26 and R27). The drawn and extracted core was
then read against the kit's ratings (R28 to R30), and the plan's later steps, a differential
version and a power-down mode, were reviewed with short runs of scratch copies (R31 to R34). A
fourth round read the rated core in a package network of 0.1 ohm and 1 nH of supply and a common
ground inductance (R35 to R40, R46 and R47), and the plan for drawn coils by hand (R41 to R45). Each
finding is a concrete failing case. The table below gives the case, its severity, the fix taken into the design, and the test or
run that covers it. Runs are named as signoff benches (``signoff sim signoff/fretap.toml BENCH``,
rows of ``signoff/fretap.toml``), pytest files or records in ``runs/``.

2 Findings
----------

The findings and their coverage are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Item
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Q1 at Nx 2, 1.5 mA and 30 ohm of emitter resistance gives a cell noise resistance of
       150 to 225 ohm, so NF at 8 GHz is 8.1 dB at tt and 9.5 dB at ss_hot.
     - Serious
     - Q1 at Nx 4 near 6 mA with Re1 of 6.4 ohm, R1 of 53 ohm and Rt of 109 ohm.
     - Row nf at every corner (bench ``noise``, which also prints rn_ohm of the input).
   * - R2
     - With Rt of 150 ohm the gain falls 2.1 dB from 1 to 16 GHz, and Lp of 0.3 to 0.6 nH
       resonates above the line cutoff, so it peaks nothing in band.
     - Serious
     - Rt of 60 ohm, and Lp of 0.34 nH chosen from the cell's Y21 flatness and the corner ripple.
     - Rows ripple and mu; bench ``cell_y`` (y21_flatness_db).
   * - R3
     - The Miller effect makes a collector tap 60 to 120 fF, so pads sized for 16 fF give a
       42 to 46 ohm line, 2.9 dB of ripple and S22 near -10 dB.
     - Serious
     - Pads first trimmed from the cell's Y11 and Y22 at 8 GHz, then again on the extracted core
       to balance the corner tilts (sections near 220 fF, coils of 0.55 nH).
     - Rows s21, ripple, s22; bench ``cell_y`` (cin_8g_ff, cout_8g_ff and the pads).
   * - R4
     - A bypass capacitor on vline shorts the base line's termination, giving S11 near -2 dB.
     - Serious
     - vline has no capacitor. The compensation capacitor sits at vb1, behind the line-bias
       resistor.
     - Row s11.
   * - R5
     - With R1 of 150 ohm, Ic1 spreads from 1.0 to 3.0 mA over the corners and ss_cold lands
       near 10.2 dB.
     - Serious
     - Stage-1 emitter impedance set by Re1 and re, and the gain set with margin for ss_cold.
     - Rows s21, ripple, s22 and mu at all five corners.
   * - R6
     - A dead reference passes the start-up ratio as leakage over leakage, and power-up with
       vb2 ahead of vb1 drives each Q2 to 25 to 31 mA.
     - Serious
     - The start-up bench prints no on_ratio below half the design reference current. With the
       interstage MIM, x1 no longer reaches b2 at DC, so Q2 cannot be driven while Q1 is off.
     - Row startup; project rows startup_peak (peak over settled supply current, at most 1.5),
       settled_high and settled_low; pytest ``tests/test_startup.py``.
   * - R7
     - Q2's collector swings above the 1.6 V maximum of the model header at ff.
     - Serious
     - The rating is taken as BVcer on the real base impedance, found by the bench ``bvcer``
       (collector current doubled on the cell's own base network). The compression bench stops
       about 2 dB past the 1 dB point and prints Q2's peak Vce and least base current.
     - Project rows q2_vce (peak Vce up to the 1 dB point, at most 2.4 V) and bvcer (at least
       2.4 V at the fast corners). Bench ``model`` prints the same peak Vce and least base
       current from its large-signal run of the cells in place (q2_vce_v_p1db, q2_ib_ua_p1db).
   * - R8
     - The constant-gm reference spreads Ic2 from 7.2 to 16 mA over the corners.
     - Serious
     - Q2 at Nx 10 and 12 mA nominal, P1dB budgeted at ss_cold.
     - Bench ``tran`` prints ic1 and ic2 of each cell and the reference at every corner;
       project rows bias_high, bias_low and p1db_transistors; row p1db of the model at every
       corner, and the planted fault q2_four_emitters (Q2 drawn at Nx 4), which row p1db
       catches.
   * - R9
     - Cells couple through the shared vb2, so ripple reaches 3.3 dB.
     - Minor
     - Each Rt returns to its own bypass of four 30 x 30 um MIM, fed through an isolation
       resistor equal to Rt, and vb2 carries four more.
     - Row ripple.
   * - R10
     - The servo loop has a second path of opposite sign through the base line, the cells and
       Rt back to vb2.
     - Minor
     - The servo is gone with the DC coupling (R17), so the case no longer applies.
     - None needed.
   * - R11
     - With all coil loss in series, the collector line drops up to 177 mV of Q2 current.
     - Minor
     - The coil has about 1 ohm a nH of DC resistance and a separate parallel loss branch for a
       Q of 10 at 10 GHz.
     - Bench ``coil_q`` (coil_q_10g, coil_rdc_ohm).
   * - R12
     - Q1r could not sit at Q1's current density with an integer emitter count.
     - Minor
     - Q1r at Nx 1 and a quarter of Ic1, diode-connected at vb1, with Re1r one strip of Re1's
       four and its base resistor twelve strips of Rline.
     - Project rows bias_high and bias_low (bench ``tran``).
   * - R13
     - The replica runs cooler than Q2, so Ic2 comes out 5 to 11 percent high.
     - Minor
     - The error is budgeted in the window of the bias rows (plus or minus 15 percent).
     - Project rows bias_high and bias_low (bench ``tran``).
   * - R14
     - The PMOS feeding Q2r has only 0.17 V at ss_cold.
     - Minor
     - Feeds of 1 um fingers as wide as the mirror (194 and 236 fingers of 8 um), and the
       remaining 6 percent at ss_cold budgeted in the bias window.
     - Project row bias_low at ss_cold (bench ``tran``); ``runs/crossings.md``.
   * - R15
     - 20 pF of MIM exceeds the kit's largest device.
     - Minor
     - Repeated instances of at most 30 x 30 um in the core and 75 x 75 um outside it, with
       no ``m=``.
     - Checks drc and lvs of ``signoff/fretap_core.toml`` on the drawn core.
   * - R16
     - At a 12 dB gain target, 3 dBm out needs 126 mV peak at each Q1 base at ss_cold, so Q1
       at 2 to 2.6 mA cuts off every cycle, x1 falls and Q2 is starved.
     - Serious
     - The gain is set from Q1's swing at ss_cold. Ic1 is near 6 mA and the gain near 18 dB at
       tt, so 3 dBm out needs about 60 mV at each Q1 base.
     - Project row p1db_transistors at every corner (bench ``compression``, stepped tone at
       8 GHz on the transistors).

   * - R17
     - With x1 tied to b2 at DC, Ic1 is (vdd - Vbe2) / R1 and moves from 3.7 to 9.1 mA over the
       corners, which sets most of the 7.9 dB gain spread and the ripple misses at the slow
       corners.
     - Serious
     - Interstage MIM Cc (four 30 x 30 um) and a replica diode Q1r for Q1, so the reference sets
       both stages.
     - Bench ``tran`` prints Ic1 and Ic2 of each cell; project rows bias_high and bias_low at
       every corner.
   * - R18
     - The enable cascode leaves the NMOS copy feeding vb2 in triode at ss_hot, and the servo's
       input pair is in triode too.
     - Serious
     - Servo and enable chain removed. Every copy is a PMOS of the mirror's own fingers.
     - Project rows bias_high and bias_low; the crossings run (``runs/crossings.md``).
   * - R19
     - 10 fF more on every tap takes the mismatch ripple at tt from 1.86 to 2.14 dB, and one
       seed has S22 at -10.6 dB.
     - Serious
     - Pads leave 20 fF a tap for the wiring and are trimmed again from the extracted taps.
     - Rows ripple and ripple_mismatch on the extracted core; project rows s11_mismatch and
       s22_mismatch.
   * - R20
     - The compression sweep drives Q2 to 2.41 V at ff_cold, past the model's range, unreported.
     - Serious
     - The sweep stops once the gain has compressed by 3 dB, and prints Q2's peak Vce, its
       least mean base current and the internal Vbc of both stages.
     - Project rows q2_vce and bvcer (benches ``compression`` and ``bvcer``). Bench ``model``
       prints the same figures at its own 1 dB point.
   * - R21
     - The start-up row reads only the reference, so a broken copy to vb2 still passes.
     - Moderate
     - The start-up bench prints settled vb1, vb2 and Ic2 on both ramps.
     - Project rows settled_high and settled_low (bench ``startup``); pytest
       ``tests/test_startup.py`` (a dead vb2 feed reads -100 percent).
   * - R22
     - With the reference setting both currents, ss_cold lands 2.0 to 2.4 dB below tt, so 13 dB
       sized at ss_hot leaves ss_cold near 12 dB.
     - Moderate
     - Gain sized for 13 dB at both slow corners.
     - Row s21 at every corner, on the extracted core.
   * - R23
     - For 3 dBm the last tap swings 0.48 V and Q2's trough is 26 mV short of reverse injection
       at ss_hot; with R1 of 70 ohm Q1 reverse-injects.
     - Moderate
     - R1 of 53 ohm, and the internal Vbc of both stages printed at the 1 dB point.
     - Bench ``compression`` (q1_vbc_v_p1db, q2_vbc_v_p1db); project row p1db_transistors at
       every corner; row p1db of the model at every corner, whose bench ``model`` prints the
       internal Vbc of both stages at its 1 dB point.
   * - R24
     - The cells' base currents come out of the replicas' feeds, so I(Q2r) is 8.8 percent low at
       ss_hot and 2.2 percent high at ff_cold.
     - Minor
     - Feeds scaled for beta at tt, the rest budgeted in the bias window.
     - Project rows bias_high and bias_low.
   * - R25
     - With R1 of 40 ohm and Lp of 0.7 to 1.0 nH, Cc and Lp make b2 inductive in band and the
       tap's conductance falls to -0.6 to -1.0 mS.
     - Minor
     - R1 of 53 ohm and Lp of 0.3 nH.
     - Bench ``cell_y`` (gout_min_ms); project row tap_conductance (at least -0.5 mS); row mu.
   * - R26
     - The AC coupling alone leaves the ripple at 2.52 and 2.65 dB at the slow corners, because
       the passives tilt the response down at the slow corners and up at the fast ones.
     - Serious
     - The tilts balanced around tt by R1, the emitter strips and the section capacitance (see
       the design notes for the split by model group).
     - Row ripple at every corner on the extracted core; ``runs/crossings.md``;
       ``runs/mismatch_corners.md`` (mismatch at the slow corners, outside CI).
   * - R27
     - The reference runs 1.54 times its tt current at ff_hot, so Ic2 is about 19 mA.
     - Moderate
     - Density (1.9 mA an emitter, under the model's 3 mA) and the collector swing checked at
       ff_hot; the power limit binds at tt only.
     - Bench ``tran`` (Ic1, Ic2 and the reference at ff_hot); project rows bias_high and
       q2_vce.

   * - R28
     - The emitter strips run past their rating of 0.3 mA a contact. The 1 um rsil strips have 3
       contacts an end, so Re1 carries 0.76 mA and Re2 0.64 mA a contact at ff_hot, and still
       0.35 mA in Re1 at ss_cold. The replicas' strips run at the same densities, R1 at 0.31 mA
       a contact, and the core's vss strap at 14.9 of the 16 mA/um that TopMetal2 allows.
     - Serious
     - Re1, Re2, Re1r and Re2r from 3 um strips of the same resistance (8 contacts an end), Re1
       from five strips with Q1 of five emitters so that Q1r stays one unit of Q1, R1 12 um
       wide (35 contacts an end), and the vss strap 10 um wide. The contact table is read from
       the drawn GDS at ``make layout``.
     - Project rows contact_current (at most 0.3 mA) and vss_strap (at most 12.8 mA/um) at
       every corner, bench ``ratings``; fault ``emitter_strips_narrow``.
   * - R29
     - The core holds no vdd decoupling, and R1 returns vdd to x1, so the gain from vdd to the
       output is +14.3 dB at 70 MHz and +11.0 dB at 1 GHz at tt.
     - Serious
     - Four MOS decoupling blocks (39.5 pF) in the core's free area beside the bias, the
       supply-to-output gain printed at every corner, and the supply ripple that a user can
       allow given in the datasheet. The peak below 100 MHz is set by the supply's source
       impedance and stays, so the differential version, where it is common mode, is the cure.
       The four blocks were later replaced by the damped decoupling of R35.
     - Bench ``supply`` (supply_gain_db at every corner, printed, no row). The differential
       version's supply row is not built yet.
   * - R30
     - S21 at 10 GHz spreads 7.2 dB over PVT, from ss_hot to ff_cold.
     - Minor
     - None in the circuit. The datasheet gives the spread and its split by model group, and a
       link's swing control takes it up.
     - Row s21 at every corner; ``runs/gain_split.md`` (``make gain-split``, outside CI).
   * - R31
     - Two independent halves of a differential version miss 30 dB of mode rejection with the
       recorded mismatch spread.
     - Serious
     - Halves that share one reference and one vb1 and vb2, from two replicas in parallel.
     - Row mode_rejection of ``signoff/fretap_diff.toml`` over 30 seeds at tt, open: 24.0 dB
       least, 10 of 30 seeds below 30 dB, with the shared bias built. ``runs/mismatch_split.md``
       (``make mismatch-split``) puts two thirds of the S21 variance in the cells and a tenth in
       the bias, so the shared bias alone does not close it.
   * - R32
     - The supply-to-differential row needs the halves' supply paths within 5.7 percent.
     - Serious
     - The shared bias of R31.
     - Row supply_diff of ``signoff/fretap_diff.toml`` over 30 seeds at tt, open: -5.7 dB worst,
       5 of 30 seeds above -10 dB. It rests on the cells' match, as R31 does.
   * - R33
     - A power-down mode that only pulls pbias up leaves 12 uA in the cells at ff_hot, and a
       hard clamp on vb1 and vb2 rings the bias tee to 2.93 V of Vce.
     - Serious
     - Gate the start-up's pull-up, and clamp vb1 and vb2 only after the pbias ramp.
     - Not built yet: the power-down mode and its rows.
   * - R34
     - R1 10 um wide has about 26 contacts an end at 3 um strips' density, 0.34 mA each at
       ff_hot, and four 3 um Re1 strips carry 0.28 mA a contact, short of the margin for the
       replica's thermal error.
     - Minor
     - R1 12 um wide and Re1 from five strips (R28).
     - Project row contact_current: 0.26 mA a contact in R1 and 0.23 mA in Re1 at ff_hot.

   * - R35
     - With 0.1 ohm and 1 nH of supply, the 40 pF of decap resonates at 763 MHz and the gain from
       the board to the output peaks at +29.1 dB at tt (+14.3 dB with the bench's 1 ohm).
     - Serious
     - One thick-oxide MOS of 200 pF behind a 2.5 ohm rppd damping resistor, which moves the
       tank to about 270 MHz with a Q near 1. The peak of the gain over its 10 MHz value stays
       over 3 dB, because the IP's own supply gain rises 5.7 dB from 10 to 58 MHz (design notes
       6.4).
     - Bench ``supply`` with both sources. Project rows supply_tank (the die's vdd over the
       board's ripple, at most 3 dB) and supply_peak (open, in ``signoff/pending``) at every
       corner; fault ``decap_undamped``.
   * - R36
     - Four thin-oxide decap leaves leak 9.6 uA at ff_hot and 1.26 V, the whole power-down budget.
     - Serious
     - The decoupling is thick oxide (sg13_hv_nmos), whose gate current is below a femtoamp.
     - Project row decap_leakage at ff_hot (bench ``leakage``, at most 1 uA).
   * - R37
     - The decap netlisted with rfmode=0 shows 0.017 ohm of series resistance, so the supply
       curves lacked the channel.
     - Serious
     - The damping comes from a drawn rppd of 2.5 ohm, which extraction keeps. Gates of 2 um keep
       the channel small, and rfmode=1 moved the die's vdd peak by 0.2 dB (design notes 6.5).
     - Benches ``supply`` and ``sparam_package`` on the extracted core.
   * - R38
     - The datasheet's open items gave figures that no current run made.
     - Serious
     - The datasheet, its characteristics table and plots are regenerated from one sign-off run.
     - ``doc/datasheet.rst``, ``make characteristics`` and ``make plots``.
   * - R39
     - The eye was read over the measured step at the sampling instant (0.920 at tt), not the
       ideal one.
     - Minor
     - eye_32g is read over the input step times the mean of \|S21\| from 1 to 16 GHz.
     - Row eye_32g at every corner; ``tests/test_link.py``.
   * - R40
     - The contact row held 0.3 mA, with no margin for the replica's thermal error, and Q2's
       junction reached 116.6 C at ff_hot with no row.
     - Minor
     - Row limit of 0.27 mA, and a junction row for Q1, Q2 and the replicas at 125 C.
     - Project rows contact_current and junction_temp at every corner, bench ``ratings``.
   * - R41
     - The drawn coils' leads add 0.05 to 0.12 nH to each section.
     - Serious
     - Floorplan first, and size each coil with its leads.
     - Not built yet: the drawn coils.
   * - R42
     - The PCell has no half turns, and some planned coils miss their inductance or Q.
     - Serious
     - Two turns near the least diameter for Lp, wider traces for the end coils.
     - Not built yet: the drawn coils.
   * - R43
     - Field-solver ports that return to a floating bar read a fifth of the shunt capacitance.
     - Serious
     - Via ports from a substrate ring, de-embedded, and a fit that holds the end capacitance.
     - Not built yet: the drawn coils.
   * - R44
     - Two pad sets would make two designs.
     - Serious
     - The coils' end capacitance and resistance go into the lumped coil, with one pad set.
     - Not built yet: the drawn coils.
   * - R45
     - A fitted coil model cannot pass lvs as the extracted view.
     - Serious
     - The kit's inductor symbol in schematic and extraction, fitted circuits in an include.
     - Not built yet: the drawn coils.
   * - R46
     - Every sparam bench feeds vdd from an ideal source, so R1's AC ground is never judged:
       through 0.1 ohm and 1 nH the ripple at ss_cold is 2.09 dB.
     - Serious
     - Bench ``sparam_package`` with the package network, and decoupling sized for it, with the
       line pads retrimmed (design notes 6.3).
     - Project rows ripple_package, s11_package, s22_package and mu_package at every corner.
   * - R47
     - The die's ground inductance is common feedback: 50 pH takes mu to 0.14 near 28 GHz at tt.
     - Serious
     - The package network states 10 pH of common ground, and the largest inductance that keeps
       mu above 1 and the ripple within 2 dB is recorded.
     - Rows mu_package and ripple_package; ``runs/package.md`` (``make package``, outside CI).
       For the differential version, rows ripple_dd_package and mu_dd_package (met) and
       mu_cc_package (open: 0.84 at ff_cold near 30 GHz, where both halves' current returns
       through the 10 pH) of ``signoff/fretap_diff.toml``.
   * - R48
     - With a 10 uH, 10 nF output tee the group delay variation is 17.77 ps at ff_hot.
     - Minor
     - The documents name the 100 nH, 100 pF tee that rows group_delay and mu assume.
     - Open: output_tee in ``signoff/pending``.

3 Checked and not reported
--------------------------

The review of the drawn core found the eye and the group delay of the signed-off Touchstone files
sound. Both are now project rows at every corner (eye_32g at least 0.75, group_delay at most
15 ps, from the sparam bench's post), and a PRBS7 transient at tt is kept in ``runs/eye_tt.md``.
The small-signal stability of one cell at ff_cold from 5 to 40 GHz was worked by hand and showed no
fault.
