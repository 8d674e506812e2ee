# tramway-clock: build and check.
#   make            leaf netlists and cell netlists (what the benches and signoff read)
#   make loop       the main job: the transistor loop at tt, FCW 8, lock time and lock-transient PNG
#   make rtl        the logic's Verilator bench
#   make signoff    signoff run signoff/adpll.toml (the project's sign-off)
#   make test       what CI runs: netlists, the logic's bench, then the sign-off
SHELL       := /bin/bash
ifndef PDK_ROOT
$(error PDK_ROOT is not set: it must name the folder that holds sky130A)
endif
XSCHEMRC    := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON      ?= python3
SCH         := $(wildcard xschem/*.sch)
LEAVES      := $(patsubst xschem/%.sch,build/xschem/%.spice,$(SCH))
BLOCKS      := $(filter-out blocks/adpll.spice,$(wildcard blocks/*.spice))
CELLS       := $(patsubst blocks/%.spice,build/cells/%.spice,$(BLOCKS))

.PHONY: all leaves cells loop rtl signoff test clean
all: cells

leaves: $(LEAVES)
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) -o build/xschem \
	  --tcl 'set undo_type memory; set top_is_subckt 1' $< >build/xschem/$*.log 2>&1 || true
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem gave no netlist for $<"; exit 1; }

cells: $(CELLS)
build/cells/%.spice: blocks/%.spice $(LEAVES) tools/assemble.py
	$(PYTHON) tools/assemble.py build/cells $<

loop: cells
	$(PYTHON) benches/loop/main.py --corner tt --fcw 8

rtl:
	bash benches/rtl/run.sh

signoff: cells
	signoff run signoff/adpll.toml

test: cells rtl signoff

clean:
	rm -rf build spec
