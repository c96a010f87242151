# megro build, sign-off and tests

BLOCK  ?= megro
CONFIG ?= $(BLOCK)
# The Python tests run in a venv of their own, which make builds with pytest and pytest-xdist.
VENV   := build/venv
PYTHON := $(VENV)/bin/python
JOBS   ?= $(shell nproc)

# Magic finds megro through the project's .magicrc in this folder, and through
# TCLLIBPATH from anywhere else.
export TCLLIBPATH := $(CURDIR)/megro
MAGIC := magic -dnull -noconsole

# The library's cells stand apart from build/mag, where megro writes the cells that a user
# types, so that the README's examples never overwrite a signed-off cell. The block is
# written where a user's megro::block writes it.
BUILD_megro  := build/lib
BUILD_dtcomp := build
MEGRO_BUILD ?= $(BUILD_$(BLOCK))
BUDGET_BUILD ?= build/budget

# The blocks that xschem netlists, and their pins in order.
SCHEMATICS := dtcomp dtcomp_conv
PORTS      := VDD VSS CLK INP INN OUTP OUTN
# The tops are written as subcircuits here only, so a testbench netlisted with the same rcfile keeps its own top level.
NETLISTS   ?= build/xschem
XSCHEM_TB  := xschem -n -s -q -x --rcfile xschem/xschemrc -o $(NETLISTS)
XSCHEM     := $(XSCHEM_TB) --tcl 'set top_is_subckt 1'
TESTBENCHES := tb_tran tb_offset
BLOCKS_tb_tran := dtcomp dtcomp_conv
BLOCKS_tb_offset := dtcomp
comma := ,
empty :=
space := $(empty) $(empty)

# The cells each block script makes.
CELLS_megro := pair_n pair_p pair_p_row pair_nfet_min pair_pfet_min pair_phvt_3row pair_nlvt_3dum pair_plvt_min \
               pair_nlvt_odd_l pair_nfet_odd_2row pair_plvt_odd_2row pair_phvt_odd_1row \
               pair_nlvt_max_w pair_plvt_max_l tailm mirror_nlvt_2to6 lat lat_2x lat_4x lat_8x \
               xlatch_nodum xlatch_min_3dum xlatch_odd xlatch_phvt_big xlatch_max_l
CELLS_dtcomp := dtcomp dtcomp_conv dtcomp_input dtcomp_tail dtcomp_conv_tail dtcomp_limiters \
                dtcomp_latch_inputs dtcomp_latch dtcomp_reset_n dtcomp_reset_p dtcomp_clock1_n \
                dtcomp_clock1_p dtcomp_clock2_n dtcomp_clock2_p dtcomp_output_n dtcomp_output_p

.PHONY: gds lvs pex signoff sizing crossings sizing-check sizes-check budget netlist picture test test-tcl test-py venv clean mc

# Delete the block's cells before Magic runs, so a failed build leaves nothing old to judge.
gds:
	@test -f blocks/$(BLOCK).tcl || { echo "make gds: no blocks/$(BLOCK).tcl"; exit 1; }
	rm -f $(foreach c,$(CELLS_$(BLOCK)),$(MEGRO_BUILD)/mag/$(c).mag $(MEGRO_BUILD)/mag/$(c).json $(MEGRO_BUILD)/spice/$(c).spice $(MEGRO_BUILD)/gds/$(c).gds)
	python3 -m sizing.sizes check
	MEGRO_BUILD=$(MEGRO_BUILD) MEGRO_SCRIPT=blocks/$(BLOCK).tcl $(MAGIC) megro/run.tcl </dev/null

# Check the sizes file as every reader does
sizes-check:
	python3 -m sizing.sizes check

# dtcomp's area budget from megro cells drawn at the study's sizes, in a folder of its own
budget:
	python3 -m sizing.sizes check
	MEGRO_BUILD=$(BUDGET_BUILD) MEGRO_SCRIPT=blocks/dtcomp_budget.tcl $(MAGIC) megro/run.tcl </dev/null

# The committed schematics must be those that sizing/sizes.json gives. xschem reports trouble
# in its log and exit status only, so the checker reads both. A refused netlist is renamed to
# .failed, where nothing downstream picks it up.
netlist:
	@test -d "$$PDK_ROOT/sky130A/libs.tech/xschem" || { echo "make netlist: no sky130A xschem library under PDK_ROOT=$$PDK_ROOT"; exit 1; }
	@command -v xschem >/dev/null || { echo "make netlist: xschem is not on PATH"; exit 1; }
	mkdir -p $(NETLISTS)
	rm -f $(foreach c,$(SCHEMATICS) $(TESTBENCHES),$(NETLISTS)/$(c).spice $(NETLISTS)/$(c).spice.failed $(NETLISTS)/$(c).log $(NETLISTS)/$(c).out)
	python3 xschem/make_schematics.py --check
	for cell in $(SCHEMATICS); do \
	    $(XSCHEM) -N $$cell.spice -l $(NETLISTS)/$$cell.log xschem/$$cell.sch >$(NETLISTS)/$$cell.out 2>&1; status=$$?; \
	    python3 xschem/check_netlist.py $(NETLISTS)/$$cell.spice $$cell $(PORTS) --status $$status \
	        --log $(NETLISTS)/$$cell.log --log $(NETLISTS)/$$cell.out \
	        || { mv -f $(NETLISTS)/$$cell.spice $(NETLISTS)/$$cell.spice.failed 2>/dev/null; exit 1; }; \
	done
	for entry in $(foreach b,$(TESTBENCHES),$(b):$(subst $(space),$(comma),$(BLOCKS_$(b)))); do \
	    bench=$${entry%%:*}; blocks=$$(echo $${entry#*:} | tr , ' '); \
	    $(XSCHEM_TB) -N $$bench.spice -l $(NETLISTS)/$$bench.log xschem/$$bench.sch >$(NETLISTS)/$$bench.out 2>&1; status=$$?; \
	    python3 xschem/check_netlist.py $(NETLISTS)/$$bench.spice --testbench $$blocks --status $$status \
	        --log $(NETLISTS)/$$bench.log --log $(NETLISTS)/$$bench.out \
	        || { mv -f $(NETLISTS)/$$bench.spice $(NETLISTS)/$$bench.spice.failed 2>/dev/null; exit 1; }; \
	done

# With neither BLOCK nor CONFIG given, lvs and pex run every configuration in turn and stop at
# the first failure. BLOCK or CONFIG from the command line or the environment picks one.
CONFIGS := megro dtcomp
ifeq ($(origin BLOCK) $(origin CONFIG),file file)
CHECKED := $(CONFIGS)
else
CHECKED := $(CONFIG)
endif

lvs:
	@for config in $(CHECKED); do \
	    echo "signoff run signoff/$$config.toml --only drc,lvs"; \
	    signoff run signoff/$$config.toml --only drc,lvs || exit $$?; \
	done

pex:
	@for config in $(CHECKED); do \
	    echo "signoff extract signoff/$$config.toml"; \
	    signoff extract signoff/$$config.toml || exit $$?; \
	done

# Fails on SIGNOFF FAIL or ERROR (non-zero exit); OPEN and PASS both exit 0 and are printed.
signoff:
	signoff run signoff/$(BLOCK).toml

# A picture of a block's layout for its datasheet, from the GDS that make gds wrote
picture:
	@test -n "$$PYTHON_EXE" || { echo "make picture: set PYTHON_EXE to a Python with the klayout module"; exit 1; }
	$$PYTHON_EXE views/picture.py $(MEGRO_BUILD)/gds/$(BLOCK).gds doc/$(BLOCK)_layout.png

test-tcl:
	$(MAGIC) tests/tcl/all.tcl </dev/null

venv: $(VENV)/installed

$(VENV)/installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q pytest pytest-xdist
	touch $@

# The offset over N mismatch samples at tt, and its report doc/mc.md with a histogram.
N ?= 500
mc: venv netlist
	$(VENV)/bin/pip install -q matplotlib
	rm -rf build/mc
	signoff sim signoff/dtcomp.toml offset --schematic --corner tt --samples $(N) -j $(JOBS) --out build/mc
	$(PYTHON) -m sizing.mc_report build/mc --samples $(N) --run "M1: make mc N=$(N) on commit $$(git rev-parse --short HEAD)"

# The study's ngspice runs go JOBS at a time, one thread each. The whole study rewrites
# sizing/sizes.json, sizing/front.json, the tables of doc/study.md and doc/study_front.png,
# which are committed; CI runs the short form. Round 2 reads sizing/first_layout.json, which
# python3 -m sizing.first_layout wrote from the first layout's tree.
sizing: venv
	$(VENV)/bin/pip install -q matplotlib
	$(PYTHON) -m sizing.study --jobs $(JOBS)

# The extracted dtcomp at the crossings of the specification's supply and temperature ranges,
# and the attempts at the late case, outside CI. Rewrites sizing/crossings.json and the
# crossings' tables of doc/study.md; needs make gds BLOCK=dtcomp first.
crossings: venv
	$(PYTHON) -m sizing.crossings --jobs $(JOBS)

sizing-check: venv
	$(PYTHON) -m sizing.check --jobs $(JOBS)

# Energy by node of the limited core at tt, ss and ff. The tables go to stdout and the figures
# to build/sizing/energy/energy.json.
.PHONY: energy
energy: venv
	$(PYTHON) -m sizing.energy --jobs $(JOBS)

# Run two test files at a time. Most tests wait on Magic, make or one ngspice run, and a file
# stays on one worker so that its shared runs are made once.
test-py: venv
	$(PYTHON) -m pytest -q -n 2 --dist loadfile tests/py

test: test-tcl
	$(MAKE) sizing-check
	$(MAKE) gds BLOCK=megro
	$(MAKE) gds BLOCK=dtcomp
	$(MAKE) netlist
	$(MAKE) signoff BLOCK=megro
	$(MAKE) signoff BLOCK=dtcomp
	$(MAKE) test-py

clean:
	rm -rf build
