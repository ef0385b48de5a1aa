# wilmatch-lna build and test

PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
LAYOUTS := $(basename $(notdir $(wildcard layout/*.tcl)))
CONFIGS := $(filter-out signoff/corners.toml %.limits.toml,$(wildcard signoff/*.toml))
MAIN_BENCHES := op sp ac noise psrr stability function power
CROSSING_BENCHES := op sp ac noise psrr bias buffer detector trim_dac
FLOW_SOURCES := rtl/lna_ctrl.sv flow/config.mk flow/constraint.sdc flow/run.sh
FLOW_RESULTS := build/flow/results/sky130hd/lna_ctrl/base

.PHONY: all netlists layout merged logic flow ctrl sim crossings sweeps pictures test pytest signoff clean
.SECONDARY:

all: netlists layout merged ctrl

netlists: $(NETLISTS)

# top_is_subckt makes the top level a .subckt; xschem exits 1 with no netlist where ~/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

layout: $(LAYOUTS:%=build/layout/%.gds)

# extracted netlists with each array's fingers joined, which the transient benches simulate
merged: $(LAYOUTS:%=build/merged/%.spice)

# one folder a block, because the kit's generators write their subcells beside the top cell
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< < /dev/null > ../$*.log 2>&1
	@test -s build/layout/$*/$*.gds || { tail -n 20 build/layout/$*.log; echo "$@: magic wrote no GDS"; exit 1; }
	cp build/layout/$*/$*.gds $@

build/extracted/%.spice: build/layout/%.gds build/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $* > build/extract.$*.log 2>&1 || { cat build/extract.$*.log; exit 1; }

build/merged/%.spice: build/extracted/%.spice layout/merge_fingers.py
	@mkdir -p build/merged
	python3 layout/merge_fingers.py $< $@

# test-mode decode: Icarus bench, then the OpenROAD flow and its netlist for the whole-circuit benches
logic:
	tb/run.sh build/tb

flow: build/flow/sources.sha256

# ORFS under make -j stops at once on a missing 2_1_floorplan.sdc, so the flow's own make
# gets no job server and runs serially, whatever -j this make was given
build/flow/sources.sha256: $(FLOW_SOURCES)
	MAKEFLAGS= MAKELEVEL= flow/run.sh

ctrl: build/spice/lna_ctrl.spice

# and the same with its register held in reset, for the test-mode readings
build/spice/lna_ctrl.spice: build/flow/sources.sha256 flow/spice.py signoff/wilmatch_lna.toml
	@mkdir -p build/spice
	python3 flow/spice.py $(FLOW_RESULTS)/6_final.v $@ --config signoff/wilmatch_lna.toml \
	  --held build/spice/lna_ctrl_held.spice

sim: netlists layout merged ctrl
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim signoff/wilmatch_lna.toml $$bench --corner tt > build/sim.$$bench.log 2>&1 || { cat build/sim.$$bench.log; exit 1; }; \
	done
	@head -n 2 build/signoff/wilmatch_lna.sim.op/spec/table.md
	@for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/wilmatch_lna.sim.$$bench/spec/table.md; done

# every corner of signoff/crossings, outside CI; the tables go into doc/crossings.rst
crossings: netlists layout merged ctrl
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  signoff sim signoff/crossings/crossings.toml $$bench > build/crossings.$$bench.log 2>&1 || status=1; \
	  grep -v '^Not a sign-off' build/crossings.$$bench.log; \
	done; exit $$status

# the model at every corner from 0.1 to 6 GHz, outside CI; the plots go into doc/ for the datasheet
sweeps: netlists layout merged ctrl
	signoff sim signoff/wilmatch_lna.toml model > build/sweeps.model.log 2>&1 || { cat build/sweeps.model.log; exit 1; }
	@grep -v '^Not a sign-off' build/sweeps.model.log
	python3 -m model.sweeps build/signoff/wilmatch_lna.sim.model/spec/model doc build/sweeps

# the layout pictures in doc/, outside CI
pictures: layout
	@for cell in $(LAYOUTS); do $(PYTHON_EXE) layout/picture.py build/layout/$$cell.gds doc/layout_$$cell.png || exit 1; done

pytest:
	python3 -m pytest -q tests

signoff: netlists layout merged ctrl
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists layout merged ctrl pytest logic signoff

clean:
	rm -rf build
