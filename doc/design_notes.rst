Fretap design notes
===================

1 First cut
-----------

Each design failure met while building the first cut is listed with its cause and fix. That cut
coupled x1 to b2 at DC and held Q1r's collector at vb2 with a servo; section 2 replaced both, so
the servo items below describe parts that are gone.

1.1 Touchstone file not written
    ``wrs2p`` stopped with "No Rbase vector given". The sp analysis writes Touchstone data only
    when the reference resistance is declared, so the S-parameter decks carry
    ``.csparam Rbase=50``.

1.2 Coil parameter lost in netlisting
    xschem 3.4.4 writes no parameters on the top cell's ``.subckt`` line, and ngspice rejects an
    instance parameter that the subcircuit does not declare. The Makefile adds ``l=0.625n`` to
    the coil's ``.subckt`` line after netlisting.

1.3 MIM instance with one pin
    A cap_cmim instance in the DC block was first written with one node. cap_cmim has two pins,
    so every instance is now checked against the symbol.

1.4 Servo without filtering at vb1
    An early bias servo without a dominant pole at vb1 passed vb2's RF onto the base line. S11
    rose above 0 dB and mu fell to -1.9 at 0.1 GHz. The compensation capacitor at vb1 now keeps
    the servo's bandwidth far below the band.

1.5 Stage-1 headroom and gain
    Sized for 12 dB, Q1 runs at 2 to 2.6 mA and cuts off before 3 dBm out at ss_cold. R1 was cut
    to 43 ohm so that Ic1 is near 6 mA, and the gain rose to about 19 dB at tt.

1.6 Servo loop cannot be broken inside one port
    The servo's output and vb1 both sit inside the bias cell, so no bench could open the loop.
    The bias cell and fretap_core carry the servo output (vservo) and vb1 as separate ports,
    joined in fretap, and the servo bench opens the loop between them.

1.7 Tone amplitude on a coarse time step
    The tone measurement joins samples by straight lines and reads 0.7 % low at 30 samples a
    period. The tran benches force a time step of 1 ps at 10 GHz with a dummy triangle source
    whose corners are breakpoints, so the power-up keeps its long steps.

1.8 Second noise analysis read from the wrong plot
    Each noise analysis makes two plots (spectrum and integrated noise), so the second spectrum
    is noise3, not noise2.

1.9 Q2 overdrive at power-up came through x1
    Gating Q2r's feed from vb1 still left a supply peak of 115 mA (2.1 times the settled
    current). While Q1 is off, x1 sits at vdd and biases each b2 directly through Lp, and the
    1 kohm line resistor with about 45 pF of line load holds vline back. A PMOS (M18) now charges
    vline at power-up, and an npn detector (Qdet with 60 kohm in its emitter) turns it off once
    vline nears the Vbe of Q1.

1.10 Line charge device too weak at ss_cold
    With M18 at 24 um the peak ratio at ss_cold was 1.72. M18 was widened to 48 um, which gives
    1.31 at a cost of 0.3 dB of S11 at tt from its drain capacitance on vline.

1.11 Enable device starved the Q2r feed
    A 1/4 um enable NMOS (M9) pushed the mirror NMOS (M8) into triode, so Q2r got only 0.53 mA.
    M9 is now 2/2 um.

1.12 Servo offset from the base current
    The single-stage OTA sees only about 3.9 kohm at vb1 and must source about 40 uA of base
    current, which held x1r 10 to 18 mV above vb2 (about 10 % on Ic2). A PMOS copy of the
    reference (M17, 52 uA) now supplies the nominal base current, and the OTA tail is four
    times the reference.

1.13 Reference resistor too small
    At 1.5 kohm the reference sat in strong inversion at 129 uA. Rs is now 2.6 kohm.

1.14 Peaking coil gives roll-off, not peaking
    R1 and Rt damp Lp with the input of Q2 to a Q of about 0.75, so a larger Lp only lowers the
    bandwidth (ripple 1.26, 1.50 and 2.28 dB at 0.4, 0.6 and 0.8 nH). Lp is 0.4 nH, the low end
    of its range.

1.15 Negative output conductance of the cell
    The inductive base of Q2 acting through its Cbc gives the cell -0.1 to -0.9 mS of output
    conductance in band as Lp goes from 0.4 to 1.0 nH. It is small next to the 25 ohm line, and
    mu holds, but it is a further reason to keep Lp small.

1.16 Compression sweep past collector breakdown
    A fixed sweep of -28 to -6 dBm available stopped ngspice with "Timestep too small" in Q2 at
    ff_cold, 23 dB of gain driving the collector past its breakdown, while at ss_hot (15 dB) it
    ended short of 1 dB compression. The compression bench now finds the small-signal gain in a
    first run and scales the sweep so that it spans -5 to +12 dBm of uncompressed output at every
    corner.

1.17 Servo loop gain written by the deck
    The double-injection combination was first computed in the servo deck, where no test could
    reach it. The deck now writes the voltage and current injection ratios, and the measurement
    package combines them, with a known loop in its tests.

2 AC-coupled cell and replica bias
----------------------------------

The failures below were met while rebuilding the interstage with a MIM and the bias with replica
diodes. Figures are from the schematic with the estimated wire loads, at the corner named, unless
a note says otherwise. The splits and searches in items 2.2 to 2.4 and 3.3 ran the project's
sparam deck with the kit's corner libraries from a scratch script outside the project, which
edited sizes in the netlists; they were not made by a make target and are not repeatable from the
repository alone. Each chosen point was then run with ``signoff sim``.

2.1 Stage-1 current set by the supply
    With x1 joined to b2 at DC, Ic1 was (vdd - Vbe2) / R1 and moved from 3.7 to 9.1 mA over the
    corners, which set most of the 7.9 dB gain spread and the ripple misses at the slow corners.
    The interstage now passes through Cc (four 30 x 30 um MIM), and Q1 is biased by its own
    replica Q1r at vb1. Ic1 follows the reference: 4.2 mA at ss_cold and 9.1 mA at ff_hot, with
    the reference at 0.74 and 1.54 of its tt current (bench tran of ``signoff run
    signoff/fretap.toml``, extracted core).

2.2 Ripple split into its causes
    Each model group was set back to typical at one slow and one fast corner, with the first
    AC-coupled sizes (R1 45 ohm, Lp 0.4 nH, pads for 250 fF sections):

    ======== ====== ============== =============== ==========
    Corner   all    resistors typ  capacitors typ  HBT typ
    ======== ====== ============== =============== ==========
    ss_hot   2.00   1.39           1.67            1.71
    ss_cold  2.07   1.41           1.71            1.81
    ff_cold  1.35   0.65           0.98            1.26
    ======== ====== ============== =============== ==========

    The resistors dominate at both ends: the rppd terminations set the gain below about 3 GHz
    and the reference current follows 1 / Rs squared, so the gain tilts down at the slow corners
    and up at the fast ones. After the pads were trimmed to the cell's own tap capacitance the
    balance moved: the slow corners fell to about 1.0 dB while the fast corners rose to 2.3 dB,
    with a hump near 10 GHz.

2.3 Corner tilts balanced by R1, Re and the section
    A first Nelder-Mead search over R1, Ce1 (up to 0.7 pF), Lp, Rt and the two emitter strips,
    judged on the worst ripple of the five corners, settled at R1 of 53 ohm, Ce1 of 0.3 pF, Lp
    of 0.3 nH, Rt of 109 ohm and emitter strips of 25.5 and 46 ohm, with 1.77 to 1.80 dB at the
    four outer corners. Ce1 moved the ripple by under 0.1 dB from 0.01 to 0.3 pF, because the
    cell's Y21 is flat to within 0.3 dB and the tilt comes from the lines and terminations.
    Doubling the Rt bypass or Cc moved one end up as much as the other down. A second search
    that also freed the pads and let Ce1 reach 3 pF settled at R1 of 54 ohm, Ce1 of 0.58 pF, Rt
    of 60 ohm, emitter strips of 36.4 and 50 ohm and Lp of 0.34 nH, with 1.50 to 1.52 dB at the
    outer corners. These are the sizes drawn. Lp sits below the plan's 0.4 nH and Ce1 above its
    0.5 pF, because both searches found the ripple lower there.

2.4 Sections set by the balance, not by 250 fF
    The ripple balance depends on the section capacitance: with the 20 fF a tap of reserve
    filled in (220 fF sections) the slow corners rose to 2.17 dB and the fast corners fell to
    1.43 dB. The coils are 0.55 nH for 220 fF, and the pads leave 20 fF a tap for the wiring of the
    drawn core, so the schematic's sections are about 200 fF. The pads are trimmed again on the
    extracted core to the same balance.

2.5 PMOS feeds short of headroom at ss_cold
    In an operating point of the schematic at ss_cold (scratch script), the replica feeds (M8 and M9, 8 by 1 um
    fingers as in M1) have 0.171 and 0.192 V against a saturation voltage (the PSP model's
    vdss) of 0.140 V, so both stay out of triode with 31 mV to spare. Channel-length
    modulation still makes a copy at 0.17 V give 0.89 to 0.93 of its share against 0.97 at
    0.3 V (a lone mirror of the same devices, from the scratch script). Wider 1 um fingers rather than 0.5 um ones were kept for matching to M1, and the
    error is inside the bias row's window (item 2.6).

2.6 Window of the bias rows
    The tran bench holds each cell's Ic1 and Ic2 against 4 times 29.5 and 10 times 24.25 times
    the reference, less the base currents that the feeds supply at tt (beta of 580). The errors
    that move it are the base currents at other betas (-9 % at ss_hot, where beta is 200, and
    +2 % at ff_cold), the PMOS feeds' Vds (-6 % at ss_cold), the replica running cooler than Q2
    (R13, +5 to +11 %) and the replicas' mismatch. The window is plus or minus 15 %. The
    schematic gave -10.4 % (ss_hot) to +7.6 % (ff_cold) in ``signoff sim signoff/fretap.toml
    tran`` before the core was drawn, and the extracted core gives -12.2 % to +7.3 % in
    ``signoff run signoff/fretap.toml``.

2.7 Compression sweep without an end
    A fixed sweep drove Q2 to 2.4 V at ff_cold past its breakdown. The compression bench now
    raises the tone 1 dB every 1.25 ns at pauses of one transient run and stops once the gain has
    compressed by 3 dB, about 2 dB past the 1 dB point.

2.8 Internal collector node not saved
    ngspice could not save or name the VBIC internal collector node (collCI) in a subcircuit.
    The internal base-collector voltage is read from the device's own vbc instead.

2.9 Breakdown bench unsolved at the fast corners
    A DC sweep of Q2's collector on its base network left the operating point unsolved at
    ff_cold and ff_hot (self-heating), and ideal current sources at the replicas did the same.
    The breakdown bench now ramps the supply from zero, then the collector from 1.2 to 2.9 V
    over 17 us, with the replicas fed through resistors.

2.10 Base current dominated by the tone
    In ``signoff sim signoff/fretap.toml compression`` on the schematic, the least
    instantaneous base current of Q2 near the 1 dB point was -1.3 mA, the charging
    current of its input capacitance at 8 GHz. The compression bench now reports the least mean
    over each level, which is the DC part that avalanche would reverse.

3 Drawn core
------------

3.1 Ce1 grown into the Cb bottom plate
    Ce1 at 0.58 pF (20.4 x 19 um) no longer fitted beside Q1, and its top-plate tie shorted e1
    to vss through a TopVia1 under the larger plate (lvs short, TV1.d and TM1.b). Ce1 was moved
    lower, with its top plate tied to the Cb bottom plate of the next slot.

3.2 Rt below the rppd minimum length
    The searched Rt of 60 ohm came out as a 3 um strip 0.43 um long, under the 0.5 um minimum
    (Rppd.a, Rppd.e). Rt, Riso and the Rb2r strips are 4 um wide and 0.66 um long.

3.3 Extracted taps heavier than estimated
    The extracted core added 57 fF at each l2 (the Cc bottom plate and its tab), 42 fF at each
    b2 and 28 fF at vline (``signoff extract``), against 8 to 20 fF estimated. The slow corners
    tilted further down (2.09 dB at ss_cold in ``signoff sim signoff/fretap.toml sparam``), so the
    pads outside the core were trimmed again on the extracted core to 154 fF (base) and 110 fF
    (collector), which gives 1.65 dB at ss_cold and 1.73 dB at ff_hot in ``signoff run
    signoff/fretap.toml``. A search over the core's own sizes on the extracted netlist (scratch
    script) reached 1.64 dB, too little to redraw for.

3.4 Inner probes not mapped through the top subcircuit
    The benches instantiate fretap, which holds the core, so signoff did not rename the probes
    of inner nets (xcore.xbias.rsource) to the extracted core's flat names, and the start-up run
    lost its reference current. The benches probe the flat names (xcore.xbias_rsource,
    xcore.xcell1_e2, xcore.xcell1_xq2), so they run on the extracted core only.

3.5 Run time of the extracted core
    The extracted bias holds every PMOS finger pair as its own device, about 450 in all, so a
    start-up run took 4 to 12 minutes with a 20 ns largest step and the compression run 9
    minutes. The start-up bench now allows 500 ns steps (settled values unchanged to 1e-6), and
    the compression levels are 1 ns long with 100 points a period, which took it to 5 minutes.

3.6 Bypass corner of Rt above 0.3 GHz
    With Rt at 60 ohm, its bypass of four 30 x 30 um MIM (5.4 pF) has its corner at 0.49 GHz,
    above the 0.3 GHz aimed for, and S21 rises below about 0.5 GHz to 22 dB at 0.1 GHz at tt
    (extracted core, ``signoff sim signoff/fretap.toml sparam --corner tt``). The response from 1 GHz, which the ripple row judges, is flat, and mu holds
    down to 0.1 GHz. Eight bypass MIM a cell were tried in the first search (item 2.3) and moved
    the fast corners' ripple up by 0.08 dB, so the bypass stays at four.

3.7 Junction temperature at ff_hot
    In an operating point of the schematic at ff_hot (scratch script), the VBIC thermal node of Q2 in cell 3 is
    31.6 K above the 85 C ambient (116.6 C), Q1 21.6 K, Q2r 17.8 K and Q1r 23.1 K. Q2 carries
    1.9 mA an emitter there, under the model's 3 mA. The replica Q2r runs 14 K cooler than Q2,
    which is the error that R13 of the review budgets.

4 Model
-------

The model (``fretap/model.py``, bench ``model``) composes the amplifier from block runs on the
extracted core. The failures met while building it are listed below, with the runs that showed
them, all at tt in scratch folders unless a signoff command is named.

4.1 sp slows sharply past seven ports
    One deck holding every passive block as nine ports took 580 s for the 400-point sweep,
    against 0.35 s with seven ports and 2.1 s with eight, although the blocks are a handful of
    ideal and kit passives. Each passive block now has a run of its own, and the core with its
    seven taps takes about 10 s.

4.2 sp refuses a single port
    ngspice stops with "Only one RF Port is found" for a one-port block (a pad or a
    termination). Such a block gets an idle second port, which is dropped from its S-matrix.

4.3 Node between two capacitors in the large-signal deck
    A capacitive source or load impedance in series with the 1 uF coupling capacitor left a
    node with no DC path, so the operating point failed through gmin and source stepping and
    the run stopped at 25 fs with "Timestep too small". A capacitive part now blocks DC on its
    own, and only an inductive part gets the coupling capacitor.

4.4 Device quantities read as constants
    Q2's least base current read 1067 uA and Q1's internal Vbc 0.015 V, against 23 uA and
    0.68 V from the compression bench. A device quantity (``@q...[ib]``) is kept over a tran
    run only when saved ahead of it, and otherwise returns its last value for every time
    point. The deck now saves every probe's vectors before the run.

4.5 Level steps stall the time step
    With Q2 at four emitters (the planted fault) the run stopped at 14 ns with "Timestep too
    small" at the jump from one level to the next. A level now rises over 25 ps, well inside
    the 0.4 ns settle that each level leaves out.

4.6 Collector loads open below the band
    With each collector load in series form (resistor and capacitor), cell 1's collector was
    open below the band. The first level then rang for nanoseconds and read 0.07 dB above the
    small-signal gain, and the third-order products depended on the open termination at the
    200 MHz difference tone. The loads are now a conductance and susceptance in parallel, equal
    to the active impedance at 8 GHz and resistive below the band. At tt this moved P1dB from
    8.15 to 8.55 dBm against 8.33 dBm on the transistors (``signoff sim signoff/fretap.toml
    compression --corner tt``), and OIP3 from 15.6 to 18.3 dBm. The intercept therefore rests on
    the terminations at the difference tone and at 16 GHz, which the model sets from the
    8 GHz admittance, not from the line, so it is printed as a stretch figure only.

4.7 Run time of the large-signal runs
    With a largest step of 1.25 ps and 22 levels the stepped run took 7 minutes and the whole
    model 10.5 minutes a corner. At 2.5 ps, with 13 levels of 1 ns around the typical 1 dB
    point and a 10 ns two-tone window after 1 ns of settling, the model took about 5 minutes
    and P1dB moved by 0.03 dB (8.12 to 8.15 dBm, series loads). The two-tone level then came
    from the stepped run's 1 dB point, so the two runs followed each other. The tones are now
    set from the small-signal gain (-6 dBm each at the load), and both runs go at once, one
    ngspice each.

4.8 Sign-off over 30 minutes
    With the model added, ``.ci/run`` on a clean clone took 1913 s: the spec check 1219 s and
    the faults 597 s, because signoff runs about eight jobs at once and the compression bench
    (five corners of 11 to 13 minutes each under that load) started only after the tran and
    model jobs. The compression bench now forces a point every 2.5 ps (50 a period) instead of
    every 1.25 ps, which moved P1dB from 8.327 to 8.333 dBm at tt and left 5.983 dBm at ss_cold
    unchanged (``signoff sim signoff/fretap.toml compression --corner tt,ss_cold``). The two
    tones of the model are now 400 MHz apart, each driven with the line's phases at its own
    frequency and composed through the line at the product's frequency, so their window is
    5 ns. This moved OIP3 at tt from 18.3 to 15.5 dBm, and to 13.8 dBm at ss_cold.

4.9 Model run time at ff_hot
    In the same CI run the model took up to 10 minutes a corner under load, and 2.8 minutes of
    it at ff_hot were the core's 49 noise runs, each of which repeats the operating point with
    gmin stepping there. The taps of different cells, and vline, correlate below 1e-3 of their
    densities' geometric mean in the full 7 x 7 run at tt, so only each cell's base and
    collector taps are now correlated (13 runs), which moved NF by 0.001 dB. The block runs and
    the whole amplifier's runs go at once, and the large-signal decks run at reltol 1e-3, which
    moved P1dB by 0.004 dB and OIP3 by 0.02 dB at ff_hot at 0.6 of the run time. Splitting the
    stepped run in two halves that run at once was tried and dropped: a half that starts at a
    large level lacks the bias shift that the levels before it build up over nanoseconds, and
    P1dB fell from 8.55 to 7.66 dBm at tt.

5 Ratings, decoupling and link figures
--------------------------------------

The failures below were met while bringing every strip of the core inside the kit's ratings,
adding decoupling and the link figures, and retuning the lines. Figures are from the extracted
core in the ``signoff sim signoff/fretap.toml`` run named, unless a note says otherwise.

5.1 Emitter strips over their contact rating
    The 1 um rsil strips have 3 contacts an end, which put Re1 at 0.76 mA and Re2 at 0.64 mA a
    contact at ff_hot against the rating of 0.3 mA. The strips are now 3 um wide with 8 contacts
    an end, each keeping its resistance (45.3 and 49.8 ohm, 18.25 and 20.18 um long), and R1 is
    12 um wide with 35 contacts an end. ``sparam ratings --corner tt,ss_cold,ss_hot,ff_cold,ff_hot``
    then gave at most 0.262 mA a contact at ff_hot (R1), with Re2 at 0.241 and Re1 at 0.229 mA.

5.2 Five Re1 strips need five emitters
    Four 3 um strips leave Re1 at 0.28 mA a contact, short of 10 percent under the rating, so Re1
    takes five strips. A Q1 of four emitters over five strips would leave Q1r (one emitter on one
    strip) at another density and another drop than a unit of Q1. Q1 therefore has five
    emitters, Q1r carries Ic1 / 5 (1.2 mA at tt), M8 falls from 236 to 190 fingers for the
    smaller replica current and its 16 base currents, and Rb1r takes 15 Rline strips for the
    drop of 15 emitters' base current on Rline. The tran bench's design ratio for Ic1 is
    5 x 23.75 / (1 + 16 / 580).

5.3 Replica layout at the new sizes
    The shorter mirror moved the vb2 column, so the far end of the Rb2r chain missed vb2 and lvs
    split the net; it now returns to Q2r's collector on Metal2 under the vdd feed. Magic keeps
    the old name of a renamed cell reserved, so a resistor cell that another block has already
    generated is taken as a flat copy instead of being renamed. The odd Rb1r chain stands on the
    base row, so that its free head is the upper one.

5.4 Gain cell at the new sizes
    The longer strips did not fit beside the transistors, so the cell grew from 88 to 104 um,
    with the strips in one row on the Cb plate and Q1, R1 and Q2 under the top edge. Q2's
    emitter plate on Metal3 grew past 10 um and sat 0.28 um from the collector's Metal3, where
    wide metal needs 0.6 um (M3.f), so the run to the Re2 bar is on Metal4. R1's vdd strap first
    covered half of its 12 um head, which would have run 4.6 mA along the head's Metal2, so the
    strap now takes the whole head.

5.5 Contact table lost its error
    A KLayout script that stops with ``sys.exit("message")`` under ``klayout -r`` exits with 0 and
    prints nothing, so a GDS without the named resistor cells left no table and no error. The
    layout scripts now print the message and exit with 1.

5.6 Straps crossed at narrow emitter strips
    The gain cell placed Re2 at a running pitch after Re1 and the Rt column after Re2. Drawn with
    0.5 um strips of the same resistance (2.03 and 2.36 um long), the Re2 row's right end and the
    Rt column moved 37.5 um left while Q2 and the b2 stack stayed, so the b2 strap crossed the e2
    feed and both Ce1 plates. lvs found b2, e1 and e2 of every cell on vss and the Re2 bar open.
    Re1 now hangs from the Ce1 plate, which Q1 places, Re2 ends 1.5 um short of an Rt column fixed
    at x = 90.66 um, and the e2 feed runs down only over the span that Q2 and the Re2 bar share.
    Ten sets of strip sizes from 0.5 to 3 um wide and 2 to 21 um long, the corners of that range
    among them, then passed drc and lvs, and the nominal cell's GDS is unchanged (KLayout
    LayoutDiff of the core).

5.7 Rating currents from a short bench
    The tran bench takes about 6 minutes at tt, most of it in the 10 GHz tone, and a fault
    reruns its row at every corner. The settled strip currents therefore come from the bench
    ``ratings``, the tran bench's power-up without the tone (about 1 minute at tt), which also
    gives the rail currents and the dissipation of Q1 and Q2.

5.8 vss strap near its rating
    The whole ground current of the core enters through the strap above the bias's vss pad,
    14.9 mA/um of its 6 um at ff_hot against 16 mA/um on TopMetal2. The strap is 10 um wide
    (8.6 mA/um), and layout/contacts.py reads its width under the vss label for the row
    vss_strap.

5.9 Decoupling leaves the low supply peak
    With 39.5 pF of MOS decoupling in the core, ``supply --corner tt`` still gave 14.26 dB at
    76 MHz (14.27 dB before), because 40 pF is 52 ohm there against the bench's 1 ohm source.
    The gain from vdd to the output fell only above 1 GHz: 10.5, 8.4, 2.1 and -8.1 dB at 1, 3,
    8 and 16 GHz against 10.8, 10.5, 9.2 and 4.1 dB without it (decoupling worktree runs at tt).

5.10 Eye read low on a cut channel
    The eye is computed from the Touchstone data up to its top frequency, so a test channel flat
    to 40 GHz and zero above reads 0.93, and a 7 GHz one-pole channel 6 percent under its exact
    time-domain eye. Both cases are kept as listed misses. The same channels given up to 500 GHz
    read 1.00 and the exact eye within 3 percent. The amplifier's S21 is 24 dB down at 40 GHz,
    and cutting it at 32 GHz moved its eye by 0.001 at tt.

5.11 PRBS7 transient over its time-out
    The first eye run, 13 pattern periods with a point every 2 ps after power-up, had not finished
    after signoff's 30 minutes. It now runs 10 periods with a point every 2.5 ps, and its bench
    in runs/eye.toml allows 120 minutes.

5.12 Ripple seesaw between the slow and fast corners
    After the redraw the ripple was 1.51 dB at ss_cold and 1.72 dB at ff_hot
    (``sparam ratings --corner ...``). The slow corners tilt down from 1 GHz and the fast ones
    rise to a hump at 10 GHz, largely because the rppd terminations move the low-frequency gain
    by about 0.4 dB each against the band's top. Searches over the line parameters on the
    extracted core, from a scratch script that edited copies of the bench's run decks (not
    repeatable from the repository alone), went as follows.

    ========= ================================================= ======== ========= =========
    Attempt   Free parameters                                   ss_cold  ff_hot    Worst
    ========= ================================================= ======== ========= =========
    1         pads and one section coil for both lines          1.60     1.58      1.60
    2         pads, each line's coil and its end coils          1.43     1.43      1.43
    3         as 2, sections at least 0.5 nH, mismatch margin   1.27     1.58      1.58
    4         as 2, sections at least 0.5 nH                    1.43     1.43      1.43
    ========= ================================================= ======== ========= =========

    Attempt 1 only moved the balance, because any change that lifts one end lowers the other.
    Freeing the end coils broke the seesaw: the collector line's end coils settled at 0.11 nH,
    well under half a section, which holds the line's impedance up to the band edge. Attempt 2
    also shortened the base sections to 0.48 nH (about 190 fF a section), so attempts 3 and 4
    kept both lines at 0.5 nH or more. Attempt 3 weighted each corner by the spread that
    mismatch adds there. Attempt 4 was drawn: base sections of 0.507 nH with end coils of 0.240
    and 0.234 nH, collector sections of 0.506 nH with end coils of 0.112 and 0.118 nH, Lp of
    0.38 nH and pads of 9.31 and 7.11 um. S22 rose from -22 to -12.8 dB at the fast corners.
    ``sparam --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`` gave 0.55 to 1.44 dB, every corner
    under 1.5 dB, and the 30 seeds at ss_cold, ss_hot and ff_hot stay under 2 dB
    (``runs/mismatch_corners.md``).


6 Package network and damped decoupling
---------------------------------------

The failures below were met while sizing the decoupling for a supply of 0.1 ohm and 1 nH and a
common ground of 10 pH. Unless a note names a signoff run, the figures come from scratch decks
that edited copies of the sign-off run decks of the rated core's extraction, with its four decap
leaves taken out and the candidate decoupling added at the core's vdd (not repeatable from the
repository alone).

6.1 Decoupling resonant with the bond wire
    The 39.5 pF of thin-oxide decap and the 1 nH of supply resonate at 763 MHz, inside the band,
    and the core's vdd rose 18 dB over the board's ripple at tt. A series resistance near the
    square root of L over C damps the tank, but it also sits in R1's AC ground across the band.
    The three cells' R1 currents flow through it nearly in phase at 1 GHz, which lifts the low
    end of S21 by about 3R over R1 and tilts the slow corners further down. The capacitance was
    therefore made large enough that the damping resistance can stay small: 200 pF behind
    2.5 ohm moves the tank to about 270 MHz, below the band, with the die's vdd at most 2.7 dB
    over the board's ripple.

    ============= ======= ============================= =============================
    Decoupling    R (ohm) Die vdd over board, peak (dB)  Package ripple, ss_cold (dB)
    ============= ======= ============================= =============================
    40 pF         0.3     15.2 (tt)                      not run
    80 pF         3       4.0                            2.14
    200 pF        1.5     4.9                            2.03
    200 pF        2.5     2.7                            2.23
    300 pF        1.5     3.8                            2.01
    300 pF        5       0.7                            2.53
    ============= ======= ============================= =============================

6.2 Thin oxide leaks the power-down budget
    One thin-oxide leaf of 173.5 by 4.5 um leaks 2.40 uA at ff_hot and 1.26 V (``signoff sim
    signoff/fretap.toml leakage --corner ff_hot`` on the old leaf), four of them 9.6 uA. The
    decoupling is now one sg13_hv_nmos of 288 fingers of 80 by 2 um, about 200 pF at 4.35 fF/um2
    (an AC run of one device at ss_cold, tt and ff_hot). Its gate current is below the solver's
    noise, a few times 1e-18 A, with either sign, so the leakage bench prints its magnitude.

6.3 Ripple in the package network at ss_cold
    With the damped decoupling the package ripple at ss_cold read 2.30 dB with the pads of 9.31
    and 7.11 um (ideal vdd: 1.1 dB), while the fast corners read 1.42 to 1.69 dB. A sweep of each
    line parameter by about 15 percent showed the base pads as the strongest lever: 8.5 um gave
    2.00 dB at ss_cold and 1.63 dB at ff_hot. Base pads of 8.3 um and collector pads of 6.8 um
    gave 1.83, 1.10, 1.59, 1.74 and 1.14 dB at ss_cold, ss_hot, ff_cold, ff_hot and tt in the
    package network, and 1.07 to 1.70 dB with the ideal supply, so both sets of rows keep some
    margin.

6.4 Supply peak over its 10 MHz value
    The project row supply_peak holds the largest gain from the board's ripple to the output
    over its value at 10 MHz to 3 dB. The IP's own gain from vdd already rises 5.7 dB from
    10 MHz to 58 MHz with the bench's 1 ohm source at tt, before any tank, because x1 follows
    vdd and Cc couples it into b2 through a high-pass whose corner lies near 50 MHz, while the
    collector line's 20 pF termination still opens below 160 MHz. Three attempts are recorded.

    ======= ================================================= ============= ==============
    Attempt Change                                            Worst (dB)    Where
    ======= ================================================= ============= ==============
    1       200 pF behind 2.5 ohm                             7.22          87 MHz ff_cold
    2       200 pF behind 3 ohm (strips of 1.8 um)            7.20          87 MHz ff_cold
    3       240 pF behind 2 ohm, 10 pF more at each Rt bypass 5.51          277 MHz tt
    ======= ================================================= ============= ==============

    Attempts 1 and 2 were run at the five corners (5.47 dB at ss_cold is the least), attempt 3
    at tt and ss_cold only.

    Attempt 3 removed the 58 MHz hump from the 1 ohm response (3.05 dB over 10 MHz at tt), but
    the tank's 2 to 3 dB then lands on a gain that is already 2 to 3 dB over its 10 MHz value.
    The row stays open with its best figure. The tank itself is held by the project row
    supply_tank, the die's vdd over the board's ripple, at most 3 dB.

6.5 Gate resistance of the thick-oxide model
    The kit's sg13_hv_nmos card adds a fixed gate resistance of about 35 ohm to each instance,
    whatever its width or finger count. The schematic's one instance of 288 fingers therefore
    simulates with 35 ohm in series, while the extraction gives one device a finger and 0.12 ohm
    in all. The S-parameter and supply figures are taken on the extraction. The channel itself
    adds little at 2 um gates: rfmode=1, which switches on the model's non-quasi-static channel,
    moved the die's vdd peak from 2.69 to 2.49 dB at ss_cold and the package ripple by 0.01 dB.

6.6 A die ground named gnd
    The first package bench joined the die's vss to the ports' ground through an inductor on a
    net named gnd. ngspice takes gnd as node 0, so the inductor was shorted, the operating point
    failed on a singular matrix, and the sweep of its inductance changed nothing. The net is now
    vssdie.

6.7 Bias tee below the supply bench's 10 MHz
    With the sparam bench's tee of 100 nH and 100 pF, the output at 10 MHz is shunted by 6.3 ohm
    to the clean supply, so the gain from vdd read -21.6 dB there and any peak over the 10 MHz
    value would be the tee's. The supply bench's tees are 10 uH and 10 nF, whose corners lie
    below 1 MHz.

6.8 Model's large-signal decks stalled at tt
    With the new decoupling, the stepped and two-tone decks of the model stopped on their first
    time steps at tt (time step too small in a Q1 or Q2 of cell 3), at reltol 1e-3 and 1e-4
    alike, while the other corners ran (``signoff run signoff/fretap.toml``, spec phase). In
    these decks vdd is an ideal source, so the decoupling's MOS capacitor behind its resistor
    carries no signal. The model now writes a copy of the extracted netlist without MOS
    capacitors whose gate reaches the rails only through resistors, and reruns a deck that
    still stalls at reltol 1e-4. An rshunt of 1e12 ohm was tried first and made the stall
    worse. After the fix ``model --corner tt,ss_hot,ff_cold`` ran with no stall.

7 Shared bias and differential core
-----------------------------------

The failures below were met while splitting the bias into the reference and replica leaves and
building the differential core on them. The single-ended sign-off after the split
(``signoff run signoff/fretap.toml``) gave every figure within 0.0001 dB and 0.005 percent of the
run before it, the model rows apart, which had stalled (7.3).

7.1 Replicas' inner nets unnamed in the extraction
    The two replicas of the differential core have the same connections in the schematic, so
    lvs cannot tell them apart and names none of their inner nets. The extraction kept Magic's
    own names (``well_226_985_39_51``, ``emitter_``), which move with the geometry, so the power
    bench had nothing stable to save. The core now paints a small box on each replica's e1r,
    e2r, b1r and b2r and labels it (``xrepa_e1r``, ``xrepb_e1r`` and so on), and the bench
    reads the replicas through those names.

7.2 N-well end at replica B
    drc found three NW.e errors at replica B. The replica's n-tap ran to the edge of its well at
    the reference's left end, where the reference's well carries it on in the single-ended core,
    and B has no reference beside it. The replica's well now reaches 0.31 um past that edge,
    which leaves the single-ended core's flat geometry unchanged.

7.3 Model's large-signal decks stalled at tt again
    After the split the extracted netlist lists its devices in another order, and the model's
    stepped and two-tone decks stopped on their first steps at tt (time step too small in Q1 of
    cell 3), at reltol 1e-3 and in the 1e-4 fallback alike. The stall needs no drive: a copy
    with the level held at zero stopped the same way, so the transient does not continue from
    its own operating point. Whether a deck stalls changed with every small edit (a first step
    of 0.5 or 0.1 ps, method=trap, gmin 1e-9 or 1e-10, abstol 1e-10, trtol 1), each curing one
    deck and failing another, and the q2_four_emitters fault stalled under the gmin 1e-10
    fallback that had cured the nominal decks. The model now tries four option sets in turn
    (gmin 1e-10, gmin 1e-9, abstol 1e-10, trtol 1, each at reltol 1e-4) until one passes, and
    fails if all stall. P1dB at tt moved by 0.0004 dB from the run before the split and OIP3 by
    0.0004 dB, and the stepped deck's load currents by 1e-5 of their value between gmin 1e-10 and
    a run that needed no change of gmin.

7.4 Common-mode gain below 3 GHz
    The halves share vb1 and vb2. A differential signal cancels at the shared nodes, while the
    common mode loads them with both halves, so Scc21 departs from Sdd21 below about 3 GHz (by
    0.39 dB at 1 GHz and 2.6 dB at 0.1 GHz in the schematic at tt). The match and stability of
    both modes are rows, and Scc21 itself is not.

7.5 Supply power not measured
    The first power bench computed the supply power from v(vdd), which it did not save, so the
    measure failed. The bench now saves v(vdd) beside v(vddcore).

7.6 Power bench slow at the slow corners
    The first power bench copied the ratings bench's options (reltol 1e-4, steps of at most
    10 ns) and took 250 s at tt and 596 s at ss_cold on the extracted differential core, so
    the configuration took 12 minutes on four cores. It reads only settled DC values, so it now
    runs at the default reltol with steps of at most 50 ns: 24 s at tt and 166 s at ss_cold,
    with the power, the bias errors and the contact currents unchanged in their first five
    digits (``signoff sim signoff/fretap_diff.toml power_diff``).

8 Mismatch and package rows of the differential version
-------------------------------------------------------

The rows below were found short when the differential version's package and mismatch rows were
added (``signoff sim signoff/fretap_diff.toml`` on the extracted differential core). No design
change has been tried on them yet, and they stand open in ``signoff/pending``.

8.1 Mode rejection and supply rejection over mismatch
    Over 30 seeds at tt the least mode rejection is 24.0 dB (10 seeds below 30 dB) and the
    largest gain from the board's ripple to the differential output -5.7 dB (5 seeds above
    -10 dB). The shared bias leaves only the cells to differ, and ``runs/mismatch_split.md``
    puts two thirds of the single-ended S21 variance at 10 GHz in the cells and a tenth in the
    bias (sigma 0.27 and 0.10 dB against 0.33 dB), so the next step is to find which devices of
    the cell set its spread and widen them.

8.2 Common-mode stability with the common ground
    With 10 pH from the die's ground to the ports' ground, the common-mode two-port's mu falls
    to 0.84 at ff_cold and 0.87 at ff_hot near 30 GHz, where the common-mode gain is 14.9 dB
    against 13.5 dB of differential gain. Both halves' current returns through the one
    inductance, which the single-ended amplifier sees at half the current. The differential
    two-port holds mu of 1.65.

8.3 Mismatch split's draws
    Switching a group's mismatch off with mm_ok=0 changes the draws that a seed gives the other
    devices, so seed 2 read 18.75 dB with every device's mismatch and 19.34 dB with the cells'
    alone. The split therefore compares the groups' spreads over 30 seeds, not seed by seed.
