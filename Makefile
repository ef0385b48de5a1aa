# wilmatch-lna build and test

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
MAIN_BENCHES := op sp ac noise psrr stability function power

.PHONY: all netlists sim test pytest signoff clean

all: netlists

netlists: $(NETLISTS)

# top_is_subckt makes the top level a .subckt; xschem exits 1 with no netlist where ~/.xschem is missing
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

sim: netlists
	@for bench in $(MAIN_BENCHES); do \
	  signoff sim signoff/wilmatch_lna.toml $$bench --corner tt > build/sim.$$bench.log 2>&1 || { cat build/sim.$$bench.log; exit 1; }; \
	done
	@head -n 2 build/signoff/wilmatch_lna.sim.op/spec/table.md
	@for bench in $(MAIN_BENCHES); do tail -n +3 build/signoff/wilmatch_lna.sim.$$bench/spec/table.md; done

pytest:
	python3 -m pytest -q tests

signoff: netlists
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do signoff run $$config || exit 1; done

test: netlists pytest signoff

clean:
	rm -rf build
