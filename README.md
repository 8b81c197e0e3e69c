# Ring monitor

The ring monitor is a trimmable ring-oscillator process, voltage and
temperature monitor for an automotive microcontroller on IHP SG13G2. A
seven-stage CMOS ring, loaded by a segmented array of switched MIM capacitors,
is trimmed once at 1.2 V and 27 C to within 1% of 200 MHz. A tap buffer and a
true-single-phase-clock divide-by-four feed a window counter, which turns the
ring frequency into a 16-bit code over a window of 16 or 8192 cycles of a
20 MHz reference. The ring sits behind an rppd and cap_cmim low-pass on its own
supply branch. The analog blocks use sg13_lv MOS, rppd and cap_cmim only, and
the logic is SystemVerilog for sg13g2_stdcell.

```
            +---------------- ring_monitor_analog (drawn macro, 163.4 x 77.5 um) --------------+
 VDD -------+-> supply_switch A (off = VSS) --> supply_filter: rppd + cap_cmim --> VDD_RING    |
            |                                                                                  |
 ring_en ---+--> ring on VDD_RING: NAND + 6 INV <--> trim_array <-- c0..c6, f0..f14            |
            |          | node 1                                                                |
            |          v                                                                       |
            |     tap_buffer --> divider (TSPC /4) --> clk_div                                 |
            +----------------------------------------------|-----------------------------------+
 VSS                                                       |
            +---- ring_reference (ring B, drawn macro)     |-----------------------------------+
 VDD -------+-> supply_switch B <-- ref_off --> filter B --> ring_core B <-- ref_en            |
            |   (same trim lines) --> tap_buffer B --> divider B --> clk_div_b                 |
            +----------------------------------------------|-----------------------------------+
                                                           |
 en, ratio ---------------------> ring_monitor_logic <-----+--- ref_clk, win_long, coarse[2:0], fine[3:0]
                                   +--> code[15:0], done, thermometer lines, ring_en, ref_en, ref_off
```

## Results

The whole `.ci/run`, in a fresh clone of commit 4abdc19 with an empty HOME,
ended with SIGNOFF PASS on seven configurations and SIGNOFF OPEN on
`ring_monitor_top`, the whole IP as one drawn block, which is not built yet
and whose items stand in `signoff/pending`. It took 32.4 minutes on 8 cores:

| Configuration | What it holds | Result |
|---|---|---|
| `ring_monitor` | every row of the specification and of the project on the four extracted leaves, the model, the logic and the routed logic, and the ageing pair | 42 of 42 rows, all four planted faults caught |
| `ring_core` | the drawn core alone: kit DRC, LVS, code 0 | 232.96 MHz at ss (>= 210), planted layout fault caught by lvs |
| `divider` | the drawn divider driven by the drawn core at code 0, own supply and temperature | 3.999996, 3.999999, 4.000000 ring periods per clk_div period at tt, ss, ff (3.98 to 4.02) |
| `supply_filter` | the drawn filter loaded by the disabled drawn core | time constant 0.261, 0.300, 0.225 ns at tt, ss, ff (<= 1 ns) |
| `ring_monitor_analog` | ring A's assembled macro with its switch and its straps, LEF, code 0 at 1.2 V, 27 C | 268.08, 231.55, 309.27 MHz at tt, ss, ff (>= 210), 12,658 um2, planted strap slip caught by lvs |
| `ring_reference` | ring B's assembled macro with its switch held on, its straps and its off line, LEF, code 0 at 1.2 V, 27 C | 268.08, 231.55, 309.27 MHz at tt, ss, ff (>= 210), 12,658 um2, planted via slip on the off line caught by lvs |
| `supply_switch` | the drawn supply switch feeding the drawn filter and core | VDD to VDD_RING 8.85, 5.91, 12.77 mV at tt, ss, ff (<= 20 mV) |
| `ring_monitor_top` | the whole IP routed around both macros | open: not built (`top_lowest_load`, the top's layout and its planted slip in `signoff/pending`) |

Every figure of the six configurations that existed before ring B's macro
equals that of the whole `.ci/run` of commit e747702 at every printed digit
(`doc/datasheet_rows.rst`). The run took 32.4 minutes against 23.5 minutes
for e747702 and the 30-minute aim. The added configuration is small (DRC,
LVS and three runs of 110 to 119 s, `doc/cpu_time.rst`), but the unchanged
decks of `ring_monitor` took 182.6 CPU-minutes against 133.9, each about 1.4
times as long, and its longest single run, `counting` at ff, 975 s against
670 s. The decks did not change, which points at the machine's speed under
load.

A second whole `.ci/run`, in a fresh clone of commit 666438a beside the
locked limits (so that `lock` was compared, and passed, in all eight
configurations), after the pin-charge bench came to read its corners from
the limits files and the PDN script to source the platform's grid, ended the
same way in 34.5 minutes. Every figure in `spec/values.csv` of every
configuration equals that of the run of 4abdc19, and `ring_monitor`'s
benches took 195.7 CPU-minutes, so CI runs over its 30-minute aim on this
machine as loaded today.

`doc/datasheet.rst` holds every row at every corner. The main ones, all on
the extracted layouts of the core, the divider, the switch and the filter
except where marked:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Code 0 frequency, 1.2 V, 27 C | >= 210 MHz | 268.1 MHz | 231.5 MHz | 309.3 MHz |
| Code 127 frequency, 1.2 V, 27 C | <= 190 MHz | 142.5 MHz | 117.1 MHz | 173.1 MHz |
| Code 0 frequency, own supply and temperature (project row) | <= 500 MHz | 268.1 MHz | 160.4 MHz | 414.9 MHz |
| Trimmed frequency, 1.2 V, 27 C (code) | 198 to 202 MHz | 199.71 MHz (48) | 199.89 MHz (19) | 199.67 MHz (87) |
| Largest trim step, codes 0 to 16 and coarse boundaries | <= 1.5% (stretch 1.0%) | 0.85%, no reversal | | |
| Frequency sigma/mean, code 64, 30 samples | <= 1.0% (stretch 0.5%) | 0.35% | | |
| Start-up after enable, worst of -40, 27, 125 C | <= 20 ns | 10.1 ns | 14.4 ns | 7.5 ns |
| Start-up after a 1 us supply ramp, worst of -40, 27, 125 C | <= 20 ns | 14.0 ns | 15.1 ns | 11.5 ns |
| Count error, code 64, 16-cycle window | -1 to 1 LSB | 0.11 | -0.39 | -0.12 |
| Analog current at the trimmed code | <= 600 uA | 104.0 uA | | |
| Disabled current, 1.32 V, 125 C | <= 1 uA | | | 0.316 uA |
| Switch and filter drop, time constant | <= 20 mV, <= 1 ns | 8.9 mV, 0.56 ns | 5.9 mV, 0.77 ns | 12.8 mV, 0.42 ns |
| Model against transistors, code 64 (model) | <= 2% | 0.08% | 0.55% | 0.49% |
| Model's largest step over 127 steps (model) | <= 1.5% | 0.85%, no reversal | | |
| Logic bench failures (RTL), unknown outputs after reset (mapped netlist) | 0 | 0, 0 | | |
| Route violations, setup and hold slack at slow and fast (routed logic) | 0, >= 0 ns | 0; setup 5.29 / 6.81 ns, hold 0.38 / 0.13 ns | | |

The ageing pair's rows (project rows, `doc/ageing.rst`):

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Ratio fA/fB without mismatch, ring B from its clamped supply | 0.9995 to 1.0005 | 0.9999993 | 1.0000688 | 1.0000007 |
| Ring B's first full-swing clk_div edge after its switch | <= 40 ns | 3.82 ns | 5.95 ns | 2.20 ns |
| Ratio fall, 20 mV on ring A's PMOS thresholds | >= 0.12% | 2.35% | 2.69% | 1.95% |
| Ratio drift to the supply and temperature ends, five mismatch draws | <= 0.3% each | 0.016 to 0.070% | | |
| Ratio-mode code minus 16 fA/fB, whole circuit with the logic | -1 to 1 LSB | 0.00 | | |
| Ratio-mode code minus 8192 fA/fB, ring A 1% slow (model) | -1 to 1 LSB | 0.92 | 0.92 | 0.92 |
| Ring B's switched supply with ratio low, 1.32 V, 125 C | <= 50 mV | | | 4.66 mV |
| Disabled current of the macro with ring B, 1.32 V, 125 C | <= 1 uA | | | 0.551 uA |

Against the run of commit e8841c8, every transistor figure moved because
ring A now sits behind its supply switch, whose header drops 3.5 to 5.8 mV
(`doc/supply_switch.rst`): code 0 at tt from 269.7 to 268.1 MHz, the
trimmed codes from 49, 20 and 88 to 48, 19 and 87, and the filter's row
now measures the switch and the filter together (8.9 mV at tt against
4.3 mV for the filter alone). The worst start-up after the supply ramp rose from
10.9 to 14.0 ns at tt (125 C) and fell from 16.7 to 15.1 ns at ss; no run
has isolated how the switch moves it. The
routed logic gained the ratio mode and the trim precondition
(`doc/flow.rst`). `make pair-drift` at commit f7341a2 read 30 mismatch draws:
the drift's sigma is 0.037 to 0.082% at the four ends and the largest drift
0.163%, none over 0.3% (`doc/pair_drift.rst`).

The crossings of process, supply, temperature and passive corners, the NAND
skew and 300 matching samples were run once outside CI on the three
extracted leaves, before the supply switch was added (`make crossings` at
commit c1c3e16), and met every row (`doc/crossings.rst`). They were not run
again with the switch. The skewed corners and a 10 ns supply ramp were run
once outside CI for the datasheet at the same commit (`make
datasheet-runs`). All 128 trim codes were run once on the extracted core at
tt against the model (`make linearity` at commit c1934f5,
`doc/linearity.rst`). Steps run from 0.29% to 0.85%, with no reversal, and
the model is within 0.14% of the transistors at every code.
`doc/cpu_time.rst` gives each bench's and each fault's time in the CI run.

Sign-off's own table calls the transistor figures of `ring_monitor` "on the
schematic", because its benches include the analog top's schematic,
`analog/ring_monitor_analog.sp`. Each of the four leaves in it is the
extracted netlist of its layout (`doc/layout.rst`).

## Set-up

The whole sign-off (every bench at every corner, then the planted faults):

    make signoff

The tests of the project's own measurement scripts:

    make test

One bench at one corner while working, for example:

    make span CORNER=ss
    make model CORNER=tt
    make logic logic_reset
    make flow

Runs outside CI, whose results are recorded in `doc/crossings.rst`,
`doc/datasheet.rst` and `doc/linearity.rst`:

    make crossings
    make datasheet-runs
    make linearity

The thermal noise of the drawn filter at VDD_RING, recorded in
`doc/supply_filter.rst`:

    make filter-noise

The leakage of the drawn supply switch, on and off, at ff, 1.32 V and 125 C,
recorded in `doc/supply_switch.rst`:

    make switch-leakage

The Liberty views of both analog macros in `views/`, from the input capacitance
of their extracted netlists at tt, ss and ff, recorded in `doc/layout.rst`:

    make macro-liberty

The ratio's drift over supply and temperature for 30 fixed mismatch seeds,
recorded in `doc/pair_drift.rst`:

    make pair-drift

The kit's power grid over both analog macros, once as placed and once at 379
heights over one pitch of the grid's stripes, recorded in `doc/layout.rst`:

    make macro-pdn
    make macro-pdn-sweep

The datasheet's table and curves from the last whole sign-off run (needs
matplotlib from PyPI):

    make datasheet

`.ci/run` builds the logic and the layout (`make rtl layout`), runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/ring_monitor.limits.toml`. Only a run that
ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, and is not a sign-off.

Other tools used: ngspice 45 with its Icarus Verilog bridge (d_cosim, ivlng),
Icarus Verilog, Yosys with read_slang, Magic and Netgen (through `signoff
extract`), KLayout, OpenROAD with the stock OpenROAD flow scripts under
`$FLOW_HOME`, and the IHP SG13G2 kit under `$PDK_ROOT`. The layout steps
also need `$PYTHON_EXE`, a Python with the klayout module. A target that
needs one of these variables stops with its name when it is unset.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| en | in | High runs the ring and the counter. Low breaks the ring, resets the divider and the logic, and gates ref_clk. Must be low while VDD ramps |
| ref_clk | in | 20 MHz reference, 100 ps edges |
| coarse[2:0] | in | Coarse trim, static |
| fine[3:0] | in | Fine trim, static |
| win_long | in | Window length, low 16 and high 8192 reference cycles, sampled at the start of each window |
| code[15:0] | out | Divided-ring edges counted over the last window, reference domain |
| done | out | High from the end of the first window after en rises until en falls |
| ratio | in | Static, changed only while en is low. High reads ring A against ring B: code counts ring A's divided clock over 16 or 8192 cycles of ring B's (`doc/ageing.rst`) |

The trim code is 16 x coarse + fine. With en held high while VDD ramps the ring
starts, but code and done mean nothing until one window period has passed.

Between the logic and the analog blocks, ring_en enables ring A, ref_en
enables ring B, ref_off cuts ring B's supply, and clk_div_b is ring B's
divided clock (`doc/logic.rst`, Ratio mode). With ratio low, ring_en is en,
ring B's supply is cut and its switched node is clamped, so the monitor
counts exactly as without the mode.

## Ageing pair

Ring B, `analog/ring_reference.sp`, is built from the same drawn leaves as
ring A (switch, filter, core, divider) and is powered only while a ratio is
read, so it does not age. With ratio and en high the logic powers ring B,
grounds every trim unit's bottom plate in both arrays, drives the code and
starts both rings together, then counts ring A over 16 or 8192 cycles of
ring B's divided clock. The long-window code is 8192 fA/fB, near 8192 when
fresh, one count being 0.012%; it falls as ring A ages. Supply, temperature,
process and trim cancel in the ratio; the rings' mismatch does not, and its
drift over supply and temperature (up to the 0.3% budget) means that ageing
under about 0.3% is read only at the baseline's supply and temperature
(`doc/ageing.rst`).

## Analog macros

The analog blocks form two drawn macros of 163.4 x 77.5 um (12,658 um2
each, `CELL.area_um2` in the `.ci/run` of commit 4abdc19), drawn by one script (`layout/analog_macro.tcl`):
`ring_monitor_analog`, the monitor's ring A, and `ring_reference`, ring B.
Their LEF are in `build/layout/` after `make layout`. The core sits at the
left, the divider under it, and the supply switch and the supply filter's
four plates to its right. The signal pins face the logic on the left edge.
The supply pins are TopMetal1 bars over the whole height, where the top's
TopMetal2 stripes land, and TopMetal2 is free over both macros
(`doc/layout.rst`).

| Pin | Edge | Metal | Place (um, macro axes) |
|---|---|---|---|
| en | left | Metal2 | y -7.3 |
| c0 to c6, f0 to f14 | left | Metal4 | y 35.215 to 47.815, 0.6 pitch |
| off (ring_reference only) | left | Metal4 | y 49.015 |
| clk_div | left | Metal2 | y -24.15 |
| vdd | bottom to top | TopMetal1 | x 76.2 to 80.9 |
| vss | bottom to top | TopMetal1 | x 83.3 to 88.9 |

![The drawn analog macro](doc/figures/ring_monitor_analog.png)

The picture is made by `make figures` (`layout/render.py`) from the macro's
GDS; `doc/figures/ring_reference.png` is ring B's.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block: `ring`, `trim_array`, `tap_buffer`, `divider`, `supply_switch`, `supply_filter`, the levels `ring_core` and `ring_monitor_analog`, and ring B, `ring_reference` |
| `rtl/` | The window counter logic, one module a file |
| `model/` | The real-number model of the ring and its divided clock |
| `flow/` | The OpenROAD flow's configuration, constraints, script and figure reader |
| `benches/` | One ngspice deck a bench, their shared control scripts in `common/`, the measurement scripts, the model and logic benches, the pair benches, the macro's pin-charge bench, the crossing, filter-noise and switch-leakage configurations, the d_cosim wrapper and the one-stage design run |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `layout/` | The Magic scripts that draw `ring_core`, `divider`, `supply_switch`, `supply_filter` and the macros `ring_monitor_analog` and `ring_reference` (both through `analog_macro.tcl`), their shared procedures, the step that adds EXTBlock to the filter's GDS, and the script that renders their pictures |
| `views/` | The Liberty views of the analog macros at each corner, written by `make macro-liberty` with its generator `views/liberty.py`, and the OpenSTA script that reads a view back |
| `doc/` | The datasheet, design notes, the layout, model, logic and flow notes, the crossing runs, the design review and a note on each design failure |
