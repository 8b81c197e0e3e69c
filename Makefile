CONFIG := signoff/ring_monitor.toml
CORNER ?= tt
PYTHON ?= python3
BENCHES := span trim_steps matching startup_enable startup_supply counting trimmed \
	disabled supply_sweep filter pair pair_drift pair_ageing disabled_pair
MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models
OSDI := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/osdi

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all rtl synth layout figures test signoff stage-delay divider-loads datasheet $(BENCHES)

# ENVIRONMENT
# A recipe that needs one of these variables stops with the variable's name
# when it is unset, instead of running a command with an empty path.
PDK_ROOT_HOLDS := the folder that holds ihp-sg13g2
PYTHON_EXE_HOLDS := a Python interpreter with the klayout module
FLOW_HOME_HOLDS := the flow folder of OpenROAD-flow-scripts

need = $(if $(strip $($(1))),,$(error $(1) is not set. Set it to $($(1)_HOLDS)))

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
# Magic writes its device cells as .mag files into the working folder, so each
# script runs in a clean folder of its own. The generator names a device cell
# by its parameters, so leaves that share a device size share its cell when
# the macro reads their GDS into one session.
LEAVES := ring_core divider supply_filter supply_switch
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES)))
MACROS := ring_monitor_analog ring_reference
MACRO_LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(MACROS)))

layout: $(LAYOUTS) $(MACRO_LAYOUTS)

define magic_run
	$(call need,PDK_ROOT)
	rm -rf build/layout/$(1)
	mkdir -p build/layout/$(1)
	cd build/layout/$(1) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/$(1).tcl < /dev/null > magic.log 2>&1 \
		|| { tail -20 magic.log; exit 1; }
	test -s build/layout/$(1)/$(1).gds
endef

build/layout/%.gds: layout/%.tcl layout/primitives.tcl
	$(call magic_run,$*)
	mv build/layout/$*/$*.gds $@

# Magic writes the rppd without EXTBlock, and without it Magic's own GDS
# reader, which LVS uses, finds no resistor. It is added before the GDS
# leaves its folder.
build/layout/supply_filter.gds: layout/supply_filter.tcl layout/primitives.tcl layout/extblock.py
	$(call need,PYTHON_EXE)
	$(call magic_run,supply_filter)
	$(PYTHON_EXE) layout/extblock.py build/layout/supply_filter/supply_filter.gds \
		build/layout/supply_filter/supply_filter.gds
	mv build/layout/supply_filter/supply_filter.gds $@

# Each macro reads the leaves' GDS and writes its own GDS and LEF.
$(MACRO_LAYOUTS): build/layout/%.gds: layout/%.tcl layout/analog_macro.tcl layout/primitives.tcl $(LAYOUTS)
	$(call magic_run,$*)
	test -s build/layout/$*/$*.lef
	mv build/layout/$*/$*.lef build/layout/$*.lef
	mv build/layout/$*/$*.gds $@

figures: $(LAYOUTS) $(MACRO_LAYOUTS)
	$(call need,PYTHON_EXE)
	$(call need,PDK_ROOT)
	$(PYTHON_EXE) layout/render.py build/layout/ring_core.gds doc/figures/ring_core.png
	$(PYTHON_EXE) layout/render.py build/layout/divider.gds doc/figures/divider.png 800
	$(PYTHON_EXE) layout/render.py build/layout/supply_filter.gds doc/figures/supply_filter.png 600
	$(PYTHON_EXE) layout/render.py build/layout/supply_switch.gds doc/figures/supply_switch.png 600
	$(PYTHON_EXE) layout/render.py build/layout/ring_monitor_analog.gds doc/figures/ring_monitor_analog.png 1000
	$(PYTHON_EXE) layout/render.py build/layout/ring_reference.gds doc/figures/ring_reference.png 1000

# TESTS
test:
	$(PYTHON) -m unittest discover -s tests -t . -v

# SIGN-OFF
signoff: rtl layout
	signoff run $(CONFIG)

$(BENCHES): rtl layout
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# MODEL
.PHONY: model

model: rtl layout
	signoff sim $(CONFIG) model --corner $(CORNER)

# DESIGN RUNS
stage-delay:
	$(call need,PDK_ROOT)
	mkdir -p build/design
	printf '%s\n' 'set num_threads=1' \
		"setcs sourcepath = ( \$$sourcepath $(MODELS) )" \
		"osdi '$(OSDI)/psp103.osdi'" "osdi '$(OSDI)/r3_cmc.osdi'" > build/design/.spiceinit
	cd build/design && ngspice -b $(CURDIR)/benches/design/stage_delay.sp | tee stage_delay.log

# Wiring against device capacitance of the divider's dynamic nodes at tt, in
# the three static states: disabled, and enabled with clk held low or high.
DIVIDER_NODES := xa ya qa xb yb qb
DIVIDER_STATES := disabled:clk=0,en=0,vdd=1.2,vss=0 clock_low:clk=0,en=1.2,vdd=1.2,vss=0 \
	clock_high:clk=1.2,en=1.2,vdd=1.2,vss=0

build/extracted/divider.spice: build/layout/divider.gds
	signoff extract signoff/divider.toml divider

divider-loads: build/extracted/divider.spice
	$(call need,PDK_ROOT)
	for state in $(DIVIDER_STATES); do \
		folder=build/design/divider_loads/$${state%%:*}; \
		mkdir -p $$folder; \
		printf '%s\n' 'set num_threads=1' \
			"setcs sourcepath = ( \$$sourcepath $(MODELS) )" \
			"osdi '$(OSDI)/psp103.osdi'" "osdi '$(OSDI)/r3_cmc.osdi'" > $$folder/.spiceinit; \
		echo "$${state%%:*}"; \
		$(PYTHON) benches/design/node_loads.py $< $$folder $${state#*:} $(DIVIDER_NODES) \
			> $$folder/node_loads.txt || exit 1; \
		cat $$folder/node_loads.txt; \
	done

# CROSSINGS
# Outside CI. Every crossing is one signoff sim run in its own folder. A run that
# misses a row does not stop the others, and the collected tables then fail the target.
CROSSINGS := build/crossings
CROSSINGS_CONFIG := benches/crossings/crossings.toml
NAND_SKEW_CONFIG := benches/crossings/nand_skew.toml
CROSSINGS_JOBS ?= 3
CROSSINGS_NAMES := slow_cold fast_hot_low slow_bcs fast_wcs nand_narrow nand_wide \
	slow_nominal fast_nominal typical_300
SHORT_BENCHES := span startup_enable startup_supply disabled filter counting

.PHONY: crossings crossings-test

test: crossings-test

crossings-test:
	$(PYTHON) -m unittest discover -s benches/crossings -v

define crossing
	/usr/bin/time -f '%U %S' -o $(CROSSINGS)/$(1).cpu \
		signoff sim $(2) -j $(CROSSINGS_JOBS) --out $(CROSSINGS)/$(1) \
		> $(CROSSINGS)/$(1).log 2>&1; echo $$? > $(CROSSINGS)/$(1).status
	echo 'signoff sim $(2) -j $(CROSSINGS_JOBS) --out $(CROSSINGS)/$(1)' > $(CROSSINGS)/$(1).command
endef

# The NAND skew resizes the drawn core's signal NMOS in its extracted netlist,
# where devices are renumbered, so it is found by its nets.
NAND_NETS := n0 n6 xring_stack vss

build/extracted/ring_core.spice: build/layout/ring_core.gds
	signoff extract signoff/ring_core.toml ring_core

$(CROSSINGS)/ring_core_nand_narrow.spice: build/extracted/ring_core.spice benches/crossings/skew.py
	mkdir -p $(CROSSINGS)
	$(PYTHON) benches/crossings/skew.py $< "$(NAND_NETS)" 0.8 $@

$(CROSSINGS)/ring_core_nand_wide.spice: build/extracted/ring_core.spice benches/crossings/skew.py
	mkdir -p $(CROSSINGS)
	$(PYTHON) benches/crossings/skew.py $< "$(NAND_NETS)" 1.2 $@

crossings: build/cosim/ring_monitor_cosim.vvp $(CROSSINGS)/ring_core_nand_narrow.spice \
		$(CROSSINGS)/ring_core_nand_wide.spice
	rm -f $(CROSSINGS)/*.status $(CROSSINGS)/*.cpu $(CROSSINGS)/*.command $(CROSSINGS)/*.log
	git describe --always --dirty --abbrev=12 > $(CROSSINGS)/commit

	$(call crossing,slow_cold,$(CROSSINGS_CONFIG) $(SHORT_BENCHES) --corner slow_cold --at vdd=1.08 --at temp=-40)
	$(call crossing,fast_hot_low,$(CROSSINGS_CONFIG) $(SHORT_BENCHES) --corner fast_hot_low --at vdd=1.08 --at temp=125)

	$(call crossing,slow_bcs,$(CROSSINGS_CONFIG) span filter trimmed --corner slow_bcs)
	$(call crossing,fast_wcs,$(CROSSINGS_CONFIG) span filter trimmed --corner fast_wcs)

	$(call crossing,nand_narrow,$(NAND_SKEW_CONFIG) trim_steps --corner tt -D core=$(CROSSINGS)/ring_core_nand_narrow.spice)
	$(call crossing,nand_wide,$(NAND_SKEW_CONFIG) trim_steps --corner tt -D core=$(CROSSINGS)/ring_core_nand_wide.spice)

	$(call crossing,slow_nominal,$(CROSSINGS_CONFIG) trim_steps matching --corner ss --at vdd=1.2 --at temp=27)
	$(call crossing,fast_nominal,$(CROSSINGS_CONFIG) trim_steps matching --corner ff --at vdd=1.2 --at temp=27)
	$(call crossing,typical_300,$(CROSSINGS_CONFIG) matching --corner tt --samples 300)

	$(PYTHON) benches/crossings/collect.py --config $(CROSSINGS_CONFIG) --folder $(CROSSINGS) \
		--output $(CROSSINGS)/crossings.rst $(CROSSINGS_NAMES)

# FILTER NOISE
# Outside CI: one .noise run of the drawn filter at tt, against the thermal
# noise of its extracted rppd.
.PHONY: filter-noise

filter-noise: layout
	signoff sim benches/noise/filter_noise.toml filter_noise --corner tt -j 1

# SWITCH LEAKAGE
# Outside CI: the drawn switch alone at ff, 1.32 V and 125 C, on as in ring A
# and off as in an idle ring B.
.PHONY: switch-leakage

switch-leakage: layout
	signoff sim benches/leakage/switch_leakage.toml switch_leakage --corner ff --at vdd=1.32 --at temp=125 -j 1

# DATASHEET RUNS
# Outside CI, like the crossings: the skewed process corners sf and fs, and the
# start-up after a 10 ns supply ramp at each sign-off corner.
DATASHEET_RUNS := build/datasheet_runs
DATASHEET_NAMES := skewed_sf skewed_fs ramp_10ns_tt ramp_10ns_ss ramp_10ns_ff

.PHONY: datasheet-runs

datasheet-runs: build/cosim/ring_monitor_cosim.vvp
	rm -rf $(DATASHEET_RUNS)
	mkdir -p $(DATASHEET_RUNS)
	git describe --always --dirty --abbrev=12 > $(DATASHEET_RUNS)/commit
	$(MAKE) --no-print-directory CROSSINGS=$(DATASHEET_RUNS) $(addprefix $(DATASHEET_RUNS)/,$(addsuffix .status,$(DATASHEET_NAMES)))
	$(PYTHON) benches/crossings/collect.py --config $(CROSSINGS_CONFIG) --folder $(DATASHEET_RUNS) \
		--output $(DATASHEET_RUNS)/datasheet_runs.rst $(DATASHEET_NAMES)

$(DATASHEET_RUNS)/skewed_%.status:
	$(call crossing,skewed_$*,$(CROSSINGS_CONFIG) span trimmed counting --corner skew_$*)

$(DATASHEET_RUNS)/ramp_10ns_%.status:
	$(call crossing,ramp_10ns_$*,$(CROSSINGS_CONFIG) startup_ramp_10ns --corner $*)

# LINEARITY
# Outside CI: every code at tt on the extracted core, one run a code, then the
# model bench at tt, written up in doc/linearity.rst.
LINEARITY := build/linearity
LINEARITY_JOBS ?= 3
LINEARITY_CODES := $(shell seq -s, 0 127)

.PHONY: linearity

linearity: rtl layout
	rm -rf $(LINEARITY)
	mkdir -p $(LINEARITY)
	git describe --always --dirty --abbrev=12 > $(LINEARITY)/commit
	/usr/bin/time -f '%U %S' -o $(LINEARITY)/codes.cpu \
		signoff sim benches/linearity/linearity.toml linearity --corner tt --at code=$(LINEARITY_CODES) \
		-j $(LINEARITY_JOBS) --out $(LINEARITY)/codes > $(LINEARITY)/codes.log 2>&1
	/usr/bin/time -f '%U %S' -o $(LINEARITY)/model.cpu \
		signoff sim $(CONFIG) model --corner tt -j 1 --out $(LINEARITY)/model > $(LINEARITY)/model.log 2>&1
	$(PYTHON) benches/linearity/linearity.py --codes $(LINEARITY)/codes \
		--law $(LINEARITY)/model/spec/model/tt/law.json --commit $(LINEARITY)/commit \
		--codes-cpu $(LINEARITY)/codes.cpu --model-cpu $(LINEARITY)/model.cpu --jobs $(LINEARITY_JOBS) \
		--output doc/linearity.rst

# OPENROAD FLOW
.PHONY: flow flow-figure

flow:
	$(call need,FLOW_HOME)
	flow/run.sh

FLOW_GDS := build/flow/results/ihp-sg13g2/ring_monitor_logic/base/6_final.gds

$(FLOW_GDS):
	$(call need,FLOW_HOME)
	flow/run.sh

flow-figure: $(FLOW_GDS)
	$(call need,PYTHON_EXE)
	$(call need,PDK_ROOT)
	$(PYTHON_EXE) layout/render.py $(FLOW_GDS) doc/figures/ring_monitor_logic.png 480

# MACRO POWER
# The project's PDN script over both analog macros in a floorplan like the
# IP's top. Fails when a macro supply pin gets no cut from the grid.
MACRO_PDN := build/macro_pdn
MACRO_PDN_ENV = PLATFORM_DIR=$(FLOW_HOME)/platforms/ihp-sg13g2 LAYOUT_DIR=$(CURDIR)/build/layout \
	PDN_TCL=$(CURDIR)/flow/pdn.tcl

.PHONY: macro-pdn

macro-pdn: $(MACRO_LAYOUTS)
	$(call need,FLOW_HOME)
	rm -rf $(MACRO_PDN)
	mkdir -p $(MACRO_PDN)
	git describe --always --dirty > $(MACRO_PDN)/commit
	cd $(MACRO_PDN) && $(MACRO_PDN_ENV) \
		openroad -no_init -threads 1 -exit $(CURDIR)/flow/macro_pdn.tcl > macro_pdn.log 2>&1 \
		|| { tail -20 macro_pdn.log; exit 1; }
	sed -n '/PDN-0001/,$$p' $(MACRO_PDN)/macro_pdn.log

# Outside CI: the same session with the stack moved up in steps of 0.2 um over
# one pitch of the grid's TopMetal2 stripes (75.6 um), one run a step.
MACRO_PDN_SWEEP := build/macro_pdn_sweep

.PHONY: macro-pdn-sweep

macro-pdn-sweep: $(MACRO_LAYOUTS)
	$(call need,FLOW_HOME)
	rm -rf $(MACRO_PDN_SWEEP)
	mkdir -p $(MACRO_PDN_SWEEP)
	git describe --always --dirty > $(MACRO_PDN_SWEEP)/commit
	cd $(MACRO_PDN_SWEEP) && runs=0; misses=0; \
	for step in $$(seq 0 378); do \
		shift=$$(awk -v step=$$step 'BEGIN { printf "%.1f", step * 0.2 }'); \
		runs=$$((runs + 1)); \
		MACRO_SHIFT=$$shift $(MACRO_PDN_ENV) \
			openroad -no_init -threads 1 -exit $(CURDIR)/flow/macro_pdn.tcl > shift_$$shift.log 2>&1 \
			|| { misses=$$((misses + 1)); echo "shift $$shift um: $$(grep -m 1 -o 'PDN-9.*\|Error.*' shift_$$shift.log)"; }; \
	done; \
	echo "$$runs placements, $$misses without a cut on every macro supply pin"; \
	test $$misses -eq 0

# LOGIC BENCHES
# Command benches without a corner, whose rows sit at tt.
.PHONY: logic logic_reset

logic logic_reset:
	signoff sim $(CONFIG) $@ --corner tt

# DATASHEET
# Table and curves from the last whole sign-off run in build/signoff/. The
# curves need matplotlib (PyPI).
datasheet:
	$(PYTHON) doc/datasheet.py --run signoff/ring_monitor.toml=build/signoff/ring_monitor \
		--run signoff/ring_core.toml=build/signoff/ring_core \
		--run signoff/divider.toml=build/signoff/divider \
		--run signoff/supply_filter.toml=build/signoff/supply_filter \
		--run signoff/ring_monitor_analog.toml=build/signoff/ring_monitor_analog \
		--run signoff/supply_switch.toml=build/signoff/supply_switch \
		--run signoff/ring_reference.toml=build/signoff/ring_reference \
		--table doc/datasheet_rows.rst --figures doc/figures

# PAIR DRIFT
# Outside CI: the ratio's drift over supply and temperature for 30 mismatch
# draws, summed up in doc/pair_drift.rst.
PAIR_DRIFT := build/pair_drift
PAIR_DRIFT_JOBS ?= 3
PAIR_DRIFT_SAMPLES := 30

.PHONY: pair-drift

pair-drift: layout
	rm -rf $(PAIR_DRIFT)
	mkdir -p $(PAIR_DRIFT)
	git describe --always --dirty --abbrev=12 > $(PAIR_DRIFT)/commit
	/usr/bin/time -f '%U %S' -o $(PAIR_DRIFT)/runs.cpu \
		signoff sim $(CONFIG) pair_drift --corner tt --samples $(PAIR_DRIFT_SAMPLES) \
		-j $(PAIR_DRIFT_JOBS) --out $(PAIR_DRIFT)/runs > $(PAIR_DRIFT)/runs.log 2>&1 || true
	$(PYTHON) benches/pair/drift_summary.py --runs $(PAIR_DRIFT)/runs --commit $(PAIR_DRIFT)/commit \
		--cpu $(PAIR_DRIFT)/runs.cpu --jobs $(PAIR_DRIFT_JOBS) --samples $(PAIR_DRIFT_SAMPLES) \
		--output doc/pair_drift.rst

# MACRO LIBERTY
# Outside CI: the input capacitance of every pin of an analog macro, on its
# extracted netlist at the three corners, one ngspice run a corner, and its
# Liberty views in views/, each read back by OpenSTA and Yosys. A macro is one
# more call of macro_liberty.
LIBERTY := build/liberty
LIBERTY_LIBRARIES := typ_1p20V_25C slow_1p08V_125C fast_1p32V_m40C

.PHONY: macro-liberty

define macro_liberty
	signoff extract signoff/$(1).toml $(1)
	/usr/bin/time -f '%U %S' -o $(LIBERTY)/$(1).cpu \
		$(PYTHON) benches/liberty/pin_charge.py --netlist build/extracted/$(1).spice --limits signoff/$(1).limits.toml \
		--folder $(LIBERTY)/$(1) --output $(LIBERTY)/$(1).csv
	$(PYTHON) views/liberty.py --macro $(1) --schematic analog/$(1).sp --results $(LIBERTY)/$(1).csv \
		--lef build/layout/$(1).lef --commit $(LIBERTY)/commit --target macro-liberty --output views
	for library in $(LIBERTY_LIBRARIES); do \
		view=views/$(1)_$$library.lib; log=$(LIBERTY)/$(1)_$$library; \
		LIBERTY_VIEW=$$view LIBERTY_MACRO=$(1) sta -no_init -no_splash -exit views/read_view.tcl \
			> $$log.sta.log 2>&1 || { cat $$log.sta.log; exit 1; }; \
		yosys -p "read_liberty -lib $$view" > $$log.yosys.log 2>&1 || { tail $$log.yosys.log; exit 1; }; \
		if grep -i 'warning' $$log.sta.log $$log.yosys.log; then exit 1; fi; \
		cat $$log.sta.log; grep 'Imported' $$log.yosys.log; \
	done
endef

macro-liberty: layout
	$(call need,PDK_ROOT)
	rm -rf $(LIBERTY)
	mkdir -p $(LIBERTY)
	git describe --always --dirty > $(LIBERTY)/commit
	$(call macro_liberty,ring_monitor_analog)
	$(call macro_liberty,ring_reference)
