Ageing pair
===========

The ageing mode reads ring A, the monitor's own ring, against a reference
ring B that is powered only while a ratio is read, so that it stays fresh.
The logic counts ring A's divided clock over 16 or 8192 cycles of ring B's.
Both rings share the supply, the temperature and the trim lines, so the ratio
fA/fB sits near 1 and falls as ring A ages.

Reference ring
--------------

``analog/ring_reference.sp`` holds ring B: a supply switch driven by ``off``,
a second supply filter, ring_core B and divider B, joined exactly as ring A
is in ``ring_monitor_analog``. Ring A's own switch has ``off`` at VSS, so the
two rings see the same header in series with the same filter. Ring B is a
subcircuit of its own and only the pair benches and ``ratio`` include it,
because an idle second ring in every deck would cost about 2.4 times a time
step (review finding E3, ``doc/design_review.rst``).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - en
     - in
     - Ring B's enable, driven by the logic's ref_en
   * - off
     - in
     - High cuts ring B's supply and clamps its switched node to VSS; driven
       by the logic's ref_off
   * - c0 to c6, f0 to f14
     - in
     - Thermometer trim lines, shared with ring A
   * - clk_div
     - out
     - Ring B's divided clock, the logic's clk_div_b
   * - vdd, vss
     - supply
     - Supply and ground

Ring B is also drawn as a macro of its own, ``ring_reference``, by the
script that draws ring A's macro, with its off pin on the left edge above
the trim lines (``doc/layout.rst``, Reference macro). Its configuration,
``signoff/ring_reference.toml``, holds the assembled and extracted macro to
``reference_lowest_load``. The pair benches below still simulate ring B
from its extracted leaves.

Ratio mode
----------

The logic's pins of the mode are ``ratio`` (in, static, changed only while
en is low), ``clk_div_b`` (in), and ``ring_en``, ``ref_en`` and ``ref_off``
(out). ``doc/logic.rst`` (Ratio mode) gives their timing. In short:

- With ``ratio`` and ``en`` high, ``code`` is the count of ring A's clk_div
  edges over 16 or 8192 cycles of clk_div_b, as win_long selects, so the
  long-window code is 8192·fA/fB.
- When en rises, ref_off falls and ring B is powered. Both rings stay
  disabled while every trim line is forced high, so that every bottom plate
  of both arrays is grounded; the code is then driven, and one ref_clk cycle
  later ring_en and ref_en rise together, 75 to 150 ns after en at 20 MHz.
  Both rings start from the same state
  (``doc/failures/floating_plates_cold_start.rst``).
- The window domain runs on clk_div_b, with win_long sampled before the
  first window opens (E2), and the gap between ratio windows is 64 clk_div_b
  cycles, longer than the capture's latency into the ref_clk domain (F1).
- With ``ratio`` low the logic and the analog macro behave as before the mode
  was added: ring_en is en, ref_en is low and ref_off is high, so ring B's
  supply is cut and its switched node clamped.

The disabled current of the analog macro with the reference, both rings
disabled and ring B's supply cut, stays within the specification's 1 µA for
the analog blocks (row ``disabled_pair_current``, E1).

What the ratio cancels
----------------------

Without mismatch the two rings are the same circuit, started from the same
state, and the ratio is 1 to within the simulator's error. Process, supply
and temperature then cancel to first order, and so does the trim code,
because both arrays hang on the same lines.

What is left is the rings' mismatch, which drifts with supply and
temperature, because the threshold offsets weigh differently as gm/Id
changes. ``pair_drift`` reads one mismatch draw a run at 1.2 V and 27 C, at
the four ends of 1.08 to 1.32 V and -40 to 125 C, and at 1.2 V and 27 C
again. The budget is 0.3% for every draw (E4), three times the review's
estimated sigma. A change of ring A of less than about 0.3% can therefore be
told from a change of supply or temperature only when the ratio is read at
the supply and temperature of its baseline. The ratio at 1.2 V and 27 C
itself differs from 1 by the draw's offset: over the 30 draws of ``make
pair-drift`` at commit f7341a2 it ran from 0.9919 to 1.0114, with a sigma of
0.51% (``ratio_base`` in each run's log). Ageing is therefore read as the
fall of the ratio from the part's own baseline, never against 1.

The ratio does not cancel what ages ring B, which is powered only during a
read, nor a change of one ring's header or filter alone; the planted slip
``tests/faults/reference_header_doubled.patch`` draws ring B's header at
twice ring A's width and is caught by ``pair_ratio_typical``.

Resolution
----------

An 8192-cycle window resolves one count in 8192, 0.012% of the ratio. The
``pair_ageing`` row asks for a fall of more than ten counts (0.12%) from a
20 mV shift of ring A's ring-stage PMOS thresholds. Ring A's seven ring-stage
PMOS are found by their nets in the extracted netlist
(``benches/pair/ageing.py``) and shifted with ``alter`` of their delvto after
the fresh reading. The shift lives in the bench alone; ring B's frequency
moves by less than its own measurement error, which shows that the shift
reaches ring A only.

Results
-------

All figures below come from the whole ``.ci/run`` in a fresh clone of
commit e747702 with an empty HOME, on the extracted leaves with the clk_div load
cell as a schematic, unless a line names another run. The pair rows are in
``signoff/ring_monitor.toml``; their limits are the project's, from the
issue that added the pair.

.. list-table::
   :header-rows: 1

   * - Row (figure)
     - Limit
     - tt
     - ss
     - ff
   * - ``pair_ratio`` (``pair.ratio``), no mismatch
     - 0.9995 to 1.0005
     - 0.9999993
     - 1.0000688
     - 1.0000007
   * - ``pair_ratio_typical``, target of the planted slip
     - 0.9995 to 1.0005
     - 0.9999993
     -
     -
   * - ``reference_startup`` (``pair.t_start_b_ns``)
     - <= 40 ns
     - 3.82 ns
     - 5.95 ns
     - 2.20 ns
   * - ``pair_ageing`` (``pair_ageing.ratio_fall_pct``), 20 mV on ring A's PMOS
     - >= 0.12%
     - 2.347%
     - 2.685%
     - 1.952%
   * - ``pair_ageing.f_a_shift_pct`` (printed, no row)
     -
     - -2.350%
     - -2.686%
     - -1.957%
   * - ``pair_ageing.f_b_shift_pct`` (printed, no row)
     -
     - -0.003%
     - -0.001%
     - -0.006%
   * - ``pair_drift`` (``pair_drift.drift_pct``), five draws
     - <= 0.3% each
     - 0.016 to 0.070%
     -
     -
   * - ``ratio_count`` (``ratio.count_error``), 16-cycle window, code 64
     - -1 to 1 LSB
     - 0.00 (code 16, fA = fB = 184.4433 MHz)
     -
     -
   * - ``reference_idle_supply`` (``disabled_pair.vdd_ring_b_mv``), 1.32 V, 125 C
     - <= 50 mV
     -
     -
     - 4.66 mV
   * - ``disabled_pair_current`` (``disabled_pair.i_disabled_ua``), 1.32 V, 125 C
     - <= 1 uA
     -
     -
     - 0.551 uA
   * - ``model_ratio`` (``model.ratio_error``), ring A 1% slow, 8192 cycles
     - -1 to 1 LSB
     - 0.92
     - 0.92
     - 0.92

The planted slip ``tests/faults/reference_header_doubled.patch`` (ring B's
header at twice ring A's width) was caught by ``pair_ratio_typical`` in the
same run. ``ratio`` ran 16 windows of clk_div_b in 16.0006 cycles by the
transient's own frequencies and printed no code change inside a window
(``early_changes`` = 0).

``model_ratio`` is 0.92 at every corner. The model's ring A runs exactly 1%
slower than its ring B at each corner's own trimmed code (48, 19 and 86 at
tt, ss and ff, clk_div 49.38, 49.44 and 49.60 MHz), so 8110.08 is expected at
each, and both rings start on the same ref_clk edge, so the window holds the
same 8111 edges at every corner: one count above the ideal value, within the
window's quantisation of one clk_div edge (``doc/model.rst``, Ratio window).
It stands 0.08 LSB inside its limit, and a change of the start phase by a
fraction of a clk_div period could move it to -0.08.

The 30-draw record of ``make pair-drift`` at commit f7341a2 is in
``doc/pair_drift.rst``: the drift's sigma is 0.037 to 0.082% at the four
ends, the largest drift 0.163% (1.08 V, -40 C), and no draw exceeds 0.3%.
The review's estimate was a sigma of 0.085 to 0.097% (E4,
``doc/design_review.rst``).

``doc/cpu_time.rst`` gives each pair run's time in the same CI run; every
pair run stays under its 5 CPU-minutes and ``ratio`` under its 15.
