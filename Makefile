# ----------------------------------------------------------------------------
# Makefile  AROS netlists, logic, layout, tests and sign-off
# ----------------------------------------------------------------------------
CELLS   := bias input_stage output_stage pole_zero servo_core
XSCHEM  := xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory'
CONFIG  := signoff/aros.toml
CONFIGS := $(CONFIG) signoff/servo_core.toml

# Every Python step, the benches' post scripts too, runs in the project's venv
BASE_PYTHON ?= /usr/bin/python3
VENV        := build/venv
PYTHON      := $(VENV)/bin/python3
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

NETLISTS := $(CELLS:%=build/netlist/%.spice)

.PHONY: all netlists logic model venv test signoff channel budget layout layout-png plots clean equivalence release crossed noise results channel-equivalence drift-kit

all: venv netlists logic model layout

# ----------------------------------------------------------------------------
# Python environment
# ----------------------------------------------------------------------------
venv: $(VENV)/ready

$(VENV)/ready: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install -q -r requirements.txt
	@touch $@

# ----------------------------------------------------------------------------
# Schematic netlists
# ----------------------------------------------------------------------------
netlists: $(NETLISTS) build/netlist/fixture/bias.spice

# xschem exits 1 without a netlist where HOME has no .xschem folder
build/netlist/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build/netlist $(HOME)/.xschem
	$(XSCHEM) -o build/netlist $<
	@grep -q '^\*\*\.subckt $*\b' $@ || (echo "no subcircuit $* in $@"; rm -f $@; exit 1)
	@! grep -n 'FLOATING' $@ || (rm -f $@; exit 1)

build/netlist/servo_core.spice: cells/chopper.sch cells/chopper.sym cells/chopper_mbb.sch cells/chopper_mbb.sym

# the bias cell as a subcircuit, for a layout's bench that takes it as a fixture
build/netlist/fixture/bias.spice: cells/bias.sch cells/bias.sym xschemrc
	@mkdir -p build/netlist/fixture $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1' -o build/netlist/fixture $<
	@grep -q '^\.subckt bias\b' $@ || (echo "no subcircuit bias in $@"; rm -f $@; exit 1)

# ----------------------------------------------------------------------------
# Logic for co-simulation
# ----------------------------------------------------------------------------
logic: build/rtl/chop_clock.vvp

build/rtl/chop_clock.vvp: rtl/chop_clock.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ -s chop_clock $<

# ----------------------------------------------------------------------------
# Verilog-A channel model
# ----------------------------------------------------------------------------
model: build/model.osdi

build/model.osdi: model/aros.va
	@mkdir -p build
	openvaf $< -o $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# Magic's own DRC count is printed for the designer; sign-off judges DRC and LVS
layout: build/layout/servo_core.gds
	@cat build/layout/drc.txt

# Drawn only when its sources change, so that two makes side by side never
# write the same files
build/layout/servo_core.gds: build/netlist/servo_core.spice layout/servo_core.tcl
	@mkdir -p build
	$(MAGIC) layout/servo_core.tcl > build/layout.log 2>&1

# datasheet picture, committed
layout-png: layout
	klayout -zz -rd gds=build/layout/servo_core.gds -rd png=doc/servo_core_layout.png \
	    -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r layout/servo_core_png.py

# ----------------------------------------------------------------------------
# Datasheet plots, committed
# ----------------------------------------------------------------------------
# Drawn from the run folders that make signoff leaves. This target starts no
# simulation, so run the sign-off first or point PLOTS_RUN at another run.
PLOTS_RUN ?= build/signoff/aros

plots: venv
	$(PYTHON) -m aros.plots $(PLOTS_RUN) --out doc/plots

# ----------------------------------------------------------------------------
# Checks
# ----------------------------------------------------------------------------
test: all
	$(PYTHON) -m pytest -q tests
	$(MAKE) --no-print-directory drift-kit
	$(MAKE) --no-print-directory signoff

# The configurations run side by side, each on every core, so that
# servo_core's runs fill the cores that aros leaves idle while its last long
# runs end. Their reports follow aros's, from their logs.
OTHERS := $(filter-out $(CONFIG),$(CONFIGS))

signoff: all
	@mkdir -p build/log
	status=0; others=; \
	for config in $(OTHERS); do \
	  signoff run $$config > build/log/$$(basename $$config .toml).log 2>&1 & others="$$others $$!"; done; \
	signoff run $(CONFIG) || status=1; \
	for pid in $$others; do wait $$pid || status=1; done; \
	for config in $(OTHERS); do echo; cat build/log/$$(basename $$config .toml).log; done; \
	exit $$status

# A folder of its own, so that it may run beside the sign-off
channel: all
	signoff sim $(CONFIG) channel --corner tt --out build/signoff/channel

# Settling after servo_off is released, at each corner
release: all
	status=0; for corner in tt ss_cold ff_hot; do signoff sim $(CONFIG) release --corner $$corner || status=1; done; exit $$status

# Noise estimate from .noise, choppers held, at each corner
noise: all
	signoff sim $(CONFIG) noise --corner tt,ss_cold,ff_hot --samples 0 -j 3 --out build/signoff/noise

# Crossed corners, outside CI: the shortest bench of each block once at the
# crossings that the specification's ranges allow beyond the locked three
CROSSED_CORNERS := ss_hot,ss_cold_hv,ff_hot_lv,ff_cold,ss_cold_rlow,ff_hot_rhigh,sf_hot,fs_cold
CROSSED_BENCHES := offset stability startup stage_gain supply_rejection
JOBS            ?= 6

crossed: all
	signoff sim crossed/crossed.toml $(CROSSED_BENCHES) --corner $(CROSSED_CORNERS) --samples 0 -j $(JOBS) --out build/crossed

budget: venv
	$(PYTHON) -m aros.budget

# The combined models that the sign-off loads drop res_xhigh_po's temperature
# coefficient, so this runs the drift bench on the kit's own ngspice library,
# which keeps it, and fails outside +-2 % at any of the three corners.
drift-kit: netlists venv
	$(PYTHON) -m aros.drift_kit --out build/drift_kit

# ----------------------------------------------------------------------------
# Result record, committed
# ----------------------------------------------------------------------------
# Copies the tables of a finished sign-off run into doc/results, headed by the
# commit and date of that run. RUN is the root of the clone that ran it, which
# must be clean, so that the record belongs to one commit.
RUN          ?= .
RESULT_CONFS := $(notdir $(basename $(CONFIGS)))

results:
	@test -z "$$(git -C $(RUN) status --porcelain --untracked-files=no)" || (echo "$(RUN) has uncommitted changes"; exit 1)
	@for config in $(RESULT_CONFS); do \
	  for file in table.md values.csv; do \
	    test -s $(RUN)/build/signoff/$$config/spec/$$file || { echo "no $$file from a sign-off of $$config in $(RUN)"; exit 1; }; \
	  done; \
	  grep -q '"verdict": *"\(PASS\|OPEN\|FAIL\)"' $(RUN)/build/signoff/$$config/report.json || { echo "$$config in $(RUN) is not a whole sign-off run"; exit 1; }; \
	done
	@commit=$$(git -C $(RUN) rev-parse --short=7 HEAD); \
	for config in $(RESULT_CONFS); do \
	  folder=$(RUN)/build/signoff/$$config; \
	  day=$$(date -u -r $$folder/spec/table.md +%Y-%m-%d); \
	  mkdir -p doc/results/$$config; \
	  { echo "# Sign-off record of $$config"; echo; \
	    echo "Commit $$commit, signed off on $$day in a clean clone. Written by make results from that run's spec/table.md; regenerate it, never edit it."; echo; \
	    sed -n 's/.*"verdict": *"\([A-Z]*\)".*/Verdict: SIGNOFF \1/p' $$folder/report.json; echo; \
	    cat $$folder/spec/table.md; } > doc/results/$$config/table.md; \
	  { echo "# commit $$commit, signed off on $$day in a clean clone, written by make results"; \
	    cat $$folder/spec/values.csv; } > doc/results/$$config/values.csv; \
	  echo "doc/results/$$config from commit $$commit ($$day)"; \
	done

clean:
	rm -rf build spec

# ----------------------------------------------------------------------------
# Redrawn sheets against an earlier commit (make equivalence BASE=commit)
# ----------------------------------------------------------------------------
COMPARED ?= servo_core
NETGEN_SETUP := $(PDK_ROOT)/sky130A/libs.tech/netgen/sky130A_setup.tcl

equivalence: netlists
	@test -n "$(BASE)" || (echo "give BASE=commit"; exit 1)
	rm -rf build/base && mkdir -p build/base build/equivalence
	git archive $(BASE) cells xschemrc | tar -x -C build/base
	cd build/base && for cell in $(COMPARED); do \
	  xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist cells/$$cell.sch || exit 1; done
	for cell in $(COMPARED); do \
	  sed 's/^\*\*\.\(subckt\|ends\)/.\1/' build/base/build/netlist/$$cell.spice > build/equivalence/$$cell.base.spice; \
	  sed 's/^\*\*\.\(subckt\|ends\)/.\1/' build/netlist/$$cell.spice > build/equivalence/$$cell.now.spice; \
	  netgen -batch lvs "build/equivalence/$$cell.base.spice $$cell" "build/equivalence/$$cell.now.spice $$cell" \
	    $(NETGEN_SETUP) build/equivalence/$$cell.out > /dev/null; \
	  grep -q "^Final result: Circuits match uniquely" build/equivalence/$$cell.out && \
	    ! grep -q "Property errors were found" build/equivalence/$$cell.out || (echo "$$cell differs from $(BASE)"; exit 1); \
	  echo "$$cell equals its netlist at $(BASE)"; done

# ----------------------------------------------------------------------------
# The channel with its leaves against an earlier commit (make channel-equivalence BASE=commit)
# ----------------------------------------------------------------------------
# Leaves that moved between cells are compared through the flattened channel.
# Each side is the top level and the servo network with the leaves' netlists of
# its own commit.
channel-equivalence: netlists
	@test -n "$(BASE)" || (echo "give BASE=commit"; exit 1)
	rm -rf build/base && mkdir -p build/base build/equivalence
	git archive $(BASE) Makefile cells spice xschemrc | tar -x -C build/base
	cd build/base && for cell in $$(sed -n 's/^CELLS *:= *//p' Makefile); do \
	  xschem -n -s -q -x --rcfile xschemrc --tcl 'set undo_type memory' -o build/netlist cells/$$cell.sch || exit 1; done
	for side in base now; do \
	  if [ $$side = base ]; then root=build/base; cells="$$(sed -n 's/^CELLS *:= *//p' build/base/Makefile)"; \
	  else root=.; cells="$(CELLS)"; fi; \
	  { cat $$root/spice/aros.spice $$root/spice/servo.spice; \
	    for cell in $$cells; do sed 's/^\*\*\.\(subckt\|ends\)/.\1/' $$root/build/netlist/$$cell.spice; done; } \
	    | grep -v '^\.include' > build/equivalence/aros.$$side.spice; done
	netgen -batch lvs "build/equivalence/aros.base.spice aros" "build/equivalence/aros.now.spice aros" \
	  $(NETGEN_SETUP) build/equivalence/aros.out > build/equivalence/aros.log
	@grep -q "^Final result: Circuits match uniquely" build/equivalence/aros.out && \
	  ! grep -q "Property errors were found" build/equivalence/aros.out || (echo "aros differs from $(BASE)"; exit 1)
	@echo "aros with its leaves equals the channel at $(BASE)"
