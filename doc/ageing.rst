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
is in ``ring_monitor_analog``. Ring A's own switch has ``off`` at VSS. Ring B
is a subcircuit of its own and only the pair benches include it, because an
idle second ring in every deck would cost about 2.4 times a time step.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - en
     - in
     - Ring B's enable
   * - off
     - in
     - High cuts ring B's supply and clamps its switched node to VSS
   * - c0 to c6, f0 to f14
     - in
     - Thermometer trim lines, shared with ring A
   * - clk_div
     - out
     - Ring B's divided clock
   * - vdd, vss
     - supply
     - Supply and ground

Ratio mode
----------

The logic's ports and timing of the ratio mode (``ratio``, ``ref_en`` and
``ref_off``) are described with the logic and are not repeated here.

What the ratio cancels
----------------------

Without mismatch the two rings are the same circuit, and the ratio is 1
to within the simulator's error when both start from the same disabled
state. Process, supply and temperature then cancel to first order.

What is left is the rings' mismatch, which drifts with supply and
temperature. ``pair_drift`` reads one mismatch draw a run at 1.2 V and 27 C,
at the four ends of 1.08 to 1.32 V and -40 to 125 C, and at 1.2 V and 27 C
again. The budget is 0.3% for every draw. A change of ring A of less than
about 0.3% can therefore be told from a change of supply or temperature only
when the ratio is read at the supply and temperature of its baseline.

Ring B also starts from a clamped supply, while ring A starts from its
disabled state with its supply on. The bottom plates of the trim units that
are off float behind their switches. Under the nodes that rest high, ring A's
plates sit near 0 V and are pulled below ground on the first falling edge,
while ring B's start at 0 V under a node at 0 V and are lifted with it. The
two rings then load their nodes differently until leakage settles the
plates. ``pair`` prints this ratio as ``ratio_cold``, next to ``ratio`` from
the same disabled state, and the rows are held on ``ratio``.

Resolution
----------

A 8192-cycle window resolves one count in 8192, 0.012% of the ratio. The
``pair_ageing`` row asks for a fall of more than ten counts (0.12%) from a
20 mV shift of ring A's ring-stage PMOS thresholds.

Results
-------

All runs below were made on the extracted leaves, with the supply switch and
the clk_div load cell as schematics, from the decks of commit 1cbee1f unless
a later one is named.

.. list-table::
   :header-rows: 1

   * - Figure
     - Run
     - Value
   * - ``pair.ratio``, same disabled state
     - ``pair``, tt
     - 1.0000002
   * - ``pair.ratio_cold``, ring B from its clamped supply
     - ``pair``, tt
     - 0.99929 (-0.071%)
   * - ``pair.t_start_b_ns``
     - ``pair``, tt
     - 3.84 ns
   * - ``disabled_pair.i_disabled_ua``
     - ``disabled_pair``, ff, 1.32 V, 125 C
     - 0.587 uA
   * - ``disabled_pair.vdd_ring_b_mv``
     - ``disabled_pair``, ff, 1.32 V, 125 C
     - 0.385 mV
   * - ``pair_ageing.f_a_shift_pct``
     - ``pair_ageing``, tt
     - -2.350%
   * - ``pair_ageing.f_b_shift_pct``
     - ``pair_ageing``, tt
     - -0.003%
   * - ``pair_ageing.ratio_fall_pct``
     - ``pair_ageing``, tt
     - 2.347%

Ring A's seven ring-stage PMOS are found by their nets in the extracted
netlist (``benches/pair/ageing.py``) and shifted with ``alter`` after the
fresh reading. The shift lives in the bench alone.

Two mismatch draws of ``pair_drift`` at tt (``--samples 2``, decks of commit
5a5e909) gave the drifts below, in percent of the 1.2 V, 27 C ratio. Each run
read its first ratio again, to all ten printed digits, on its return to 1.2 V
and 27 C (``return_shift_pct`` = 0), so the draw made when the deck is parsed
is kept across alterparam, reset and the temperature changes.

.. list-table::
   :header-rows: 1

   * - Draw
     - Ratio at 1.2 V, 27 C
     - 1.08 V, -40 C
     - 1.08 V, 125 C
     - 1.32 V, -40 C
     - 1.32 V, 125 C
   * - 1
     - 0.990181
     - -0.115
     - -0.077
     - +0.087
     - +0.084
   * - 2
     - 0.996395
     - +0.002
     - -0.002
     - -0.002
     - -0.011

The 30-draw record is made by ``make pair-drift`` into ``doc/pair_drift.rst``,
which has not been run yet.

Not run yet: ``pair`` and ``pair_ageing`` at ss and ff.
