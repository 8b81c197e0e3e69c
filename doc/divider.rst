Tap buffer and divider
======================

Tap buffer
----------

A small inverter (NMOS 0.2/0.13 um, PMOS 0.4/0.2 um) reads node 1, and a
second one (0.3/0.13 um, 0.6/0.2 um) drives the divider's clock gate. Every
other ring node carries a copy of both inverters, with the copy's output left
open, so every node sees the same gate and Miller load of about 1.5 fF. The
first inverter switches at 0.595 V with a 1.2 V supply. The buffer runs on VDD
and not on VDD_RING.

Divider
-------

Two true-single-phase-clock stages divide by two each. A NAND2 of the tap and
en, followed by an inverter, gives the first stage its clock, and two
inverters after the first stage clock the second. Two more inverters drive
clk_div into one stdcell input, the sg13g2_buf_4 at the root of the routed
logic's clk_div tree (doc/flow.rst) in every bench.

With en low the clock gate holds both stage clocks low, each stage
precharges, a small NMOS clears each stage output, and clk_div rests low, so
no node is left to toggle. When en rises, the first clk_div edge follows the
first rising tap edge.

Stand-alone benches of the two blocks (scratch, driven by pulse sources
through kit inverters, not kept in the project) divided by exactly four from
80 to 550 MHz at tt, ss and ff, and at the crossings ss at -40 C and ff at
125 C and 1.08 V. At tt and 285 MHz the tap buffer drew 10.0 uA and the
divider 6.5 uA. In the project, ``span`` holds the divide ratio at codes 0
and 127 at every corner's own supply and temperature.

Layout
------

``layout/divider.tcl`` draws the divider in Magic with the kit's device
generators, and ``make layout`` writes ``build/layout/divider.gds``. Its own
configuration, ``signoff/divider.toml``, holds the kit's KLayout DRC, the LVS
match and the bench ``divider_alone``, in which the drawn core at code 0
drives the drawn divider.

The divider is one row of 20 columns at a 1.4 um pitch. A column is a PMOS
over an NMOS on one gate line, every device in the generator's orientation,
and the gate contacts face a channel of three Metal2 tracks between the two
rows. From left to right the columns are:

- the output buffer, clk_div then qbn;
- stage B in six columns: clear, feedback, clocked, output, evaluate and
  precharge;
- stage A's output buffer, ck2 then qan;
- stage A in the same six columns;
- the clock gate, ck1 then the NAND of clk and en;
- the enable inverter, enb.

Each stage's output leaves on its left to the next inverter, and its clock
comes in from the right on a Metal2 line over the PMOS row. enb runs over
the NMOS row and en over the ground rail, so that neither takes a channel
track. The narrow NMOS (0.15 and 0.2 um) are drawn by the generator as
dogbones, and ``layout/primitives.tcl`` places them by the dogbone's corner.

The cell is 39.66 x 6.00 um (x from -2.2 to 37.46, y from 0 to 6.0), 238 um2
(``divider.area_um2`` in the ``.ci/run`` of commit a134c62).
Its x origin is the core's, so clk lies directly under the core's tap pin at
x = 33.26 when the two share it. The row then starts near x = 8.9, and left of
it only the rails, en and clk_div run to the left edge, where the core has its
own en and supply pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Shape (um)
   * - clk
     - top
     - Metal2
     - x 33.11 to 33.41, y 5.7 to 6.0
   * - en
     - left
     - Metal2
     - x -2.2 to -1.6, y 0.15 to 0.45
   * - clk_div
     - left
     - Metal2
     - x -2.2 to -1.6, y 1.9 to 2.2
   * - vdd
     - left
     - Metal1
     - rail y 5.1 to 5.7 across the width, pin at x -2.2 to -1.6
   * - vss
     - left
     - Metal1
     - rail y 0 to 0.6 across the width, pin at x -2.2 to -1.6

Every inner net of the schematic is labelled in the top cell, so that the
extracted netlist keeps the names that ``disabled`` probes.

Dynamic nodes
~~~~~~~~~~~~~

Each stage keeps its dynamic nodes within five columns. The table gives
their wiring against the capacitance of the devices on them, at tt, 1.2 V
and 27 C.

.. list-table::
   :header-rows: 1

   * - Node
     - Wiring (fF)
     - Devices, en low (fF)
     - Devices, three static states (fF)
   * - xa, xb
     - 2.68
     - 0.95
     - 0.87 to 0.95
   * - ya, yb
     - 1.64
     - 1.57
     - 1.57 to 1.79
   * - qa
     - 3.72
     - 1.95
     - 1.91 to 2.21
   * - qb
     - 3.70
     - 1.95
     - 1.91 to 2.21

Both columns come from ``make divider-loads`` (``benches/design/node_loads.py``)
on ``build/extracted/divider.spice``, the capacitance-only netlist of
``signoff extract signoff/divider.toml divider``.

- Wiring is the sum of the extracted capacitors between the node and every
  other net. Of it, 1.14 fF is the coupling between xa and qa (and between xb
  and qb), whose links and tracks run side by side in the clocked and output
  columns.
- Devices is the sum of the PSP model's operating-point capacitances on the
  node: at each gate the intrinsic cgg and both overlaps, at each drain or
  source the intrinsic cdd or css, its overlap and its junction (cjd or cjs).
  The operating point is taken with en low, and again with en high and clk
  held low or high.

The divider's schematic carries no wire-load estimate, so nothing had to be
removed from it when the drawn divider replaced it in the benches.

Results
~~~~~~~

``signoff run signoff/divider.toml`` in the whole ``.ci/run`` of commit
a134c62 ended with SIGNOFF PASS: KLayout DRC clean, LVS match and 32.97 fF of
extracted wiring in the whole divider. Row ``divider_fastest_input`` at each
corner's own supply and temperature, in that run (tap rises 6 to 18 against
clk_div rises 2 to 5) and in the whole ``.ci/run`` of commit e8841c8, which
divides tap rises 5 to 17 by clk_div rises 2 to 5, the same twelve ring
periods, and stops at tap rise 18 (``doc/benches.rst``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Tap (MHz), a134c62
     - clk_div (MHz), a134c62
     - Ring periods per clk_div period (3.98 to 4.02), a134c62
     - Tap (MHz), e8841c8
     - clk_div (MHz), e8841c8
     - Ring periods per clk_div period, e8841c8
   * - tt, 1.2 V, 27 C
     - 269.71
     - 67.427
     - 4.000006
     - 269.69
     - 67.423
     - 3.999996
   * - ss, 1.08 V, 125 C
     - 161.31
     - 40.329
     - 4.000002
     - 161.29
     - 40.323
     - 3.999999
   * - ff, 1.32 V, -40 C
     - 417.32
     - 104.33
     - 4.000001
     - 417.30
     - 104.33
     - 4.000000

The ratio moved in its sixth decimal with the window, because the frequency
at code 0 still creeps up after enable and the two windows end at different
edges (``doc/failures/short_frequency_windows.rst``). Printed to four
significant digits, as ``doc/datasheet_rows.rst`` prints it, it is 4.000 in
both runs.

With the divider's layout key set in ``signoff/ring_monitor.toml``, one run
each of ``signoff sim signoff/ring_monitor.toml disabled --corner ff -j 1``
and ``signoff sim signoff/ring_monitor.toml span --corner ff -j 1`` gave the
figures below, against the last whole sign-off run with the divider's
schematic (commit e149358, four significant digits). The whole ``.ci/run``
of commit a134c62 then ran every bench at every corner on the drawn divider
and filter and met every row, with divide ratios of 4.0000 at codes 0 and
127 at tt, ss and ff (``doc/datasheet_rows.rst``).

.. list-table::
   :header-rows: 1

   * - Figure at ff
     - Divider schematic
     - Divider drawn
   * - ``i_disabled_ua``, 1.32 V, 125 C
     - 0.2878
     - 0.28755
   * - ``toggles``
     - 0
     - 0
   * - ``f_code0_mhz``, 1.32 V, -40 C
     - 417.3
     - 417.30
   * - ``div_ratio_code0``, 1.32 V, -40 C
     - 4
     - 3.999993
   * - ``div_ratio_code127``, 1.32 V, -40 C
     - 4
     - 3.999998
   * - ``f_code0_mhz``, 1.2 V, 27 C
     - 311.1
     - 311.06
   * - ``f_code127_mhz``, 1.2 V, 27 C
     - 174.1
     - 174.13
