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
VDD --[supply_filter: rppd + cap_cmim]-- VDD_RING
                                            |
en --+--> ring: NAND + 6 INV <--> trim_array <-- trim_coarse[6:0], trim_fine[14:0]
     |          | node 1                               ^
     |          v                                      |
     |     tap_buffer --> divider (TSPC /4) -- clk_div -+
     |                                                  |
     +-------------------------> ring_monitor_logic <---+--- ref_clk, win_long, coarse[2:0], fine[3:0]
                                         +--> code[15:0], done
```

## Results

The ring core (ring, trim array and tap buffer) is now drawn by
`layout/ring_core.tcl`, passes the kit's DRC and the LVS match, and every
bench simulates its extracted netlist; the divider and the supply filter stay
schematic. The drawn core's figures so far come from the runs named below.
The table after them is still the first cut's whole sign-off run (`make
signoff`) on the schematic with estimated wire loads (7 fF a ring node), with
the first cut's device sizes, and is not yet renewed for the drawn core.

| Figure, extracted core, 1.2 V, 27 C | Limit | Value | Run |
|---|---|---|---|
| Code 0 frequency, ss | >= 210 MHz | 233.0 MHz | scratch run of the extracted netlist, `doc/failures/drawn_load_slowed_code0.rst` |
| Code 127 frequency, ff | <= 190 MHz | 174.1 MHz | same |
| Start-up after the supply ramp by phase alone (1.5 periods of code 127 at ss, 1.08 V, 125 C) | <= 20 ns | 18.4 ns | same |
| Coarse boundary steps, tt | <= 1.5%, no reversal | 0.56% to 0.70% | same, `doc/failures/coarse_boundary_reversal.rst` |
| Wiring a ring node | 7 fF estimate | 15.5 to 17.9 fF | `signoff extract signoff/ring_core.toml ring_core`, `doc/layout.rst` |

In the first cut's table below, ss is
1.08 V and 125 C with passives wcs, ff is 1.32 V and -40 C with passives bcs.
A row marked 1.2 V, 27 C runs the corner's process there.

The two start-up rows are later than that run. Start-up is now the later of
the tap and ring node n1, and these figures come from `signoff sim
signoff/ring_monitor.toml startup_enable --corner CORNER` and the same for
startup_supply, at each corner. The other figures were checked again with
`signoff sim` at tt and at the bench's slowest corner after the benches were
made cheaper, and agree with the table to its last digit.

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Code 0 frequency, 1.2 V, 27 C | >= 210 MHz | 302.8 MHz | 267.5 MHz | 341.1 MHz |
| Code 127 frequency, 1.2 V, 27 C | <= 190 MHz | 141.2 MHz | 116.8 MHz | 170.5 MHz |
| Code 0 frequency, own supply and temperature (project row) | <= 500 MHz | 302.8 MHz | 183.2 MHz | 459.6 MHz |
| Divide ratio, codes 0 and 127 (project rows) | 3.98 to 4.02 | 4.000 | 4.000 | 4.000 |
| Trimmed frequency, 1.2 V, 27 C (code) | 198 to 202 MHz | 200.03 MHz (57) | 200.32 MHz (33) | 199.54 MHz (90) |
| Analog current at the trimmed code | <= 600 uA (tt) | 88.1 uA | 76.7 uA | 102.0 uA |
| Largest trim step, codes 0 to 16 and coarse boundaries | <= 1.5% (stretch 1.0%) | 0.89% | not run | not run |
| Trim reversals | 0 | 0 | not run | not run |
| Frequency sigma/mean, code 64, 30 samples | <= 1.0% (stretch 0.5%) | 0.34% | not run | not run |
| Start-up after enable, code 127, -40 / 27 / 125 C | <= 20 ns | 7.1 / 8.4 / 10.3 ns | 10.5 / 12.2 / 14.6 ns | 5.2 / 6.2 / 7.7 ns |
| Start-up after the supply ramp, code 127, -40 / 27 / 125 C | <= 20 ns | 8.6 / 12.6 / 12.7 ns | 11.2 / 13.2 / 17.0 ns | 9.0 / 7.9 / 12.2 ns |
| Count error, code 64, 16-cycle window | -1 to 1 LSB | -0.41 | 0.75 | 0.77 |
| Code changes inside a window | 0 | 0 | 0 | 0 |
| Disabled current | <= 1 uA (ff, 125 C) | 0.003 uA | 0.014 uA | 0.004 uA (0.306 uA at 125 C) |
| Transitions after enable falls | 0 | 0 | 0 | 0 |
| Supply steps with falling frequency, 1.08 to 1.32 V | 0 | 0 | 0 | 0 |
| Filter drop, larger of codes 0 and 127 | <= 20 mV | 3.8 mV | 2.1 mV | 6.3 mV |
| Filter time constant | <= 1 ns | 0.27 ns | 0.30 ns | 0.23 ns |

Trim step and matching run at tt only, as the specification holds them.
The model, the logic bench, the reset test and the OpenROAD flow are not
built yet, so their rows are not measured. `signoff/pending`
lists them with every other open item.

## Set-up

The whole sign-off (every bench at every corner, then the planted faults):

    make signoff

The tests of the project's own measurement scripts:

    make test

`.ci/run` builds the logic and the layout (`make rtl layout`), runs `make test` and then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`.

## Sign-off

The project needs the `signoff` command, which judges every figure against the
specification's limits in `signoff/ring_monitor.limits.toml`. Only a run that
ends with SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is listed in `signoff/pending`, and is not a sign-off.

Other tools used: ngspice 45 with its Icarus Verilog bridge (d_cosim, ivlng),
Icarus Verilog, Yosys with read_slang, and the IHP SG13G2 kit under
`$PDK_ROOT`.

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

The trim code is 16 x coarse + fine. With en held high while VDD ramps the ring
starts, but code and done mean nothing until one window period has passed.

## Layout of the repository

| Folder | Contents |
|---|---|
| `analog/` | One SPICE subcircuit a block: `ring`, `trim_array`, `tap_buffer`, `divider`, `supply_filter`, and the levels `ring_core` and `ring_monitor_analog` |
| `rtl/` | The window counter logic, one module a file |
| `benches/` | One ngspice deck a bench, their shared control scripts in `common/`, the measurement scripts, the d_cosim wrapper and the one-stage design run |
| `signoff/` | The configuration, the copy of the locked limits and the pending list |
| `tests/` | Tests of the measurement scripts, and the planted faults |
| `layout/` | The Magic script that draws `ring_core`, and the script that renders its picture |
| `doc/` | Design notes, the layout note, the crossing runs, the design review and a note on each design failure |
