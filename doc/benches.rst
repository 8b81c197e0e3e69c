Benches
=======

Every bench is a plain ngspice deck on ``ring_monitor_analog``, which
``signoff`` runs at each corner. This note covers how the benches measure the
ring, how long their runs last and what they cost.

Frequency
---------

Six benches measure the ring through two control scripts in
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
the run.

The start-up benches end 40 ns after their trigger, twice the 20 ns limit.
``startup_enable`` raises enable after 20 ns, because the operating point is
already the disabled state. ``counting`` raises enable at 50 ns, 10 ns before
a reference edge as at 100 ns before, and stops 60 ns after done rises, when
the reference has sampled the first code. It gives up at 2.5 us.

``trimmed`` measures codes 0 and 127, and then each code that a straight line
through the periods of the closest codes above and below 200 MHz gives. The
period is close to linear in code, so two more runs usually bracket 200 MHz,
against seven for a bisection and one to repeat the trimmed code. The
current comes from the run that measured the trimmed code.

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

At 20 ps the ring runs about 0.13% slow. At tt (``signoff sim``) this moved
the matching sigma over mean from 0.3373% to 0.3368%, the filter drop from
3.806 to 3.805 mV, and left supply_sweep without a fall. ``startup_supply``
keeps 20 ps because its ring runs through most of the ramp, and a coarser
step shifts its phase at the trigger by up to half a period. ``counting`` is
slower at 50 ps than at 20 ps.

CPU time
--------

CPU time of one bench at one corner, with every run on one thread, before
and after the changes above (``signoff sim signoff/ring_monitor.toml BENCH
--corner CORNER -j 1``, schematic). The start-up benches ran their three temperatures two at a time (``-j 2``).
Before is the first cut's decks (commit 6e6d7b6).

.. list-table::
   :header-rows: 1

   * - Bench
     - Corner
     - Before (s)
     - After (s)
   * - ``span``
     - tt
     - 209
     - 118
   * - ``trim_steps``
     - tt
     - 525
     - 375
   * - ``matching`` (30 samples)
     - tt
     - 641
     - 281
   * - ``trimmed``
     - tt
     - 216
     - 57
   * - ``supply_sweep``
     - tt
     - 223
     - 46
   * - ``filter``
     - tt
     - 66
     - 19
   * - ``startup_enable`` (three temperatures)
     - tt
     - 63
     - 30
   * - ``startup_supply`` (three temperatures)
     - tt
     - 407
     - 340
   * - ``counting``
     - tt
     - 487
     - 375
   * - ``counting``
     - ss
     - 322
     - 285
   * - All of the above at tt
     - tt
     - 2836
     - 1641

We measured these on a machine shared with other runs, so they hold to
perhaps 10%. They are on the schematic, before the core was drawn.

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
