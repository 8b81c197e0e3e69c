Logic bench and reset test
==========================

The window counter logic (``ring_monitor_logic``) is judged by two command
benches without a corner. ``logic`` is a self-checking SystemVerilog
testbench that runs the RTL in Icarus, and ``logic_reset`` simulates the
netlist that Yosys maps onto sg13g2_stdcell. Both run from
``benches/logic/logic.py``, which compiles, simulates and reads the results,
and exits non-zero when a compile, a simulation or any expected output is
missing.

Every bench that holds the logic connects it by implicit named ports
(``ring_monitor_logic dut (.*);``): the logic bench, the reset test, the model
bench (``benches/ring_model_bench.sv``) and the co-simulation wrapper
(``benches/cosim/ring_monitor_cosim.sv``) that the counting deck runs through
d_cosim. The port list is therefore written in the RTL alone. A port added
there needs a signal of the same name and width in each bench, and a bench
that lacks one fails to compile. The compiled images of the four benches were
the same as with the written-out port lists, except for source line numbers.

Logic bench
-----------

``benches/logic/logic_bench.sv`` drives ref_clk at 20 MHz, and clk_div comes
from the ring model's clock (``model/ring_clock.sv``) at 15 or 125 MHz, the
stated bounds of the clk_div range. The bench has no corner and shares no
results with the model bench, so it uses these bounds and not a frequency
computed from the model. en rises 18.5 ns after a reference edge, so no
clk_div edge at the bench frequencies falls exactly on one.

A sampler on the falling ref_clk sees every reference-domain net settled. It
measures each window and gap of the logic's own window register in reference
cycles, reads each code when the next window opens, and notes in which state
of the window every change of code or done happened. Each case prints its
misses and its number of checks, and the script adds the quiet count from the
dump. ``failures`` is the sum of all misses. A case that misses stays in the
list and counts.

.. list-table::
   :header-rows: 1

   * - Case
     - Run
     - Checks and expected count
   * - ``trim_decode``
     - Every coarse and fine value
     - 24, each trim output the thermometer code of its input
   * - ``short_codes_15mhz``, ``short_codes_125mhz``
     - 16-cycle windows from en rising
     - 6 codes each, within one count of f_div times 800 ns (12 and 100)
   * - ``long_codes_15mhz``, ``long_codes_125mhz``
     - 8192-cycle windows from en rising
     - 2 codes each, within one count of 6144 and 51200
   * - ``code_in_gap_15mhz``, ``code_in_gap_125mhz``
     - 16-cycle windows, f_div alternating with 17 or 110 MHz at each window
       opening so that every code differs from the last
     - 12 landings, each with the window low in the cycles before and after
       it
   * - ``win_long_first_window``
     - win_long high before en rises, 125 MHz
     - 3, first window 8192 cycles, first code within one count of 51200, and
       one output change only, in the gap after it
   * - ``win_long_switch``
     - 15 MHz, win_long switched mid-window both ways, and in the gap 1 to 4
       edges before a window opens, in mid-cycle and exactly on an edge
     - Every window 16 or 8192 cycles, every gap 8, each of the 14 switches
       followed, and each window that opens at least three periods after a
       switch has the new length, one that opens at most one period after it
       the old length
   * - ``random_start``
     - 24 trials, every flop set to a random value as en rises, fixed seed,
       alternating 15 and 125 MHz
     - Two per trial. The code is right and done high from 8248 cycles on (one
       long window and two short ones with their gaps), and no window or gap
       runs past its nominal length
   * - ``quiet_disabled``
     - en falls during a long window at 125 MHz, then 64 reference cycles
     - No change on any net of the design

The random start sets the registers by hierarchical assignment in the same
time step as en rises, before any clock edge. Its bound alone cannot tell an
equality compare from ``>=`` in the window generator, because the 13-bit
count wraps within 8192 cycles and the first right code still comes before
8248. The case therefore also checks that no gap lasts more than 8 cycles and
no window more than the length latched in the generator, which every state
meets when each terminal count is a lower bound. The trials started 11 times
in reset, 8 times in a gap, 4 times in a short window and once in a long one.

For ``quiet_disabled`` the bench dumps every net under the design to a VCD
file from two reference cycles after en falls. The script counts each bit
change after the initial values, per net, and leaves out only the ref_clk
input, which keeps running. It requires that input to change exactly twice
per quiet cycle, so a dump that does not span the window fails.

Notes on the bench:

- The RTL flops reset on the falling edge of their reset, so a bench whose en
  starts at 0 never resets the logic. en starts unknown and is driven low at
  1 ns, as a supply ramp with en low leaves the hardware.
- Every wait is bounded in reference cycles, and the whole bench stops with
  an error after 600000 cycles. It runs 332077.
- The random start reaches the registers through a list written at every
  run, described below.

Random start registers
----------------------

The random start must set every register of the design, and it reads three
of them. ``logic.py`` elaborates the RTL of the run with Yosys (read_slang and
proc) and writes the design as JSON before and after opt_clean.
``benches/logic/flop_list.py`` turns the two into
``random_start_flops.svh`` in the run folder, which the bench includes. It
holds ``randomize_flops``, one random assignment a register in order of
hierarchical name, and a function for each of the three registers read. The
file is built, never committed.

Before opt_clean every flop output drives its own register's net alone, so
each flop bit must carry exactly one name. The list at 6b672d0 has 15
registers and 77 flop bits, the same registers that the bench once named by
hand, and the same 77 flops that synthesis maps.

The three registers read cannot be found from the outputs. A first window
after a random start that latched the long length, and a short one that runs
past its end under an equality compare, last the same number of cycles, so
only the latched length tells them apart. The RTL marks each with a
``bench_role`` attribute on a net, and after opt_clean that net shares its
bit with the register that drives it. The flops are kept through opt_clean,
because a register that nothing reads would vanish there.

.. list-table::
   :header-rows: 1

   * - Role
     - Net with the attribute
     - Register at 6b672d0
     - Use
   * - ``reference_reset``
     - ``ref_reset_n``
     - ``ref_reset_synchronizer.stages[1]``
     - Start in reset
   * - ``window``
     - ``window``
     - ``generator.window``
     - Sampler, start in a gap or a window
   * - ``long_window``
     - ``generator.long_window``
     - ``generator.long_window``
     - Start in a long window, longest window allowed

The list is not taken from ``build/synth/ring_monitor_logic.json``, because
synthesis merges a register's output with the ports it drives, and because a
fault run copies a build made before its patch.

A renamed register keeps its way in. On a scratch copy with
reset_synchronizer's ``stages``, window_generator's ``count`` and
``long_window`` and code_capture's ``toggle_last`` renamed, the bench printed
``failures = 0``. When the way in is lost the bench stops with an error and no
figure: a flop bit with no name or two, a role missing, unknown or given
twice, a role net that no register drives, a memory, or a design without
flops. With the ``long_window`` attribute removed it stopped with "no net
carries the role long_window". ``tests/test_flop_list.py`` covers these on a
small hand-written netlist.

The list in name order draws other random values than the hand-written order
did, which moved the start tally and the latest right code. With the
generated list put in the old order, the bench log was the same line for line
as before.

Reset test
----------

Yosys reads the RTL with read_slang, runs ``synth``, maps the flops with
``dfflibmap`` and the logic with ``abc`` to the kit's
``sg13g2_stdcell_typ_1p20V_25C.lib``, ties constants with sg13g2_tiehi and
sg13g2_tielo, and must pass ``check -assert``. The netlist has 246 cells, 77
of them sg13g2_dfrbpq_1. ``benches/logic/reset_bench.sv`` simulates it in
Icarus with the kit's cell and primitive models.

Both clocks run from the start, clk_div at 125 MHz on its own enable. en is
low from 1 ns for almost five reference cycles and then rises. From the
first reference cycle of the reset until 64 cycles after en rises, every
output bit (trim_coarse, trim_fine, code and done, 39 bits) is sampled at
each falling ref_clk, 69 samples in all.
``unknown_outputs`` is the number of bits that were ever X or Z. A run in
which every output is known but done never rises stops with an error,
because such a netlist shows nothing after reset.

The kit's flip-flop models clock their primitives through the delayed
signals of ``$setuphold`` and ``$recrem``. Icarus 13 makes these signals
copies of the pins, with or without ``-gspecify``, and runs no timing check,
so the notifiers never change and the models act as zero-delay cells. The
benches compile without ``-gspecify``. Icarus prints 68 "sorry" messages for ifnone
on edge-sensitive paths, which only drop zero path delays. A simulator that
left the delayed signals undriven would show every flop unknown, and the
test would fail.

Planted fault
-------------

``tests/faults/window_gap_equality.patch`` makes the window generator end
the gap on a count equal to 7 instead of at least 7. Normal operation is
unchanged, but from a random state a gap count above 7 runs on until the
counter wraps. On a scratch copy of 6b672d0 with the patch applied, the bench
printed ``failures = 2``, both in ``random_start`` (two trials with a gap over
its length).

Other slips were tried on scratch copies of 6b672d0, not kept, each caught by
the case named.

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures
     - Case
   * - Window end compared for equality
     - 2
     - ``random_start``
   * - Window end compared against the synchronised win_long instead of the
       latched length
     - 7
     - ``win_long_switch``
   * - ref_clk not gated by en
     - 1
     - ``quiet_disabled`` (ref_clk_gated, 128 changes)
   * - One flop in every synchroniser
     - 2
     - ``win_long_switch``
   * - Gap of four cycles
     - 43
     - ``code_in_gap_15mhz`` (every code lands in the next window),
       ``win_long_switch`` and the 15 MHz code cases

Results
-------

From ``signoff sim signoff/ring_monitor.toml logic --corner tt`` and
``signoff sim signoff/ring_monitor.toml logic_reset --corner tt`` (``make
logic`` and ``make logic_reset`` at 6b672d0), with CPU time as user plus
system time of the whole command. Earlier runs of the bench took 9.5 s and,
on a busier machine, 12.6 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - CPU time
   * - ``logic.failures``
     - 0
     - 0
     - 7.7 s
   * - ``logic_reset.unknown_outputs``
     - 0
     - 0
     - 1.5 s

Every code in the code cases came out exactly on the prediction (12, 6144,
100 and 51200). At 15 MHz the latest code landed on the seventh of the eight
gap cycles, so the gap keeps one reference cycle at the slowest clk_div, and
four cycles at 125 MHz. In ``win_long_switch`` the 24 windows were 11 long
and 13 short. From a random start the code was right from cycle 8223 at the
latest, against the bound of 8248. In the reset test the netlist gave code
100 after its second window.

Neither bench covers timing or metastability, since both are zero-delay. The
reset test uses the typical Liberty only and no SDF, and its netlist is
Yosys's own, not the OpenROAD flow's.
