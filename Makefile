# ------------------------------------------------------------------------------
# Makefile    Fretap netlists, tests and typical-corner runs
# ------------------------------------------------------------------------------
SHELL   := /bin/bash
PYTHON  ?= /usr/bin/python3
VENV    := build/venv
XSCHEMRC = $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
LEAVES  := gain_cell reference replica decap coil termination
BENCHES := sparam sparam_package noise tran startup compression cell_y bvcer coil_q ratings supply leakage
CORE_LEAVES := gain_cell reference replica decap
NETLISTS = $(LEAVES:%=build/netlist/%.spice) build/netlist/fretap_core.spice \
           build/netlist/fretap_diff_core.spice build/netlist/passives.spice
MAGICRC  = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# xschem comments out the top cell's .subckt and .ends lines; an include needs them
RESTORE_SUBCKT = sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d'
LAYOUT   := layout/gain_cell.tcl layout/bias_common.tcl layout/reference.tcl layout/replica.tcl \
            layout/decap.tcl

.PHONY: all netlist venv test tt plots characteristics model-check layout signoff crossings gain-split mismatch-split eye package clean

all: netlist venv layout

# ------------------------------------------------------------------------------
# Leaf netlists
# ------------------------------------------------------------------------------
netlist: $(NETLISTS)

# xschem needs a .xschem folder under HOME, and memory undo when many start at once
build/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	@grep -q '^\*\*\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# xschem writes no parameters on the top cell's .subckt line, so l gets its default here
build/netlist/coil.spice: cells/coil.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o $(@D) -N $(@F) $<
	sed -i 's/^\*\*\.subckt coil a b$$/**.subckt coil a b l=0.625n/' $@
	@grep -q '^\*\*\.subckt coil a b l=' $@ || { echo "$@: no .subckt coil"; rm -f $@; exit 1; }

# Each core's schematic for lvs and simulation: the leaves with their .subckt
# lines restored, then the hand-written core
build/netlist/fretap_core.spice build/netlist/fretap_diff_core.spice: build/netlist/%.spice: \
        $(CORE_LEAVES:%=build/netlist/%.spice) spice/%.spice
	$(RESTORE_SUBCKT) $(CORE_LEAVES:%=build/netlist/%.spice) > $@
	cat spice/$*.spice >> $@

# Coils and terminations for the drawn core's own configuration
build/netlist/passives.spice: build/netlist/coil.spice build/netlist/termination.spice
	$(RESTORE_SUBCKT) $^ > $@

# ------------------------------------------------------------------------------
# Layout of the cores
# ------------------------------------------------------------------------------
CORE_GDS := build/layout/fretap_core.gds build/layout/fretap_diff_core.gds

layout: $(CORE_GDS) build/layout/contacts.csv build/layout/diff/contacts.csv

build/layout/npn13G2_nx1.gds: layout/npn.py
	@mkdir -p $(@D)
	klayout -zz -r layout/npn.py -rd out=build/layout

$(CORE_GDS:.gds=_magic.gds): build/layout/%_magic.gds: layout/%.tcl $(LAYOUT) build/layout/npn13G2_nx1.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1
	@test -s $@ || { echo "$@: not written, see build/layout/$*.log"; exit 1; }

# Magic writes no EXTBlock over rppd, so extblock.py adds it to the final GDS
$(CORE_GDS): build/layout/%.gds: build/layout/%_magic.gds layout/extblock.py
	klayout -zz -r layout/extblock.py -rd source=$< -rd target=$@

# Contacts of every resistor cell and the supply straps' widths, for the
# ratings bench; straps.csv is written beside contacts.csv
build/layout/contacts.csv: build/layout/fretap_core.gds layout/contacts.py
	klayout -zz -r layout/contacts.py -rd gds=$< -rd out=$(@D)

build/layout/diff/contacts.csv: build/layout/fretap_diff_core.gds layout/contacts.py
	klayout -zz -r layout/contacts.py -rd gds=$< -rd out=$(@D)

# ------------------------------------------------------------------------------
# Python environment and tests
# ------------------------------------------------------------------------------
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: venv
	$(VENV)/bin/python -m pytest -q tests

# ------------------------------------------------------------------------------
# Benches at the typical corner, and the whole sign-off
# ------------------------------------------------------------------------------
tt: netlist venv layout
	@mkdir -p build/tt
	@set -o pipefail; for bench in $(BENCHES); do \
	    echo "== $$bench"; \
	    signoff sim signoff/fretap.toml $$bench --corner tt --samples 0 \
	        | tee build/tt/$$bench.txt || exit 1; \
	done
	@tables=""; for bench in $(BENCHES); do \
	    table=build/signoff/fretap.sim.$$bench/spec/table.md; \
	    [ -f $$table ] && tables="$$tables $$table"; \
	done; \
	awk 'FNR <= 2 && NR != FNR { next } { print }' $$tables > build/tt/table.md
	@cat build/tt/table.md

# ------------------------------------------------------------------------------
# Datasheet plots and characteristics, outside CI
# ------------------------------------------------------------------------------
CORNERS     := tt ss_hot ss_cold ff_hot ff_cold
COMMA       := ,
CORNER_LIST := $(subst $() ,$(COMMA),$(CORNERS))
PLOT         = $(VENV)/bin/python -m fretap.plot
SIM          = signoff sim signoff/fretap.toml

# The plots and the characteristics table are drawn from the values and
# records of the whole sign-off run (make signoff, or signoff run
# signoff/fretap.toml), which these rules do not start
RUN         := build/signoff/fretap/spec
RUN_NAME    := signoff run signoff/fretap.toml
STEP_WINDOW := --freq 8e9 --start 4e-6 --step 1e-9 --settle 0.4e-9

plots: venv layout
	$(PLOT) sparam $(RUN)/sparam/tt/fretap.s2p doc/sparam_tt.png \
	    --title "Fretap S-parameters, extracted core, tt"
	$(PLOT) corners $(foreach corner,$(CORNERS),$(corner)=$(RUN)/sparam/$(corner)/fretap.s2p) \
	    --output doc/sparam_corners.png --title "Fretap S-parameters at five corners, extracted core" \
	    --run "$(RUN_NAME)"
	$(PLOT) noise $(foreach corner,$(CORNERS),$(corner)=$(RUN)/noise/$(corner)/amplifier_noise.txt) \
	    --output doc/noise_figure.png --title "Fretap noise figure at five corners, extracted core" \
	    --run "$(RUN_NAME)"
	$(PLOT) stability $(foreach corner,$(CORNERS),$(corner)=$(RUN)/sparam/$(corner)/fretap.s2p) \
	    --model $(RUN)/model/tt/model.s2p --output doc/stability.png \
	    --title "Fretap stability, extracted core at five corners, model at tt dashed" \
	    --run "$(RUN_NAME)"
	$(PLOT) compression $(RUN)/compression/tt/stepped.txt \
	    --model $(RUN)/model/tt/model_compression.csv $(STEP_WINDOW) \
	    --output doc/compression.png --title "Fretap compression at 8 GHz, tt, extracted core and model" \
	    --run "$(RUN_NAME)"
	$(PLOT) eye $(RUN)/sparam/tt/fretap.s2p doc/eye_tt.png \
	    --title "Fretap 32 Gb/s PRBS7 eye from S21, extracted core, tt" --run "$(RUN_NAME)"
	$(PLOT) group-delay $(foreach corner,$(CORNERS),$(corner)=$(RUN)/sparam/$(corner)/fretap.s2p) \
	    --output doc/group_delay.png --title "Fretap group delay at five corners, extracted core" \
	    --run "$(RUN_NAME)"
	$(PLOT) supply $(foreach corner,$(CORNERS),$(corner)=$(RUN)/supply/$(corner)/supply.txt) \
	    --output doc/supply.png --title "Fretap gain from a vdd ripple to the output, extracted core" \
	    --run "$(RUN_NAME)"
	klayout -zz -r layout/render.py -rd gds=build/layout/fretap_core.gds -rd png=doc/layout.png
	klayout -zz -r layout/render.py -rd gds=build/layout/fretap_diff_core.gds -rd png=doc/layout_diff.png \
	    -rd width=900

characteristics: venv
	$(VENV)/bin/python -m fretap.characteristics $(RUN)/values.csv \
	    --config signoff/fretap.toml --command "$(RUN_NAME)" \
	    --source cell_y=schematic --source bvcer=schematic --source coil_q=schematic \
	    --source leakage=schematic \
	    --output doc/characteristics.rst

# The model against the transistor benches at the five corners, from the same run
model-check: venv
	$(VENV)/bin/python -m fretap.model_check --runs $(RUN) $(CORNERS:%=--corner %) \
	    --command "$(RUN_NAME)" --output runs/model_check.md

# ------------------------------------------------------------------------------
# Corner crossings, outside CI
# ------------------------------------------------------------------------------
CROSSINGS        := ss_cold_bcs ff_hot_low tt_wcs tt_bcs
CROSSING_BENCHES := cell_y startup coil_q sparam tran ratings

# One signoff sim a crossing, because a row that fails at one crossing of a run
# loses its values at all of them. sim exits 1 on a miss, which the page
# records, so only a higher code stops the rule.
crossings: netlist venv layout
	@mkdir -p build/crossings
	@set -o pipefail; for crossing in $(CROSSINGS); do \
	    signoff sim runs/crossings.toml $(CROSSING_BENCHES) --corner $$crossing --samples 0 -j 2 \
	        --out build/crossings/$$crossing | tee build/crossings/$$crossing.txt; \
	    status=$$?; [ $$status -le 1 ] || exit $$status; \
	done
	$(VENV)/bin/python -m fretap.crossings $(CROSSINGS:%=build/crossings/%/spec/values.csv) \
	    --config runs/crossings.toml $(CROSSING_BENCHES:%=--bench %) --output runs/crossings.md

# ------------------------------------------------------------------------------
# PRBS7 transient at tt beside the linear eye, outside CI
# ------------------------------------------------------------------------------
# -20 dBm into 50 ohm is +-22.4 mV at the load, +-44.7 mV open circuit
EYE_WINDOW := --start 3.97381250e-6 --stop 3.98968750e-6
EYE_SOURCE := --name vbits --nodes src 0 --low=-44.7e-3 --high=44.7e-3 --start=3.95e-6

eye: netlist venv layout
	@mkdir -p build/eye
	$(VENV)/bin/python -m fretap.link pwl build/eye/prbs7.inc $(EYE_SOURCE)
	signoff sim runs/eye.toml sparam eye --corner tt --samples 0 --out build/eye/run \
	    | tee build/eye/sim.txt; status=$${PIPESTATUS[0]}; [ $$status -le 1 ] || exit $$status
	{ echo "# Fretap eye at tt"; echo; \
	  echo "This page is written by \`make eye\` from runs/eye.toml, which runs the sparam bench and"; \
	  echo "benches/eye.sp at tt on the extracted core with the schematic coils and terminations."; \
	  echo "The eye bench drives a 32 Gb/s PRBS7 stream (seed 0x7F, 12 ps edges, -20 dBm into 50 ohm)"; \
	  echo "from 3.95 us after power-up for ten pattern periods, and reads the eye over the last four of the"; \
	  echo "transient. The sparam bench reads the same eye from S21. The lines below are the command's"; \
	  echo "own summary, as printed."; echo; echo '```'; \
	  grep -E '^(sparam|eye|row) ' build/eye/sim.txt; echo '```'; } > runs/eye_tt.md
	$(PLOT) eye build/eye/run/spec/sparam/tt/fretap.s2p doc/eye_tran_tt.png \
	    --record build/eye/run/spec/eye/tt/eye.txt $(EYE_WINDOW) \
	    --title "Fretap 32 Gb/s PRBS7 eye at tt, S21 and transient, extracted core" --run "make eye"

# ------------------------------------------------------------------------------
# Gain spread over PVT, one model group at a time, outside CI
# ------------------------------------------------------------------------------
SPLIT_ENDS    := ss_hot ff_cold
SPLIT_GROUPS  := hbt_typ res_typ cap_typ mos_tt temp_27 vdd_1v2
SPLIT_CORNERS := $(foreach end,$(SPLIT_ENDS),$(end) $(SPLIT_GROUPS:%=$(end)_%))

gain-split: netlist venv layout
	@mkdir -p build/gain_split
	signoff sim runs/gain_split.toml sparam --corner $(subst $() ,$(COMMA),$(SPLIT_CORNERS)) \
	    --samples 0 -j 4 --out build/gain_split/run | tee build/gain_split/sim.txt; \
	    status=$${PIPESTATUS[0]}; [ $$status -le 1 ] || exit $$status
	$(VENV)/bin/python -m fretap.split build/gain_split/run/spec/values.csv \
	    $(SPLIT_ENDS:%=--end %) --output runs/gain_split.md

# ------------------------------------------------------------------------------
# S21 spread over mismatch, bias and cells apart, outside CI
# ------------------------------------------------------------------------------
mismatch-split: netlist venv layout
	@mkdir -p build/mismatch_split
	signoff sim runs/mismatch_split.toml sparam split_bias split_cells --corner tt \
	    --samples 30 -j 4 --out build/mismatch_split/run | tee build/mismatch_split/sim.txt; \
	    status=$${PIPESTATUS[0]}; [ $$status -le 1 ] || exit $$status
	$(VENV)/bin/python -m fretap.mismatch_record build/mismatch_split/run/spec/values.csv \
	    --output runs/mismatch_split.md

# ------------------------------------------------------------------------------
# Common ground inductance in the package network, outside CI
# ------------------------------------------------------------------------------
# The bench is the package deck with its 10 pH made the parameter lground. An
# inductor of 0.001 pH stands for none, because ngspice takes no zero inductor.
PACKAGE_GROUND := 0.001p,5p,10p,15p,20p,25p,30p,40p,50p,70p,100p

package: netlist venv layout
	@mkdir -p build/package
	sed 's/^lgnd  vssdie 0 10p$$/lgnd  vssdie 0 {lground}/' benches/sparam_package.sp \
	    > build/package/sparam_ground.sp
	@grep -q '{lground}' build/package/sparam_ground.sp || \
	    { echo "package: no lgnd line in benches/sparam_package.sp"; exit 1; }
	signoff sim runs/package.toml sparam_ground --corner tt,ff_hot --at lground=$(PACKAGE_GROUND) \
	    --samples 0 -j 3 --out build/package/run | tee build/package/sim.txt; \
	    status=$${PIPESTATUS[0]}; [ $$status -le 1 ] || exit $$status
	$(VENV)/bin/python -m fretap.package build/package/run/spec/values.csv \
	    --command "make package" --output runs/package.md

signoff: netlist venv layout
	for config in signoff/*.toml; do \
	    [[ $$config == *.limits.toml ]] || signoff run $$config || exit 1; \
	done

clean:
	rm -rf build
