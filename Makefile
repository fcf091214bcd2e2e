# wavemem build
PDK_ROOT ?= /opt/pdk
PDK ?= sky130A
PYTHON ?= python3
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc

LEAVES := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlists rtl test signoff pattern check long clean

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
	$(PYTHON) -m pytest -q tests || status=1; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# the main job: the whole macro captures and reads the pattern at the typical corner
pattern: all
	signoff sim signoff/wavemem.toml pattern --corner tt --out build/signoff/pattern
	$(PYTHON) -m wavemem.plot_pattern build/signoff/pattern/spec/pattern/tt/pattern.txt doc/pattern_tt.png

# sweeps too long for CI, recorded in doc/runs whether they pass or fail
long: all
	@mkdir -p doc/runs
	signoff sim sweeps/long.toml wakeup servo_ends --out build/signoff/long 2>&1 | tee doc/runs/long-sweeps.txt
