# wavemem build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl test signoff pattern check accuracy crossed en_pulse resume servo_ends runtimes clean

all: netlists rtl

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sch xschem/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	cd xschem && xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o ../build/xschem $*.sch > ../build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; exit 1; }

rtl: build/rtl/sequencer.vvp

build/rtl/sequencer.vvp: rtl/sequencer.sv rtl/sequencer_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -s sequencer_cosim -o $@ rtl/sequencer_cosim.sv rtl/sequencer.sv

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	signoff run signoff/wavemem.toml

clean:
	rm -rf build

# the whole check that CI runs: build, sign off every configuration, test, list what is open
check: all
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	  signoff run $$config || status=1; done; \
	echo "== CPU minutes of each run"; $(PYTHON) -m wavemem.runtimes build/signoff/wavemem/spec || status=1; \
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the main job: the whole macro captures and reads the pattern at the typical corner
pattern: all
	signoff sim signoff/wavemem.toml pattern --corner tt --out build/signoff/pattern
	$(PYTHON) -m wavemem.plot_pattern build/signoff/pattern/spec/pattern/tt/pattern.txt doc/pattern_tt.png

# time-step settings of the whole-macro decks against a tight reference, recorded in doc/runs
accuracy: all
	@mkdir -p doc/runs build/accuracy
	$(PYTHON) -m wavemem.accuracy deck benches/pattern.sp build/accuracy/pattern_reference.sp
	signoff sim sweeps/accuracy.toml pattern pattern_reference --corner tt --out build/accuracy/run
	$(PYTHON) -m wavemem.accuracy compare build/accuracy/run/spec/pattern/tt \
	  build/accuracy/run/spec/pattern_reference/tt doc/runs/accuracy.md

# each block's shortest bench at the crossed corners, recorded in doc/runs whether it passes or fails
JOBS ?= $(shell nproc)
CROSSED_CORNERS := ss_cold_high ss_hot ff_hot_low ff_cold sf_cold fs_hot ff_rc_high ss_rc_low
CROSSED_BENCHES := gate_delay settling stability levels droop bias_start servo_offset wakeup
crossed: all
	@mkdir -p doc/runs build/crossed
	@for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  echo "$$bench $$corner"; done; done | xargs -P $(JOBS) -n 2 sh -c \
	  'signoff sim sweeps/crossed.toml $$0 --corner $$1 --out build/crossed/$$0-$$1 > build/crossed/$$0-$$1.log 2>&1; true'
	$(PYTHON) -m wavemem.crossed build/crossed doc/runs/crossed.md $(CROSSED_BENCHES) -- $(CROSSED_CORNERS)

# EN pulses of 20 ns and 0.3 ns during ACQUIRE on the whole macro, recorded in doc/runs
en_pulse: all
	@mkdir -p doc/runs
	signoff sim sweeps/en_pulse.toml en_pulse --corner tt_pulse_20ns --out build/en_pulse/long > build/en_pulse-long.log 2>&1 & \
	signoff sim sweeps/en_pulse.toml en_pulse --corner tt_pulse_300ps --out build/en_pulse/short > build/en_pulse-short.log 2>&1; \
	wait; cat build/en_pulse-long.log build/en_pulse-short.log | tee doc/runs/en_pulse.txt

# the return through LOCK and a second capture on the whole macro at tt, recorded in doc/runs
resume: all
	@mkdir -p doc/runs
	signoff sim sweeps/resume.toml resume --corner tt --out build/resume 2>&1 | tee doc/runs/resume.txt

# wakes from the end codes of the preset string at every corner, recorded in doc/runs
servo_ends: all
	@mkdir -p doc/runs
	for corner in tt ss_cold ff_hot sf_hot fs_cold; do \
	  signoff sim sweeps/servo_ends.toml servo_ends --corner $$corner --out build/servo_ends/$$corner & done; \
	wait; for corner in tt ss_cold ff_hot sf_hot fs_cold; do echo "== $$corner"; \
	  cat build/servo_ends/$$corner/spec/servo_ends/$$corner/command.log; \
	  grep -h "CPU time" build/servo_ends/$$corner/spec/servo_ends/$$corner/wakeup.log; done | tee doc/runs/servo_ends.txt

# CPU minutes of every run of the last whole sign-off
runtimes:
	$(PYTHON) -m wavemem.runtimes build/signoff/wavemem/spec
