# paddock-bias

PYTHON ?= python3
CONFIG := signoff/paddock.toml
CORNERS := tt ss_cold ss_hot ff_cold ff_hot
CROSSINGS := ss_cold_hv ff_hot_lv tt_cold tt_hot ss_res_bcs ff_res_wcs
GENERATOR := benches/gm.sp benches/supply.sp benches/startup.sp

.PHONY: all setup test unit signoff sim blocks crossings lock clean mismatch-study plots layout rules layout-plots compare records datasheet model model-trim headroom tap-area xschem

all: setup signoff

setup:
	command -v tclsh >/dev/null || (apt-get update -qq && apt-get install -y -qq tcl)
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the README's test command
test: setup unit model layout rules signoff

unit:
	$(PYTHON) -m pytest -q tests

# the Verilog-A model, compiled from source
model: build/model/paddock_bias.osdi

build/model/paddock_bias.osdi: model/paddock_bias.va
	mkdir -p build/model
	openvaf $< -o $@

# every trim code over temperature and supply at the five corners, from
# the model with the parameters that the model bench fits (not part of CI)
# signoff sim also judges model_typical away from tt and exits 1 there, so
# its status is not used; flow/model_trim.py checks each corner's bench log.
model-trim: model
	-signoff sim $(CONFIG) model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
	$(PYTHON) flow/model_trim.py

# drawn blocks: build/layout/CELL.mag and .gds from layout/CELL.tcl
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl flow/extblock.py
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(CURDIR)/layout/$*.tcl </dev/null
	$(PYTHON) flow/extblock.py $@
	test -s $@

# our own LU.b and wide-metal measurement on the drawn blocks
rules: layout
	$(PYTHON) measure/rules.py $(DRAWN:%=build/layout/%.gds)

# layout images of the drawn blocks in doc/img
layout-plots: layout
	for cell in $(DRAWN); do $(PYTHON) flow/layout_png.py build/layout/$$cell.gds doc/img/$${cell}_layout.png || exit 1; done

# signoff exits non-zero on SIGNOFF FAIL or ERROR; every configuration is
# run before the status is returned
SIGNOFF_CONFIGS := $(DRAWN:%=signoff/%.toml) $(CONFIG)
signoff: layout model
	@echo "== signoff/pending"; cat signoff/pending
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
		echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

# one bench at one corner while designing: make sim BENCH=gm CORNER=tt
BENCH ?= gm
CORNER ?= tt
sim:
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

blocks:
	for deck in benches/blocks/*.sp; do tclsh flow/blocksim.tcl $$deck $(CORNERS) || exit 1; done

crossings:
	mkdir -p build
	for deck in benches/blocks/*.sp $(GENERATOR); do tclsh flow/blocksim.tcl $$deck $(CROSSINGS); done | tee build/crossings.log

# Vds - Vdsat of every transistor at the corners and crossings and at trim
# codes 000, 011 and 111, schematic, into doc/records/headroom.csv (not part
# of CI); fails on a finding
headroom:
	tclsh flow/headroom.tcl

# device footprint of one bias_tap from its netlist and the kit's Magic
# generators, into the bias_tap row of doc/records/areas.csv (until the tap
# is drawn)
tap-area:
	$(PYTHON) flow/footprint.py --record doc/records/areas.csv

lock:
	signoff lock

clean:
	rm -rf build spec

# datasheet plots in doc/img (schematic)
plots:
	$(PYTHON) flow/plots.py

# the loaded RF cell on a plain constant-gm reference at the sign-off
# corners, for the datasheet (schematic)
compare:
	mkdir -p build doc/records
	tclsh flow/blocksim.tcl benches/blocks/cgm_compare.sp $(CORNERS) > build/compare.log
	$(PYTHON) flow/compare_csv.py build/compare.log doc/records/compare.csv $(CORNERS)

# figures of a finished sign-off run into doc/records: make records RUN=/path/to/clone
records:
	test -n "$(RUN)" || (echo "make records RUN=/path/to/a/clone/that/ran/signoff" >&2; exit 1)
	$(PYTHON) flow/records.py values $(RUN)

# doc/datasheet.md from doc/records and the plots in doc/img
datasheet:
	$(PYTHON) flow/datasheet.py

# gm x Rref over 300 samples for each design variant, with the group
# breakdown, in build/study/VARIANT/report.txt. Not part of CI. The steps
# stay near 1.25 and 1.33 times the built one, as the design review bounds
# them (Review of the third revision, R10 and R11), each with MC of 4 and 6.
STUDY_VARIANTS := built mc6 dv125 dv125_mc6 dv133 dv133_mc6
STUDY_SAMPLES ?= 300
mismatch-study:
	for variant in $(STUDY_VARIANTS); do tclsh flow/mismatch_study.tcl $(STUDY_SAMPLES) $$variant || exit 1; done

# the top level's xschem testbench, netlisted in batch (no X display) into
# build/xschem. The old netlist goes first, because a failed run writes none
# and a stale one would pass. Debian's xschem 3.4.4 writes a netlist and
# exits 0 for a missing schematic, so the schematic is checked first.
XSCHEM ?= xschem
XSCHEM_SRC ?= xschem
XSCHEM_OUT ?= build/xschem
xschem:
	command -v $(XSCHEM) >/dev/null || { echo "missing tool: $(XSCHEM)" >&2; exit 1; }
	test -f $(XSCHEM_SRC)/paddock_bias_tb.sch || { echo "missing schematic: $(XSCHEM_SRC)/paddock_bias_tb.sch" >&2; exit 1; }
	mkdir -p $(XSCHEM_OUT)
	rm -f $(XSCHEM_OUT)/paddock_bias_tb.spice
	$(XSCHEM) -n -s -q -x -r --rcfile $(XSCHEM_SRC)/xschemrc -o $(XSCHEM_OUT) \
		--netlist_filename paddock_bias_tb.spice $(XSCHEM_SRC)/paddock_bias_tb.sch </dev/null
	test -s $(XSCHEM_OUT)/paddock_bias_tb.spice
