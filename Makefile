# ------------------------------------------------------------------------------
# Makefile  netlists, layouts, typical run and tests of jujrc
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
.SHELLFLAGS := -eo pipefail -c
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON    ?= python3
SIM_JOBS  ?= $(shell nproc)

CELLS     := jujrc_ota jujrc_vtoi jujrc_ramp jujrc_comp jujrc_latch
NETLISTS  := $(CELLS:%=build/netlist/%.spice)
DRAWN     := jujrc_comp jujrc_ramp
LAYOUTS   := $(DRAWN:%=build/gds/%.gds)

CONFIGS   := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
OSC_RUN   := build/signoff/jujrc.sim.osc/spec/osc/tt

.PHONY: all netlists layout typical jitter-check test model-test pytest signoff crossings records trim-mim \
        transitions \
        model-agreement model-records clean

all: netlists layout typical

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# ------------------------------------------------------------------------------
# Oscillator at typical, both ranges
# ------------------------------------------------------------------------------

typical: netlists layout
	signoff sim signoff/jujrc.toml osc --corner tt | tee build/osc_tt.txt
	grep -E '^osc tt' build/osc_tt.txt | tr ',' '\n' | \
	    grep -E 'f_(low|high)_mhz|duty_(low|high)_pct|idd_high_ua|clean_periods'
	$(PYTHON) tools/plot_osc.py $(OSC_RUN) build/osc_tt.png

# ------------------------------------------------------------------------------
# Seeded-noise transient against the low-range jitter estimate, tt
# ------------------------------------------------------------------------------

jitter-check: netlists layout
	signoff sim signoff/jujrc.toml jitter_check --corner tt | tee build/jitter_check_tt.txt

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

test: netlists layout model-test pytest signoff

# known answers of the SystemVerilog model; the error cases of vvp are in
# tests/test_model_sv.py
model-test:
	@mkdir -p build/model
	iverilog -g2012 -o build/model/jujrc_model_tb.vvp model/jujrc_model.sv model/jujrc_model_tb.sv
	vvp -n build/model/jujrc_model_tb.vvp | tee build/model/jujrc_model_tb.txt
	iverilog -g2012 -o build/model/jujrc_model_run.vvp model/jujrc_model.sv model/jujrc_model_run.sv

pytest:
	$(PYTHON) -m pytest -q tests

signoff: netlists layout
	@for config in $(CONFIGS); do \
	    echo "signoff run $$config"; \
	    signoff run $$config || exit 1; \
	done

# ------------------------------------------------------------------------------
# Records outside CI
# ------------------------------------------------------------------------------

# each block's shortest bench, and the edges bench, at the crossings of
# benches/crossings.toml
crossings: netlists layout
	@mkdir -p build/records
	signoff sim benches/crossings.toml stability --at code=0,31 --at range=0,1 \
	    --out build/records/crossings_stability | tee build/records/crossings_stability.txt
	signoff sim benches/crossings.toml comp latch startup ramp trim_low trim_high \
	    -j $(SIM_JOBS) --out build/records/crossings | tee build/records/crossings.txt
	signoff sim benches/crossings.toml edges --at sequence=1,2,3 -j $(SIM_JOBS) \
	    --out build/records/crossings_edges | tee build/records/crossings_edges.txt

# trim codes with the metal4-over-metal3 charge of the MIM units (about 25 fF
# a unit, 100 fF a ramp) taken out of the extracted ramp, at ff_hot and at the
# crossings with fast transistors and fast passives
trim-mim: netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml trim_low trim_high --corner ff_hot --samples 0 \
	    --at mim_shield_ff=100 -j $(SIM_JOBS) --out build/records/trim_mim | tee build/records/trim_mim.txt
	signoff sim benches/crossings.toml trim_low trim_high --corner ff_hot_1v7,ff_cold_rc_low \
	    --at mim_shield_ff=100 -j $(SIM_JOBS) --out build/records/trim_mim_crossings \
	    | tee build/records/trim_mim_crossings.txt

# current ratios, master shift and frequencies at codes 0, 16 and 31, every
# corner
records: netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml ratio master osc --at code=0,16,31 \
	    --out build/records/codes | tee build/records/codes.txt

# edges bench sequence 2 at tt, plotted for the datasheet
transitions: netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml edges --corner tt --at sequence=2 \
	    --out build/records/transitions | tee build/records/transitions.txt
	$(PYTHON) tools/plot_edges.py build/records/transitions/spec/edges/tt_sequence_2.0 doc/edges_tt.png

# model against the transistors at codes 0 and 31, every corner
model-agreement: netlists layout model-test
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml model --at code=0,31 -j $(SIM_JOBS) \
	    --out build/records/model_codes | tee build/records/model_codes.txt

# trim sweeps, accumulated jitter and drift on the model; the plots go to doc/
model-records: build/records/model_blocks.txt build/records/model_drift.txt \
               build/records/model_ends.txt model-test
	$(PYTHON) tools/model_records.py trim build/records/model_blocks/spec/model_blocks/*/jujrc.params \
	    --out-text build/records/model_trim.txt --out-png doc/model_trim.png
	$(PYTHON) tools/model_records.py drift build/records/model_drift/spec/model_blocks/*/jujrc.params \
	    --code 18 --ends build/records/model_ends/spec/model/*/command.log \
	    --out-text build/records/model_drift.txt --out-png doc/model_drift.png
	$(PYTHON) tools/model_records.py accumulated build/records/model_blocks/spec/model_blocks/*/jujrc.params \
	    --out-text build/records/model_accumulated.txt --out-png doc/model_accumulated.png

# Parameter sets of the model: code 16 at every corner, the trimmed code at tt
# over temperature and supply, and the transistor runs at the ends of that span.
build/records/model_blocks.txt: | netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml model_blocks -j $(SIM_JOBS) \
	    --out build/records/model_blocks | tee $@.part
	mv $@.part $@

build/records/model_drift.txt: | netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml model_blocks --corner tt --at code=18 \
	    --at temp=-40,27,85 --at vdd=1.7,1.8,1.9 -j $(SIM_JOBS) \
	    --out build/records/model_drift | tee $@.part
	mv $@.part $@

build/records/model_ends.txt: | netlists layout
	@mkdir -p build/records
	signoff sim signoff/jujrc.toml model --corner tt --at code=18 \
	    --at temp=-40,85 --at vdd=1.7,1.9 -j $(SIM_JOBS) \
	    --out build/records/model_ends | tee $@.part
	mv $@.part $@

# ------------------------------------------------------------------------------
# Leaf netlists from xschem
# ------------------------------------------------------------------------------

# xschem writes the top .subckt line commented out unless lvs_netlist is set,
# and lvs_netlist drops the junction areas, so the comment marks are removed here.
build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem/$* build/netlist "$$HOME/.xschem"
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
	    -o build/xschem/$* $< > build/xschem/$*/xschem.log 2>&1
	grep -q '^\*\*\.subckt $* ' build/xschem/$*/$*.spice
	{ echo "* $* netlist, generated by make from xschem/$*.sch"; \
	  sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' \
	      -e '/^\*\*\*\* begin user/d' -e '/^\*\*\*\* end user/d' \
	      build/xschem/$*/$*.spice; } > $@

# ------------------------------------------------------------------------------
# Drawn cells from their Magic scripts
# ------------------------------------------------------------------------------

# Each script runs in a folder of its own under build/magic, so a cell that
# Magic saves there is never read back by another script.
build/gds/%.gds: layout/%.tcl
	@mkdir -p build/gds build/magic/$*
	rm -f $@
	cd build/magic/$* && GDS_OUT=$(CURDIR)/$@ magic -dnull -noconsole -rcfile $(MAGICRC) \
	    $(CURDIR)/$< > magic.log 2>&1 < /dev/null
	test -s $@

clean:
	rm -rf build
