CONFIG := signoff/ring_monitor.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := span trim_steps matching startup_enable startup_supply counting trimmed \
	disabled supply_sweep filter
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl synth layout figures test signoff stage-delay $(BENCHES)

all: rtl layout

# LOGIC
rtl: build/cosim/ring_monitor_cosim.vvp synth

build/cosim/ring_monitor_cosim.vvp: benches/cosim/ring_monitor_cosim.sv $(wildcard rtl/*.sv)
	mkdir -p build/cosim
	iverilog -g2012 -Wall -Wno-timescale -o $@ benches/cosim/ring_monitor_cosim.sv rtl/*.sv

synth: build/synth/ring_monitor_logic.json

build/synth/ring_monitor_logic.json: $(wildcard rtl/*.sv)
	mkdir -p build/synth
	yosys -q -l build/synth/yosys.log -p "read_slang rtl/*.sv --top ring_monitor_logic; \
		synth -top ring_monitor_logic; check -assert; write_json $@"

# LAYOUT
# Magic writes its device cells as .mag files into the working folder, so the
# script runs in a clean build folder.
layout: build/layout/ring_core.gds

build/layout/ring_core.gds: layout/ring_core.tcl
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/ring_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s $@

figures: build/layout/ring_core.gds
	$(PYTHON_EXE) layout/render.py build/layout/ring_core.gds doc/figures/ring_core.png

# TESTS
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# SIGN-OFF
signoff: rtl layout
	signoff run $(CONFIG)

$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# DESIGN RUNS
stage-delay:
	mkdir -p build/design
	printf '%s\n' 'set num_threads=1' \
		"setcs sourcepath = ( \$$sourcepath $(MODELS) )" \
		"osdi '$(OSDI)/psp103.osdi'" "osdi '$(OSDI)/r3_cmc.osdi'" > build/design/.spiceinit
	cd build/design && ngspice -b $(CURDIR)/benches/design/stage_delay.sp | tee stage_delay.log
