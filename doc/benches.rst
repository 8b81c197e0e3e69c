Benches
=======

Every bench is a plain ngspice deck on ``ring_monitor_analog``, which
``signoff`` runs at each corner. The benches of the drawn blocks (``core``,
``divider_alone``, ``filter_alone`` and the filter's noise run) join the
filter, core and divider through ``benches/common/blocks.inc`` instead, which
a deck includes after its own sources. ``switch_alone`` and the switch's
leakage run (``doc/supply_switch.rst``) place their blocks in the deck
itself, because the switch sits ahead of the filter. This note covers how the benches
measure the ring, how long their runs last and what they cost.

Frequency
---------

The frequency benches measure the ring through two control scripts in
``benches/common/``. ngspice runs a script as a command and finds it on its
sourcepath, which ``signoff`` points at the project root.

- ``run_to_rise NODE LEVEL RISES STEP STOP [VECTOR ...]`` runs the transient
  until NODE has crossed LEVEL rising RISES times, or until STOP. It saves
  NODE and the vectors listed, because a reset drops every earlier save.
- ``frequency NAME NODE LEVEL FIRST LAST`` measures the frequency between
  rising edges FIRST and LAST and prints it in MHz as NAME.

A failed ``meas`` keeps the value that its vector had, and the benches reuse
their vector names from run to run. ``frequency`` therefore clears both edges
before it measures, and prints NAME only when both were found in the run at
hand. Otherwise NAME is left at 0 and not printed. Every figure built on
frequencies (divide ratio, largest step and reversals, trimmed code and its
current, filter drop, falls) is printed only when all of them were measured.
A figure that is not printed fails its row. ``tests/cases/pulse_cut_short.sp``
shows this on a pulse train whose second run ends before its last edge
(``make test``).

Run length
----------

A frequency run stops at the last edge that it measures, so its length
follows the period at every corner and on the extracted core alike. STOP only
bounds a run whose ring does not start, at 25 ns an edge. That is twice the
slowest period on the schematic, near 12.5 ns at code 127 at ss (1.08 V,
125 C), and leaves 67% over a core 20% slower. The crossings run faster at
code 127 and 1.08 V: 112.2 MHz at ss and -40 C (``signoff sim
signoff/ring_monitor.toml span --corner ss --at temp=-40``) and 119.8 MHz at
ff and 125 C (``--corner ff --at temp=125 --at vdd=1.08``), both on the
schematic.

``span`` stops at tap rise 18. clk_div rises on every fourth tap rise from the
first, so its rise 5 follows tap rise 17 by the divider's delay and lies in
the run. ``core`` and ``macro`` measure the same window, rises 6 to 18, and
stop at the same edge. ``divider_alone`` divides tap rises 5 to 17 by clk_div
rises 2 to 5, which span the same twelve ring periods, and stops at tap rise
18.

At code 0 the ring's frequency still creeps up after enable, by 0.6e-4 to
2e-4 from rises 5 to 9 to rises 9 to 17. A figure printed to four digits
moves with it where it lies near a rounding edge, as ``core`` does at ss
(232.956 MHz). The windows behind absolute frequencies, trim steps, matching
and the filter drop therefore stay where they are, and shorter ones were
dropped (``doc/failures/short_frequency_windows.rst``). A window was shortened only
where its figure does not follow the creep. ``divider_alone`` divides two
windows over the same edges, and ``supply_sweep`` measures rises 3 to 7 at
each step, because its figure counts steps in which the frequency fails to
rise, and each 60 mV step raises it by several percent.

``startup_enable`` raises enable after 20 ns, because the operating point is
already the disabled state, and ends 30 ns later, half again the 20 ns limit,
so a start-up up to 30 ns is still measured and fails its row.
``startup_supply`` ends 40 ns after its trigger. Its ring runs through most
of the 1 us ramp and its figure depends on the ring's phase at the trigger,
so neither the ramp nor its step can change, and the 40 ns are 4% of the
run.

``counting`` raises enable at 50 ns, 10 ns before a reference edge as at
100 ns before. It stops 1 ns after the first fall of ref_clk once done has
risen, where ``benches/counting.py`` reads the first code (near 1236 ns at
tt, against 1270 ns when it ran 60 ns past done), and gives up at 2.5 us.
The stop time is computed in the control block, because the count error
follows any change to the netlist, down to how the reference period is
written (``doc/failures/counting_step_grid.rst``).

``benches/common/logic.inc`` carries the ratio-mode pins of the logic as
plain nodes, ``ratio`` and ``clk_div_b_buffered`` in and ``ref_off`` and
``ref_en`` out (``doc/logic.rst``, Ratio mode). ``counting`` ties the two
inputs low, so the logic runs in the monitor mode, and leaves the two outputs
unloaded. On commit ca2754b, which added them, ``signoff sim
signoff/ring_monitor.toml counting --corner tt -j 1`` read the same first
code as before, 37, with a count_error of 0.11 against -0.12 in the
clean-clone run of e8841c8. The difference is the ring's own frequency,
184.47 MHz against about 185.6 MHz, because the netlist now holds ring A's
supply switch (the model bench's transistors gave 184.49 MHz at code 64 on
the same netlist). The run took 507 s of wall time.

The logic's ring A enable, ``ring_en``, is a plain output node of the same
file. ``counting`` leaves it unloaded and drives the analog ring's ``en``
from the pin, as before. In the monitor mode ring_en is en itself
(``doc/logic.rst``, Ratio mode). On commit f045516 the same command read a
first code of 37 with a count_error of 0.1064 (0.11), in 603 s of wall time
and 602 s of CPU time.

``trimmed`` measures code 0 first. Each later code comes from a straight line
in period through the closest codes above and at or below 200 MHz, or, until
both are known, through the last two codes run. After code 0 alone the
period is taken to grow by 0.7% of its code-0 value per code, as it does at
tt. The search ends when two adjacent codes bracket 200 MHz, which took three
runs at tt and four at ss and ff, against five, five and four when codes 0
and 127 came first. Every run starts from a reset, so the trimmed code's run,
and with it the trimmed frequency and the current, is the same whichever
codes ran before. ``tests/test_trimmed.py`` runs the deck's search on a
stand-in tap whose period is linear in code.

Pair benches
------------

The benches of the ageing pair (``doc/ageing.rst``) include ring A through
``benches/common/dut.inc`` and ring B through
``benches/common/reference.inc``, on the same four extracted leaves.
``benches/common/pair_sources.inc`` drives a ratio read as the logic does:
ring B's switch turns on at 1 ns, every trim line is high until 6 ns
(``benches/common/trim_lines_ratio.inc``), the code follows, and both enables
rise together at 11 ns, each through 2.5 kohm like a stdcell's output.
``benches/common/ratio`` measures both taps' frequencies over the same
rising edges and prints their ratio.

- ``pair``: the ratio without mismatch, then ring B's start-up from its
  clamped supply, with the enable raised with the switch and no
  precondition, the hardest case for the switched supply.
- ``pair_ageing`` (``benches/pair/ageing.py``): the fresh ratio, then the
  same read after ``alter`` of delvto by 20 mV on ring A's seven ring-stage
  PMOS, found by their nets in the extracted netlist.
- ``pair_drift``: one mismatch draw a run, read at 1.2 V and 27 C, at the
  four supply and temperature ends and at 1.2 V and 27 C again. Ring B's
  switch is on from the operating point here
  (``doc/failures/cold_reference_operating_point.rst``).
- ``disabled_pair``: ring A runs and is disabled, with ring B's supply cut,
  and the macro's current and ring B's switched supply are read.
- ``ratio``: the whole circuit in ratio mode, ring A, ring B and the logic
  in d_cosim, with ring_en, ref_en and ref_off from the logic. It stops, as
  ``counting`` does, on the first reference fall after done, and
  ``benches/ratio.py`` compares the first code with 16 fA/fB from the
  transient's own frequencies over the same window.

Time step
---------

.. list-table::
   :header-rows: 1

   * - Maximum step
     - Benches
   * - 10 ps
     - ``span``, ``trim_steps``, ``trimmed``, whose figures rest on the
       absolute frequency
   * - 20 ps
     - ``matching``, ``supply_sweep``, ``filter``, ``startup_supply``,
       ``counting``
   * - 50 ps
     - ``startup_enable``, ``disabled``

Most benches run at their maximum step nearly throughout (``core`` at tt
made 10,016 points in 100 ns at 10 ps), so a run's cost follows its
simulated time. The cuts above shorten that alone and leave every step as it
was.

At 20 ps the ring runs about 0.13% slow. At tt (``signoff sim``) this moved
the matching sigma over mean from 0.3373% to 0.3368%, the filter drop from
3.806 to 3.805 mV, and left supply_sweep without a fall. ``startup_supply``
keeps 20 ps because its ring runs through most of the ramp, and a coarser
step shifts its phase at the trigger by up to half a period. ``counting`` is
slower at 50 ps than at 20 ps.

Solver
------

Every transient bench except ``counting`` includes
``benches/common/solver.inc``, which selects KLU in place of Sparse 1.3
(``.option klu``). Method, tolerances and steps stay as they were. Where a
bench's steps are all at its maximum step, the two solvers give the same
figures to the eleven digits that ngspice prints: ``core`` at ss (1.2 V,
27 C) gave 232.9558801 MHz in 32.0 s with KLU and 40.2 s without, and
``span`` at tt gave the same five figures in 64.7 s a run against 80.9 s.

``counting`` stays on Sparse 1.3. Its window reaches the logic at analog time
points, so its count error follows the step grid, and with KLU it moved by
1e-4 LSB at ff (``doc/failures/counting_step_grid.rst``). KLU breaks
``.noise``, so the filter's noise run goes without it, as does
``filter_alone``, an AC run of 3 s.

CPU time
--------

CI's clean-clone run of a134c62 spent 131 CPU-minutes over all
configurations and faults (``doc/cpu_time.rst``). The table gives every bench
that changed at each corner that CI runs it, with the figures of its rows
as recorded from that run (``doc/datasheet_rows.rst``) and after the changes,
and its CPU time over all its runs at that corner.

- CI: the clean-clone run, eight runs side by side.
- Before: the decks of c1c3e16 alone on this machine, where they were run.
- Cut: the shorter run or search alone, still on Sparse 1.3.
- After: the decks as committed, with KLU where they include
  ``benches/common/solver.inc``.

Every local run is ``signoff sim CONFIG BENCH --corner CORNER --out
build/ct/NAME`` (``-j 1`` where a corner has several runs), with at most one
other run of this project beside it, on a machine shared with other work, so the times
hold to perhaps 15%. Before, Cut and After ran on the tree of c1c3e16 with
the changes of this note, committed or not, and After's figures were read from
the same runs. Where a row gives several runs at a corner (start-up at three
temperatures) the figure is the worst, as in the datasheet.

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Recorded
     - After
     - CI (s)
     - Before (s)
     - Cut (s)
     - After (s)
   * - ``counting``
     - tt
     - -0.1187
     - -0.1187
     - 496
     - 
     - 470
     - 470
   * - ``counting``
     - ss
     - 0.4869
     - 0.4869
     - 372
     - 
     - 374
     - 374
   * - ``counting``
     - ff
     - -0.4695
     - -0.4695
     - 727
     - 728
     - 720
     - 720
   * - ``startup_supply``
     - tt
     - 10.91
     - 10.91
     - 479
     - 
     - 
     - 427
   * - ``startup_supply``
     - ss
     - 16.72
     - 16.72
     - 521
     - 
     - 
     - 491
   * - ``startup_supply``
     - ff
     - 12.79
     - 12.79
     - 479
     - 
     - 
     - 429
   * - ``span``
     - tt
     - 269.7, 143.3, 4, 4
     - same
     - 221
     - 162
     - 
     - 129
   * - ``span``
     - ss
     - 233, 117.8, 161.3, 4, 4
     - same
     - 281
     - 
     - 
     - 207
   * - ``span``
     - ff
     - 311.1, 174.1, 417.3, 4, 4
     - same
     - 181
     - 
     - 
     - 121
   * - ``trim_steps``
     - tt
     - 0.8465, 0
     - same
     - 561
     - 
     - 
     - 483
   * - ``matching`` (30 samples)
     - tt
     - 0.003586
     - 0.003586
     - 412
     - 
     - 
     - 357
   * - ``trimmed``
     - tt
     - 199.8, 104.8
     - same
     - 167
     - 102
     - 67
     - 64
   * - ``trimmed``
     - ss
     - 199.6
     - 199.6
     - 170
     - 116
     - 88
     - 80
   * - ``trimmed``
     - ff
     - 200.2
     - 200.2
     - 137
     - 85
     - 87
     - 67
   * - ``core``
     - tt
     - 269.7
     - 269.7
     - 102
     - 43
     - 28
     - 32
   * - ``core``
     - ss
     - 233
     - 233
     - 100
     - 43
     - 33
     - 35
   * - ``core``
     - ff
     - 311.1
     - 311.1
     - 101
     - 42
     - 25
     - 25
   * - ``divider_alone``
     - tt
     - 4
     - 4
     - 101
     - 43
     - 31
     - 30
   * - ``divider_alone``
     - ss
     - 4
     - 4
     - 129
     - 67
     - 49
     - 45
   * - ``divider_alone``
     - ff
     - 4
     - 4
     - 79
     - 32
     - 26
     - 21
   * - ``macro``
     - tt
     - 269.7
     - 269.7
     - 74
     - 
     - 
     - 32
   * - ``macro``
     - ss
     - 233
     - 233
     - 80
     - 
     - 
     - 37
   * - ``macro``
     - ff
     - 311.1
     - 311.1
     - 68
     - 
     - 
     - 24
   * - ``supply_sweep``
     - tt
     - 0
     - 0
     - 69
     - 71
     - 50
     - 42
   * - ``supply_sweep``
     - ss
     - 0
     - 0
     - 87
     - 92
     - 64
     - 61
   * - ``supply_sweep``
     - ff
     - 0
     - 0
     - 53
     - 54
     - 40
     - 32
   * - ``startup_enable``
     - tt
     - 10.05
     - 10.05
     - 23
     - 27
     - 21
     - 20
   * - ``startup_enable``
     - ss
     - 14.37
     - 14.37
     - 19
     - 22
     - 19
     - 18
   * - ``startup_enable``
     - ff
     - 7.464
     - 7.464
     - 31
     - 36
     - 29
     - 23
   * - ``filter``
     - tt
     - 4.314, 0.268
     - same
     - 28
     - 32
     - 
     - 26
   * - ``filter``
     - ss
     - 2.421, 0.3065
     - same
     - 40
     - 
     - 
     - 37
   * - ``filter``
     - ff
     - 7.101, 0.2311
     - same
     - 21
     - 
     - 
     - 20
   * - ``disabled``
     - tt
     - 0
     - 0
     - 36
     - 74
     - 
     - 65
   * - ``disabled``
     - ss
     - 0
     - 0
     - 32
     - 
     - 
     - 56
   * - ``disabled``
     - ff
     - 0.2876, 0
     - 0.2876, 0
     - 84
     - 
     - 
     - 71
   * - ``filter_alone``
     - tt
     - 0.2613
     - 0.2613
     - 5
     - 3
     - 
     - 3
   * - ``filter_alone``
     - ss
     - 0.2999
     - 0.2999
     - 4
     - 3
     - 
     - 4
   * - ``filter_alone``
     - ff
     - 0.2247
     - 0.2247
     - 4
     - 3
     - 
     - 3

The whole ``.ci/run`` in a fresh clone of commit e8841c8, with every change
above, took 18.8 minutes on 8 cores against 16.9 minutes for a134c62, and
its runs 123.6 CPU-minutes against 122.2 (``doc/cpu_time.rst``). Under
full load the cuts saved about 560 s: ``trimmed`` 474 to 332 s,
``core`` 303 to 193 s, ``divider_alone`` 309 to 205 s, ``startup_supply``
1480 to 1383 s, ``supply_sweep`` 209 to 144 s. Two benches took more: the
model bench 619 s against 306 s, since it now runs the AC load of the
extracted array besides its ring transients (``doc/model.rst``), and
``counting`` 1801 s against 1595 s, although its deck changed only in
stopping 34 ns earlier, which points at the load of the machine rather than
the deck. The longest single runs were ``counting`` at ff (830 s),
``trim_steps`` at tt (578 s) and ``counting`` at ss (418 s). On a machine
2.3 times slower under full load, the first alone would take 32 minutes and
the whole run about 43, beyond the 30-minute aim. ``counting`` keeps its
length because its window, its reset and the edge at which it reads the
code make its row, and both the solver and the step grid move its count
error (``doc/failures/counting_step_grid.rst``). ``startup_supply`` keeps its
1 us ramp and 20 ps step, and ``trim_steps`` its windows
(``doc/failures/short_frequency_windows.rst``).

Two pairs were run back to back for the solver alone: ``startup_supply``
at tt and 27 C took 186 s on Sparse 1.3 and 141 s with KLU, both at
9.5723 ns. ``filter`` at tt took 32 s and 26 s,
both at 4.314 mV and 0.2680 ns. ``span`` at tt made 81 s for its one run of
the recorded deck, so Before counts the corner's two runs at 162 s.

The filter's noise run (``make filter-noise``) gave the same four figures to
all printed digits on both decks, among them a noise ratio of 0.99999985682.

An earlier cut (commit 6e6d7b6, on the schematic) set the time steps above and
stopped every frequency run at its last edge, which took the benches at tt
from 2836 to 1641 s.

Cold runs
---------

On the extracted core every bench at -40 C ran four to six times longer than
at 27 C, with the same number of time points. In the first clean-clone run
with the drawn core, ``startup_supply`` at ss and -40 C alone took 971 s and
set the wall time of the whole sign-off. The bottom plate of a trim unit that
is switched off floats behind its switch, and at -40 C its only path is a
leakage so small that the matrix is badly conditioned, so each time step
takes many Newton iterations.

``benches/common/conditioning.inc`` puts a 1 Tohm shunt from every node to
ground (``.option rshunt=1e12``), which draws at most 1.3 pA a node. Every
bench includes it except ``disabled``, which measures leakage down to 0.4 nA
at the cold crossing. On that ``startup_supply`` deck (scratch copy of the
run folder, ss, 1.08 V, -40 C, one thread):

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU time
     - t_start_ns
   * - Without the shunt
     - 1201 s
     - 12.7206
   * - With the shunt
     - 243 s
     - 12.7200

The model bench's decks include the same file (``doc/model.rst``).
