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

Ratio mode
----------

The ratio mode reads ring A, the monitor's ring, against ring B, an identical
reference ring whose supply is cut while it is idle, so that it does not age.
With ``ratio`` and ``en`` high, ``code`` counts clk_div edges (ring A) over 16
or 8192 cycles of clk_div_b (ring B's divided clock), as win_long selects. A
long-window code near 8192 that falls over the life of the part is ring A's
ageing. code and done are read on ref_clk as in the monitor mode. With
``ratio`` low the logic counts, times and resets exactly as before the mode
was added, and ring_en is en itself.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - ratio
     - in
     - Static, changed only while en is low. High selects the ratio mode
   * - clk_div_b
     - in
     - Ring B's divided clock, 15 to 125 MHz like clk_div
   * - ring_en
     - out
     - Ring A's enable. en itself with ratio low, and with ratio high raised
       together with ref_en after the trim precondition
   * - ref_en
     - out
     - Ring B's enable, low unless ratio is high and the rings have started
   * - ref_off
     - out
     - Input ``off`` of ring B's supply switch, low only while en and ratio
       are both high

ref_off and the monitor mode's ring_en are combinational from en and ratio.
ring_en and ref_en fall with en at once in both modes.

Trim precondition
~~~~~~~~~~~~~~~~~

The bottom plates of the trim units that are off float behind their
switches, and the two rings come to a ratio read with different charge on
them (``doc/failures/floating_plates_cold_start.rst``). In the ratio mode
both rings are therefore started from the same state. When en rises, ring B
is powered (ref_off falls) and both rings stay disabled. trim_coarse and
trim_fine are all ones, so every unit is on and every bottom plate is
grounded through its switch, until the reference reset synchroniser
releases. The decoded code is driven from that gated ref_clk edge, and on the
next one ring_en and ref_en rise together. The code therefore stands for one
whole ref_clk cycle before the rings start, far longer than a trim line
takes to settle behind its standard cell. The timing needs no clock other
than the gated ref_clk and no path on a ring clock.

.. list-table::
   :header-rows: 1

   * - Step
     - Gated ref_clk edge after en rises
     - Time after en at 20 MHz
   * - Ring B powered, every trim line high
     - en rising
     - 0
   * - Code on the trim lines
     - Second
     - 25 to 100 ns (0.5 to 2 cycles)
   * - ring_en and ref_en rise
     - Third
     - 75 to 150 ns (1.5 to 3 cycles)

When en rises while ref_clk is high, the clock gate's runt edge counts as
the first edge if the reset synchroniser takes it. The shortest times are
for a runt that is taken, as in the zero-delay benches, and the longest for
one that is lost. With en low the trim lines carry the decoded code in both
modes.

The window generator, its reset synchroniser and the win_long synchroniser
form the window domain. A mux selected by ratio clocks that domain from the
gated ref_clk or from clk_div_b. ratio changes only while en is low, when the
gated ref_clk is held low and ring B is stopped with clk_div_b low, so the
plain mux never cuts or adds a clock pulse. The ring-A counter, the window
synchroniser into the clk_div domain and the capture into the ref_clk domain
are the same in both modes, and the capture stays on the gated ref_clk.

The window domain has a reset synchroniser of its own on the selected clock.
In the monitor mode it is asserted while en is low, and it releases on the
same ref_clk edge as the capture's. In the ratio mode it is asserted until
ring A's counter has left reset, so that a clk_div_b much faster than
clk_div cannot open the first window while the counter is still held. The
win_long synchroniser and the generator share that clock and that reset, so
the sampled win_long is valid before the first window opens, and a win_long
that is high before en rises makes the first window long in both modes.

The capture loads code up to three clk_div and three ref_clk cycles after a
window falls. That is 350 ns with clk_div at 15 MHz, and 467 ns with one
metastable cycle in each synchroniser. The monitor mode's gap of 8 cycles is
400 ns of ref_clk, but only 64 ns of clk_div_b at 125 MHz. The ratio pin
therefore selects a gap of 64 cycles, 512 ns at 125 MHz. The first gap after
reset has no code to wait for, so it is the short one in both modes, and the
first window opens on the third clock after the window reset is released.
This keeps the whole-circuit ratio run short.

The counter saturates at 65535. A long ratio window therefore reads ratios
fA/fB up to 8, far above the pair's own spread near 1.

Logic bench
-----------

``benches/logic/logic_bench.sv`` drives ref_clk at 20 MHz, and clk_div comes
from the ring model's clock (``model/ring_clock.sv``) at 15 or 125 MHz, the
stated bounds of the clk_div range. The bench has no corner and shares no
results with the model bench, so it uses these bounds and not a frequency
computed from the model. en rises 18.5 ns after a reference edge, so no
clk_div edge at the bench frequencies falls exactly on one. clk_div_b comes
from a second ring model clock. The two clocks are enabled by the logic's
own ring_en and ref_en, as the rings are on the chip, so in the ratio mode
both start only when the logic starts the rings, and clk_div_b stops
whenever en or ratio is low.

A sampler on the falling ref_clk sees every reference-domain net settled. It
measures each window and gap of the logic's own window register in reference
cycles, reads each code when the next window opens, and notes in which state
of the window every change of code or done happened. Each case prints its
misses and its number of checks, and the script adds the quiet count from the
dump. ``failures`` is the sum of all misses. A case that misses stays in the
list and counts.

In the ratio mode a second sampler keeps the same records on the falling
clk_div_b, in clk_div_b cycles, and each code is judged against clk_div's
frequency times the window length over clk_div_b's frequency. The two clocks
are unrelated, so a change of code or done is judged by the window at the
instant of the change.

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
   * - ``ratio_short_15_125mhz``, ``ratio_short_125_15mhz``
     - Ratio mode, 16-cycle windows, clk_div at 15 MHz and clk_div_b at
       125 MHz, and the reverse
     - 19 each: 6 codes within one count of 16 fA/fB (1.92 and 133.33), every
       window 16 cycles and every gap 64, no output change in a window
   * - ``ratio_long_15_125mhz``, ``ratio_long_124_125mhz``,
       ``ratio_long_15_15mhz``
     - Ratio mode, win_long high before en rises. clk_div at 15 MHz against
       clk_div_b at 125 MHz, and clk_div 1% below clk_div_b at 125 and at
       15 MHz (123.75 and 14.85 MHz)
     - 7 each: 2 codes within one count of 983.04, 8110.08 and 8110.08, both
       windows 8192 cycles from the first one on, every gap 64, no output
       change in a window
   * - ``ratio_code_in_gap_125mhz``, ``ratio_code_in_gap_15mhz``
     - Ratio mode, 16-cycle windows, clk_div alternating between 15 and
       60 MHz (clk_div_b at 125 MHz) or 15 and 20 MHz (clk_div_b at 15 MHz)
     - 12 landings each, with the window low at the instant of each
   * - ``ratio_round_trip``
     - Monitor mode at 15 MHz, ratio mode with clk_div at 125 MHz and
       clk_div_b at 15 MHz, monitor mode at 125 MHz, with ratio changed while
       en is low
     - 16: 2 codes in each mode (12, 133.33 and 100), ref_en and ref_off in
       all four states of en and ratio, and ref_en low during the
       precondition and high once the codes come
   * - ``precondition``
     - Every rise of en in the whole bench, judged by the mode in which en
       rose
     - 4 for each ratio start: trim lines all ones from en rising for at
       least 10 ns, then the code, held at least one reference period before
       ring_en and ref_en rise, ring_en and ref_en equal from the start to
       the fall of en, and with en low both low and the lines at the code.
       2 for each monitor period: ring_en equal to en, and the lines at the
       code throughout
   * - ``quiet_disabled``
     - en falls during a long window at 125 MHz, then 64 reference cycles
     - No change on any net of the design

The ``precondition`` case judges each time step in which en, ratio, the trim
inputs, the trim lines or the enables change, 1 ps after the change, when
the zero-delay logic has settled. A period runs from one rise of en to the
next. The 10 ns floor is the time for which the transistor check held every
line high (``doc/failures/floating_plates_cold_start.rst``).

The ratio cases hold the bounds of the timing. clk_div_b at 125 MHz gives
the shortest gap and the earliest first window, and clk_div at 15 MHz the
latest landing of a code. The long window with clk_div at 125 MHz and
clk_div_b at 15 MHz is left out, because 8192 times 125/15 is past the
counter's range. The random start and the win_long switch run in the monitor
mode alone.

The random start sets the registers by hierarchical assignment in the same
time step as en rises, before any clock edge. Its bound alone cannot tell an
equality compare from ``>=`` in the window generator, because the 13-bit
count wraps within 8192 cycles and the first right code still comes before
8248. The case therefore also checks that no gap lasts more than 8 cycles and
no window more than the length latched in the generator, which every state
meets when each terminal count is a lower bound. At 817dd27 the trials
started 17 times in reset, 4 times in a gap, once in a short window and twice
in a long one.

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
  an error after 600000 cycles. It runs 361984.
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
each flop bit must carry exactly one name. The list at 6b672d0 had 15
registers and 77 flop bits, the same registers that the bench once named by
hand. At c66d6fe it had 16 registers and 79 flop bits, with the window
domain's reset synchroniser added. At 817dd27 it has 18 registers and 81 flop
bits, with the first-gap flag and the ring enables' register, the same 81
flops that synthesis maps.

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
     - Register at c66d6fe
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
sg13g2_tielo, and must pass ``check -assert``. At 817dd27 the netlist has
283 cells, 81 of them sg13g2_dfrbpq_1. ``benches/logic/reset_bench.sv`` simulates it in
Icarus with the kit's cell and primitive models.

The clocks run from the start, clk_div at 125 MHz and clk_div_b at 100 MHz,
both on an enable of the bench's own and not on ring_en and ref_en, so that
they toggle through the reset. en is low from 1 ns for almost five reference
cycles and then rises, and the monitor mode runs for 64 reference cycles. en
then falls for five cycles, ratio rises while en is low, and the ratio mode
runs for 64 cycles with the window domain on clk_div_b. From the first
reference cycle of the reset to the end, every output bit (trim_coarse,
trim_fine, code, done, ring_en, ref_en and ref_off, 42 bits) is sampled at each
falling ref_clk, 138 samples in all. ``unknown_outputs`` is the number of
bits that were ever X or Z. A run in which every output is known but done
does not rise in both modes stops with an error, because such a netlist
shows nothing after reset.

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
the gap on a count equal to its last value instead of at least it. Normal
operation is unchanged, but from a random state a gap count above 7 runs on
until the counter wraps. On a scratch copy of 6b672d0 with the patch applied,
the bench printed ``failures = 2``, both in ``random_start`` (two trials with
a gap over its length). On a scratch copy of c66d6fe, where the compare is
against the gap end that ratio selects, it printed ``failures = 1``, in
``random_start`` (one trial with a gap over its length). On a scratch copy
of 817dd27, with the ring enables' register added, it printed ``failures =
2``, in ``random_start`` (two trials with a gap over its length). The ratio
mode needs no fault of its own, because the slips below are caught by the
bench.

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

Slips of the ratio mode were tried in the same way on scratch copies of
c66d6fe.

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures
     - Case
   * - Ratio gap left at 8 cycles
     - 35
     - Every ratio code case, and ``ratio_code_in_gap_125mhz`` (4 of 8
       landings inside the next window)
   * - Clock select inputs swapped
     - 146
     - Every code case of both modes, ``random_start``
   * - ref_en not gated by en
     - 2
     - ``ratio_round_trip``
   * - ref_off equal to ref_en
     - 4
     - ``ratio_round_trip``
   * - win_long synchroniser left on the gated ref_clk and its reset
     - 1
     - ``ratio_long_124_125mhz`` (first window 16 cycles, code 16)

The last slip is the one that review finding E2 describes. With c66d6fe's
first gap of 64 cycles it was not caught, because the first window opened
late enough for a synchroniser on ref_clk. After the first gap was made the
short one, the slip was tried again on a scratch copy of cb9f37f, and the
bench printed ``failures = 1``.

Slips of the trim precondition were tried on scratch copies of 817dd27.
Each was caught by ``precondition`` alone unless another case is named.

.. list-table::
   :header-rows: 1

   * - Slip
     - Failures
   * - Trim lines never forced
     - 8, lines all ones for 0 ns at each ratio start
   * - Both enables raised with the code, on the reference reset's release
     - 8
   * - ring_en equal to en in both modes
     - 16
   * - ring_en raised with the code, ref_en one cycle later
     - 16
   * - Lines forced in the monitor mode too
     - 23
   * - ref_off the complement of ref_en, so ring B is powered only as it
       starts
     - 1, in ``ratio_round_trip``

The last slip leaves ``precondition`` clean, because that case does not
watch ref_off.

Results
-------

From ``signoff sim signoff/ring_monitor.toml logic --corner tt`` and
``signoff sim signoff/ring_monitor.toml logic_reset --corner tt`` (``make
logic`` and ``make logic_reset``) at 817dd27, with the trim precondition,
and with CPU time as user plus system time of the whole command.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Value
     - CPU time
   * - ``logic.failures``
     - 0
     - 0
     - 11.0 s
   * - ``logic_reset.unknown_outputs``
     - 0
     - 0
     - 1.6 s

The whole ``.ci/run`` in a fresh clone of commit e747702 gave 0 failures and
0 unknown outputs again, and the planted fault
``tests/faults/window_gap_equality.patch`` failed ``logic_bench`` there.

Every code in the monitor-mode code cases came out exactly on the prediction
(12, 6144, 100 and 51200). At 15 MHz the latest code landed on the seventh
of the eight gap cycles, so the gap keeps one reference cycle at the slowest
clk_div, and four cycles at 125 MHz. In ``win_long_switch`` the 24 windows
were 11 long and 13 short. From a random start the code was right from cycle
2555 at the latest, against the bound of 8248. At cb9f37f, with one register
fewer and so other random values, it was right from cycle 8223.

In the ratio mode the codes were 2 (once 1) against 1.92 (clk_div at 15 MHz,
clk_div_b at 125 MHz), 133 and 134 against 133.33 (the reverse), 983 against
983.04, and 8110 and 8111 against 8110.08 with clk_div 1% below clk_div_b at
both 125 and 15 MHz. Every long window was long from the first one on. With
clk_div_b at 125 MHz and clk_div at 15 MHz the latest code landed on gap
cycle 42 of 64 (336 ns), so the 64-cycle gap keeps about 175 ns. At cb9f37f,
where ring A started as en rose, it landed on cycle 40. With the 8-cycle gap
of the slip above, 4 of the 8 changes that the bench saw fell inside the next
window.

At every one of the 8 ratio starts the trim lines were all ones for 31.5 ns
from en rising, and the code stood for 50 ns before ring_en and ref_en rose
together, 81.5 ns after en. en rises 18.5 ns after a reference edge in the
bench, so the clock gate's runt edge is the first of the three. In the 36
monitor periods ring_en followed en and the lines carried the code
throughout. In the reset test the netlist gave code 100 in the monitor mode
and code 20 in the ratio mode (125 MHz counted over 16 cycles of 100 MHz).

Neither bench covers timing or metastability, since both are zero-delay. The
reset test uses the typical Liberty only and no SDF, and its netlist is
Yosys's own, not the OpenROAD flow's.
