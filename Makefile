# tramway-clock: build and check.
#   make            leaf netlists and cell netlists (what the benches and signoff read)
#   make loop       the main job: the loop bench's whole transistor run at tt, FCW 8, and its PNG;
#                   CKR_DELAY=0.8n for another clock tree delay into the logic [0.5n]
#   make loop-corners  the same run at ss_hot and ff_cold
#   make pull       the pull run at every corner (codes held 4 MHz off, FREF sliding one UI)
#   make loop-long  800 DCO cycles from a 0.1 UI phase error to the lock detector's LOCK, tt
#   make loop-settle   the run with fitted oscillator, counter and divider at every corner
#   make lock-behavioural  the behavioural loop (stand-ins, real RTL) at tt, FCW 8, and its lock PNG
#   make rtl        the logic's Verilator bench and its reset test in Icarus
#   make gaincal    the gain calibration's bench (R4's forced residuals and slides)
#   make refwatch   the reference watchdog's bench at tt, ss_hot and ff_cold
#   make timing     the logic's synthesis timing run at the slow and fast corners (flow/timing.sdc)
#   make power      the logic's power at tt with a loop run's toggle rates (POWER_LOG, by default
#                   the committed log of the tt loop run in tests/cases)
#   make model      the model bench at ss_hot, FCW 8 (blocks measured, loop model, budget) and the
#                   phase-noise-by-source PNG; CORNER=tt FCW=6 for another
#   make measure    tests of the benches' own measurements (loop bench, power, drift and ramp, TDC)
#   make signoff    signoff run signoff/adpll.toml (the project's sign-off)
#   make test       what CI runs: netlists, the logic's bench, the measurement tests, then the sign-off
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

.PHONY: all leaves cells loop loop-corners pull loop-long loop-settle lock-behavioural rtl gaincal refwatch timing power model measure signoff test clean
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

CKR_DELAY   ?= 0.5n
loop: cells
	$(PYTHON) benches/loop/main.py --corner tt --fcw 8 --ckr-delay $(CKR_DELAY)

loop-corners: cells
	@mkdir -p build
	$(PYTHON) benches/loop/main.py --corner ss_hot --fcw 8 >build/loop_ss_hot.out 2>&1 & a=$$!; \
	$(PYTHON) benches/loop/main.py --corner ff_cold --fcw 8 >build/loop_ff_cold.out 2>&1 & b=$$!; \
	wait $$a; ra=$$?; wait $$b; rb=$$?; cat build/loop_ss_hot.out build/loop_ff_cold.out; \
	test $$ra -eq 0 && test $$rb -eq 0

pull: cells
	@mkdir -p build
	for c in tt ss_hot ff_cold; do \
	  $(PYTHON) benches/loop/main.py --corner $$c --fcw 8 --run pull >build/pull_$$c.out 2>&1 & \
	done; wait; cat build/pull_*.out

loop-long: cells
	$(PYTHON) benches/loop/main.py --corner tt --fcw 8 --run long

loop-settle: cells
	@mkdir -p build
	for c in tt ss_hot ff_cold; do \
	  $(PYTHON) benches/loop/main.py --corner $$c --fcw 8 --kind fitted >build/settle_$$c.out 2>&1 & \
	done; wait; cat build/settle_*.out

lock-behavioural:
	RUN=build/beh_lock TSTOP=10u FCW=8 NT=32 bash benches/behavioural/run_loop.sh
	$(PYTHON) benches/loop/plot_lock.py build/beh_lock/logic.log doc/plots/lock_transient_behavioural_tt_fcw8.png \
	  "behavioural loop (stand-ins, real RTL by d_cosim), tt, FCW 8"

rtl:
	bash benches/rtl/run.sh

gaincal:
	sh benches/gaincal/run.sh

refwatch: cells
	bash benches/refwatch/run.sh

timing:
	bash flow/timing.sh build/timing

POWER_LOG   ?= tests/cases/logic_tt_fcw8.log
power:
	bash flow/power.sh $(POWER_LOG) build/power

CORNER      ?= ss_hot
FCW         ?= 8
model: cells
	$(PYTHON) benches/model/run.py --corner $(CORNER) --fcw $(FCW) \
	  $(if $(filter 8,$(FCW)),--plot doc/plots/phase_noise_$(CORNER)_fcw$(FCW).png)

measure:
	$(PYTHON) tests/loop_measure.py
	$(PYTHON) tests/power_measure.py
	$(PYTHON) tests/model_ramp.py
	$(PYTHON) tests/tdc_measure.py

signoff: cells
	signoff run signoff/adpll.toml

test: cells rtl measure signoff

clean:
	rm -rf build spec
