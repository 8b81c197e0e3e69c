Layout
======

Every analog block is drawn by a Magic script under ``layout/``, run by
``make layout`` with the kit's magicrc and its device generators:

.. list-table::
   :header-rows: 1

   * - Cell
     - Script
     - Size (um)
     - Its own configuration
     - Note
   * - ``ring_core``
     - ``layout/ring_core.tcl``
     - 81.0 x 67.3
     - ``signoff/ring_core.toml``
     - this note
   * - ``divider``
     - ``layout/divider.tcl``
     - 39.7 x 6.0
     - ``signoff/divider.toml``
     - ``doc/divider.rst``
   * - ``supply_filter``
     - ``layout/supply_filter.tcl``
     - 72.4 x 62.4
     - ``signoff/supply_filter.toml``
     - ``doc/supply_filter.rst``
   * - ``supply_switch``
     - ``layout/supply_switch.tcl``
     - 15.06 x 8.23
     - ``signoff/supply_switch.toml``
     - this note, ``doc/supply_switch.rst``
   * - ``ring_monitor_analog``
     - ``layout/ring_monitor_analog.tcl``
     - 163.4 x 77.5
     - ``signoff/ring_monitor_analog.toml``
     - this note
   * - ``ring_reference``
     - ``layout/ring_reference.tcl``
     - 163.4 x 77.5
     - ``signoff/ring_reference.toml``
     - this note, ``doc/ageing.rst``

The shared drawing procedures (rectangles, via stacks, pins, devices and
inverters) are in ``layout/primitives.tcl``. Each script sets its own
``device_prefix``, so device instances keep apart when the macro reads the
leaves together. The generator names a device cell by its parameters, so the
core and the divider share the cells of their common sizes, which are the
same shapes. The GDS, the LEF and the extracted netlists stay in ``build/``
and are never committed. ``make figures`` renders the pictures
(``layout/render.py``, KLayout's Python on the GDS).

Analog macro
------------

``ring_monitor_analog`` places the four drawn leaves and draws only the
straps between them and the ports. Its script sets the macro's name and how
the switch's gate is wired, and sources ``layout/analog_macro.tcl``, which
draws the macro. Ring B's macro, ``ring_reference``, is drawn by the same
file (Reference macro, below). The leaves are read from their own GDS in
read-only mode, so each goes out exactly as it came in, the filter's EXTBlock
included. Magic writes the macro's GDS and its LEF
(``build/layout/ring_monitor_analog.lef``, ``lef write -hide``: pins and
obstructions, class BLOCK).

.. image:: figures/ring_monitor_analog.png

Floorplan
~~~~~~~~~

The macro is 163.4 x 77.5 um, 12,658 um2 (``ring_monitor_analog.area_um2``
in the whole ``.ci/run`` of commit 4abdc19), against the budget of 0.02 mm2. It uses the core's axes:

- the core at the origin, x -2.2 to 78.8 um and y -19.2 to 48.1 um;
- the divider 1 um under the core, with its clk directly under the core's tap
  (x 33.26 um), so the tap strap is 1 um of Metal2;
- the filter 6 um to the core's right, on the core's y axis, so its
  vdd_ring and vss pins face the core's rails of the same name;
- ring A's supply switch at x 81.0 um and y -2.0 um, right over the
  filter's pins, in the column that the filter's plates leave free above
  them. Its vdd_switched bus sits 1 um over the filter's vdd pin;
- a Metal1 ground band along the bottom edge, which the divider's rail abuts,
  with risers to the core's lower ground rail and to the filter's vss strap;
- two TopMetal1 supply bars over the whole height, vdd at x 76.2 to 80.9 um
  and vss at x 83.3 to 88.9 um, in the gap that the core's node straps
  (up to x 74.39 um) and the filter's top plates (from x 90.7 um) leave on
  TopMetal1;
- two tracks of 0.6 um above the trim lines. Ring B's off line runs on the
  upper one, a track clear of f14, and the height lets a TopMetal2 stripe
  of each net land on both bars at any placement (Power from the kit's
  grid, below). Ring A keeps the same outline, so that the two macros stack
  alike.

Each bar drops to its Metal1 net through a via field, Via1 to TopVia1 in
one stack. The vdd field (1.0 x 41.5 um, y 6.0 to 47.5 um) lies on the VDD
strap above the switch and holds 202 cuts on each of Via1 to Via4 and 49
TopVia1 cuts. The vss field (3.4 x 10.9 um) lies on the band's riser under
the filter's pins and holds 161 cuts a level and 52 TopVia1 cuts. The cuts
were counted with KLayout in both macros' GDS as built by ``make layout`` at
commit 666438a, and were the same at e636df8.

Ports
~~~~~

Signals enter on the left edge at the core's own pin heights, so the logic
sits to the macro's left. The supply pins are the two TopMetal1 bars, so
that the top's TopMetal2 stripes land on them, and TopMetal2 is left free
over the whole macro. Every other layer is obstruction in the LEF.
Coordinates are in the macro's own axes (origin at the core's, LEF origin
6.2, 28.2).

.. list-table::
   :header-rows: 1

   * - Port
     - Edge
     - Metal
     - Place (um)
     - LEF
   * - en
     - left
     - Metal2
     - y -7.3, 0.3 wide
     - input
   * - c0 to c6, f0 to f14
     - left
     - Metal4
     - y 35.215 to 47.815 at a 0.6 pitch, 0.3 wide
     - input
   * - clk_div
     - left
     - Metal2
     - y -24.15, 0.3 wide
     - output
   * - off (ring_reference only)
     - left
     - Metal4
     - y 49.015, 0.3 wide
     - input
   * - vdd
     - bottom to top
     - TopMetal1
     - x 76.2 to 80.9
     - power
   * - vss
     - bottom to top
     - TopMetal1
     - x 83.3 to 88.9
     - ground

Straps
~~~~~~

The extraction is capacitance only, so the straps' resistance is computed
from their drawn widths, at the high-resistance corner of Magic's extraction
file for the kit: Metal1 0.135 ohm/sq, Metal2 0.103 ohm/sq, 20 ohm a Via1 cut
and 22 ohm a diffusion contact. The ring's current stays on Metal1 between
the pins, the switch and the core, and leaves it only inside the switch. Each
length is counted to the far edge of the pin or rail that it meets, which
bounds it.

.. list-table::
   :header-rows: 1

   * - Strap
     - Drawn
     - Squares
     - Resistance
     - Drop at 150 uA
   * - VDD, the bar's via field to the switch's vdd bus
     - Metal1, 16.76 um wide, at most 43.37 um long
     - 2.6
     - 0.35 ohm
     - 0.05 mV
   * - Switch's vdd_switched bus to the filter's vdd pin
     - Metal1, 6.0 um wide over 4.86 um, and up to 4.2 um along the 1.2 um bus
     - 4.3
     - 0.58 ohm
     - 0.09 mV
   * - VDD_RING, filter to the core's rail
     - Metal1, 0.6 x 0.5 um, then 5.055 um wide over 5.5 um
     - 1.9
     - 0.26 ohm
     - 0.04 mV
   * - Ring ground, core's rail to the filter's vss and the band
     - Metal1, 0.6 um wide over 2.05 um, 4.4 um over 3.95 um, riser 11.4 um wide over 9.8 um
     - 5.2
     - 0.70 ohm
     - 0.11 mV

The bus's share is a bound: it takes the whole current along the 4.2 um of
the bus that lie past the strap, where only part of it flows. Inside the
leaves, the switch's wiring adds 1.2 ohm (below) and the filter's 0.40 ohm
(``doc/supply_filter.rst``). The whole path from the vdd bar's via field to the core's
VDD_RING rail, besides the header's channel and the rppd, is 2.8 ohm and
drops 0.42 mV at 150 uA. Every strap stays under the 1 mV budget. The ring's
own ground rail meets the core's lower rail only through single cuts at the
core's ends, so it has its own strap to the filter's vss.

The switch's gate and its clamp's source go to vss on one Metal2 run 0.3 um
wide, over the VDD_RING straps down to the ring's ground strap. Ring A's
header is always on, so the run carries only leakage (29 nA at ff, 1.32 V
and 125 C, ``doc/supply_switch.rst``).

The tap buffer and the divider draw little and are fed off the main path,
ahead of the switch: the core's vdd rail from the VDD strap down a Metal1
finger in the gap (1.15 um wide, 10.4 um long, 1.2 ohm), then on Metal2
(1.15 um wide, 10.9 um long, four Via1 cuts at each end, 11 ohm), and the
divider's rail from the core's vdd rail's left end (the rail itself is
0.6 um of Metal1 over 81 um, 18 ohm).

Signals: tap is one Metal2 run of 1 um; en reaches the core on Metal2 and the
divider through one Metal3 riser in the left margin; clk_div leaves the
divider's left edge on Metal2.

Power from the kit's grid
~~~~~~~~~~~~~~~~~~~~~~~~~

Both macros, ``ring_monitor_analog`` and ``ring_reference``, take their
supplies from the top's power grid through two TopMetal1 bars, which are their
supply pins in the LEF. Each bar runs the macro's full height, y -28.2 to
49.265 um in the core's axes, vdd at x 76.2 to 80.9 um and vss at x 83.3 to
88.9 um. This column is where the macro's TopMetal1 is free, between the
core's node straps (to x 74.39 um) and the filter's MIM top plates (from
x 90.7 um). TopMetal2 is left open over the whole macro, and every other
layer is obstructed.

The kit's grid runs TopMetal1 stripes up and TopMetal2 stripes across, each
net every 75.6 um. Its TopMetal1 stripes stop short of the macros'
obstructions, but its TopMetal2 stripes cross the macros, and a macro
77.465 um tall has a stripe of each net across its bars wherever it is
placed (below). The project's ``flow/pdn.tcl`` sources the platform's
script unchanged and adds three things:

- global connections of the macros' lowercase ``vdd`` and ``vss`` onto VDD
  and VSS, because the platform's patterns match only ``VDD`` and ``VSS``;
- a macro grid over both cells (``-grid_over_boundary``) that holds only the
  TopMetal1 to TopMetal2 connection;
- a stop (``PDN-9001``) when a macro supply pin is on no net.

After pdngen, ``flow/macro_supply_cuts.tcl`` counts the TopVia2 cuts on each
bar and stops (``PDN-9002``) when a pin has none.

``make macro-pdn`` runs ``flow/macro_pdn.tcl`` in OpenROAD on one thread and
keeps its log in ``build/macro_pdn/``. The floorplan is like the planned top.
Both macros are at R0, stacked with ``ring_monitor_analog`` at the bottom,
with their left edges at x 128.16 um, beside a logic strip of 100.8 um. The
core is 274.08 x 154.98 um, and the platform's 17.5 um margin is rounded up to
the site grid (die 309.6 x 192.78 um, 59,685 um2). Four inverters on four rows
stand in for the logic, whose own cells are not placed. At commit 94244e3 it printed:

.. list-table::
   :header-rows: 1

   * - Instance
     - Pin
     - Stripe height above the macro's bottom (um)
     - TopVia2 cuts
   * - ``ring_a`` (``ring_monitor_analog``)
     - vdd
     - 51.400
     - 2
   * - ``ring_a``
     - vss
     - 13.600
     - 2
   * - ``ring_b`` (``ring_reference``)
     - vdd
     - 49.535
     - 2
   * - ``ring_b``
     - vss
     - 11.735
     - 2

Each pin takes one stripe through one via of two cuts side by side. The
2.2 um stripe holds one row of cuts, and both bars are wide enough for two
columns.
``check_power_grid`` printed that all shapes are connected on VDD and on VSS.

Three failing cases were run once outside CI at commit 5d52202, on the
macros' first outline of 76.865 um, each from copies of the scripts in a
folder under ``build/``. The first was run again on the tree of commit
a9927ea, where ``flow/pdn.tcl`` sources the platform's script instead of a
copy of it, and stopped with the same ``PDN-9001``; ``make macro-pdn`` there
printed the same cuts and heights as at 94244e3. The first case is run as

::

    mkdir -p build/macro_pdn_unconnected
    sed '/pin_pattern {^vdd\$}/d; /pin_pattern {^vss\$}/d' flow/pdn.tcl \
        > build/macro_pdn_unconnected/pdn.tcl
    cd build/macro_pdn_unconnected && PLATFORM_DIR=$FLOW_HOME/platforms/ihp-sg13g2 \
        LAYOUT_DIR=$PWD/../layout PDN_TCL=pdn.tcl \
        openroad -no_init -threads 1 -exit ../../flow/macro_pdn.tcl

.. list-table::
   :header-rows: 1

   * - Change
     - pdngen and check_power_grid
     - Result, exit status 1 in each case
   * - The macros' two global connections removed
     - not reached
     - ``PDN-9001`` Macro supply pins on no net: ring_a/vdd, ring_a/vss,
       ring_b/vdd, ring_b/vss.
   * - The same, and the net check removed
     - warnings ``PDN-0231`` and ``PDN-0189`` for each pin, grid built, all
       shapes connected on both nets
     - ``PDN-9002`` on all four pins
   * - Both macros 13.1 um higher, in a core of 45 rows
     - ``PDN-0110`` No via inserted between TopMetal1 and TopMetal2, on VSS
       at three crossings, all shapes connected on both nets
     - ``PDN-9002`` on ``ring_a/vss``

The third case was a hazard of placement that only the count caught. A cut
needs 1.9 um of stripe over a bar (a 0.9 um cut and 0.5 um of TopMetal1 on
each side), so a usable stripe has its center at least 0.8 um inside the
macro's edge. The first outline left 75.27 um of the macro's height against
the 75.6 um pitch, so 0.34 um in every 75.6 um of placement height left one
macro without a cut on one net. The macros are now 0.6 um taller, which
leaves 75.87 um (``doc/failures/supply_bar_between_stripes.rst``).

``make macro-pdn-sweep`` runs the same session 379 times, with the stack
moved up in steps of 0.2 um over one pitch, in a core 20 rows taller, and
fails if any placement leaves a supply pin without a cut:

.. list-table::
   :header-rows: 1

   * - Outline
     - Run
     - Placements without a cut on every pin
   * - 163.4 x 76.865 um
     - the same sweep by hand on the layout of commit b89eb66, before the
       target existed
     - 6 of 379: shifts 11.6, 11.8 um (ring B's vss), 13.0 um (ring A's
       vss), 49.4, 49.6 um (ring B's vdd) and 50.8 um (ring A's vdd)
   * - 163.4 x 77.465 um
     - ``make macro-pdn-sweep`` at commit 94244e3
     - 0 of 379

The top's flow will still source ``flow/macro_supply_cuts.tcl`` after pdngen
(``POST_PDN_TCL``), because the count is the only check that sees a missing
cut.

The drop from each bar to the ring's rails is computed from the drawn widths
and the cut counts of the GDS, at the high-resistance corner of Magic's
extraction file: 20 ohm a Via1 to Via4 cut, 4 ohm a TopVia1 cut, 2.2 ohm a
TopVia2 cut, TopMetal1 0.021 ohm/sq and Metal1 0.135 ohm/sq. The vdd field
(x 79.5 to 80.5 um, y 6.0 to 47.5 um) stands on the Metal1 strap over the
switch, and the vss field (x 85.0 to 88.4 um, y -27.8 to -16.9 um) on the
ground band and the riser to the filter's vss strap. Each bar's share is a
bound for any placement. It takes the whole current from a stripe's cuts at
the bar's far end (0.95 um inside the macro's edge) to the field's far end,
74.75 um for vdd and 76.1 um for vss.

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
     - Resistance
     - Drop at 150 uA
   * - vdd, TopVia2 from the stripe
     - 2 cuts
     - 1.10 ohm
     - 0.17 mV
   * - vdd bar
     - TopMetal1, 4.7 um wide, up to 74.75 um, 15.9 squares
     - 0.33 ohm
     - 0.05 mV
   * - vdd field, Via1 to Via4
     - 202 cuts on each
     - 0.40 ohm
     - 0.06 mV
   * - vdd field, TopVia1
     - 49 cuts
     - 0.08 ohm
     - 0.01 mV
   * - vdd, field to the switch's vdd bus
     - Metal1, 16.76 um wide, from y 47.5 to 4.7 um, 2.6 squares
     - 0.34 ohm
     - 0.05 mV
   * - vss, TopVia2 from the stripe
     - 2 cuts
     - 1.10 ohm
     - 0.17 mV
   * - vss bar
     - TopMetal1, 5.6 um wide, up to 76.1 um, 13.6 squares
     - 0.29 ohm
     - 0.04 mV
   * - vss field, Via1 to Via4
     - 161 cuts on each
     - 0.50 ohm
     - 0.07 mV
   * - vss field, TopVia1
     - 52 cuts
     - 0.08 ohm
     - 0.01 mV

The field's Metal1 joins the straps of the table above. The vdd path then
runs on through the switch's bus, the switch, the filter and the VDD_RING
strap (2.44 ohm), and the vss path through the ring-ground strap (0.70 ohm).

.. list-table::
   :header-rows: 1

   * - Path
     - Resistance
     - Drop at 150 uA
   * - vdd bar to the core's VDD_RING rail
     - 3.59 ohm
     - 0.54 mV
   * - vss bar to the ring's ground rail
     - 1.57 ohm
     - 0.24 mV
   * - Both, from the bars
     - 5.16 ohm
     - 0.77 mV
   * - Both, with the grid's TopVia2 cuts
     - 7.36 ohm
     - 1.10 mV

Each rail stays under the 1 mV budget from its bar, and so do both together.
With the grid's two TopVia2 cuts on each bar, both together come to 1.10 mV,
over the budget. Those cuts are the largest single part, and they belong to
the top's grid, which must land a second stripe of each net on each macro,
or a wider one, to halve their share.

Leaves in the models configuration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff/ring_monitor.toml`` lists the four leaves (``ring_core``,
``divider``, ``supply_switch``, ``supply_filter``) with their layout keys,
and every bench still includes the analog top's schematic,
``analog/ring_monitor_analog.sp``, so every row is held on the four
extracted leaves. The macro itself is not listed there, for two reasons:

- a listed parent hides its children's layout, and the macro's netlist is
  flat, so the inner nets that the disabled bench probes by hierarchy
  (``xdut.xdivider.enb`` and the rest) would no longer exist;
- the straps carry no resistance in a capacitance-only extraction, and their
  capacitance is small against the leaves'. In the whole ``.ci/run`` of
  commit a134c62, before the switch, code 0 at 1.2 V and 27 C was 269.69,
  232.96 and 311.06 MHz at tt, ss and ff both on the extracted macro
  (``macro`` in ``signoff/ring_monitor_analog.toml``) and on the three
  extracted leaves without the straps (``span`` in
  ``signoff/ring_monitor.toml``). With the switch, at commit 8e9c3e6, the
  macro gave 268.08, 231.55 and 309.27 MHz, and ``span`` at ss alone
  231.55 MHz on the four leaves.

The macro's extraction at commit 8e9c3e6 holds 840.1 fF of wiring against
787.4 fF in the four leaves extracted alone (701.4, 33.0, 30.7 and 22.3 fF,
``CELL.wiring_fF``; the divider's from the run of commit a134c62, the others
from ``signoff run signoff/supply_switch.toml`` at commit 8e9c3e6), so the
straps and the leaves' coupling across the gaps add 52.7 fF.

The straps are therefore held by the macro's configuration alone: DRC, the
LVS match, the LEF and its row ``macro_lowest_load``. Its planted fault
(``tests/faults/macro_vdd_ring_on_vdd.patch``) draws the VDD finger in the
gap down over the VDD_RING strap, and the macro's lvs must fail.

Reference macro
~~~~~~~~~~~~~~~

``ring_reference`` is ring B drawn as a macro of its own. Its script,
``layout/ring_reference.tcl``, sources the same ``layout/analog_macro.tcl``
as ring A's, so the two macros have the same leaves in the same places, the
same straps, the same outline and the same pins, and differ only where the
switch's gate goes:

- in ring A the gate joins the clamp's source on the Metal2 run down to the
  ring's ground strap, so the header stays on;
- in ring B the clamp's source keeps that run, and the gate rises through a
  via stack to Metal4 at x 81.3 um, runs up beside the switch to the track
  above the trim lines, and along it to the ``off`` pin on the left edge.

.. image:: figures/ring_reference.png

Both GDS hold the leaves under the same cell names, read from the same leaf
files, so a top that merges both macros finds the same content under each
name.

``signoff/ring_reference.toml`` holds the macro to the kit's DRC, the LVS
match, its LEF and the row ``reference_lowest_load``. Its bench,
``reference_macro``, simulates the extracted macro at code 0 with the off
line held low through 2.5 kohm and en rising at 1 ns, and reads the tap's
frequency over 12 periods. Its planted fault
(``tests/faults/reference_off_via_short.patch``) stops the gate's via stack
at Metal3, under the Metal4 riser, and the macro's lvs must fail.

The pair benches of ``signoff/ring_monitor.toml`` go on listing the leaves
and including ``analog/ring_reference.sp``, because a listed parent hides its
children's layout. Ring B's straps are therefore held by its own
configuration alone, as ring A's are by the macro's.

Liberty views
-------------

``make macro-liberty`` writes a Liberty view of each analog macro at each of
the three corners into ``views/``, so that OpenSTA and the OpenROAD flow can
time the logic around them. A view holds the cell's area from the LEF's SIZE,
its pins and their directions, vdd and vss as power and ground pins, and the
capacitance of every input. The cell is ``dont_touch`` and ``dont_use``. It
has no timing arc, because clk_div is a free-running oscillator, and the
top's SDC puts a primary ``create_clock`` on it.

.. list-table::
   :header-rows: 1

   * - View
     - Corner
     - Models
   * - ``views/MACRO_typ_1p20V_25C.lib``
     - tt, 1.2 V, 27 C
     - mos_tt, res_typ, cap_typ
   * - ``views/MACRO_slow_1p08V_125C.lib``
     - ss, 1.08 V, 125 C
     - mos_ss, res_wcs, cap_wcs
   * - ``views/MACRO_fast_1p32V_m40C.lib``
     - ff, 1.32 V, -40 C
     - mos_ff, res_bcs, cap_bcs

The names follow the kit's stdcell libraries, which the flow reads beside
them. The typical view was measured at the project's 27 C, and its operating
conditions say so under the stdcell library's name of 25 C.

Measurement
~~~~~~~~~~~

``benches/liberty/pin_charge.py`` runs one ngspice deck a corner, on one
thread, on the macro's extracted netlist from ``signoff extract
signoff/MACRO.toml MACRO``, with the corner
libraries of the sign-off corners. Each input in turn is driven up and then
down by an ideal 100 ps ramp behind 2.5 kohm, the stdcell output resistance
of every bench, while every other input sits at 0 V. The trim lines are thus
measured with the ring stopped and code 0. They are static while the ring
runs, and a ratio read moves them before the rings start
(``doc/ageing.rst``). en comes last, and its rising edge starts the ring.

An input's capacitance is the charge that its ramp's source delivers until
the pin first comes within 1% of its level, over the pin's swing in that
time. A current-controlled source copies the ramp's current into a 1 pF
capacitor, so that the charge does not depend on the time step. Charge that
the macro moves into en afterwards, through gate overlap as the ring starts
or stops, is left out. At ff the divider's clock gate fires 0.6 ns after en
rises and moves 3% of en's charge. A view gives the larger of the two edges
as ``capacitance`` and both as ``rise_capacitance`` and
``fall_capacitance``.

The figures below are ``ring_monitor_analog``'s, the larger edge, in fF,
from the run of commit 94244e3 (``make macro-liberty``), which wrote the
views now committed. The first run, at commit 312a340 before the supply
bars and the taller outline, gave the same figures within 0.01 fF. In that run
the bench's three ngspice runs took 54.7 s of CPU time for ring A and
73.6 s for ring B. The two edges differ by at
most 0.23 fF.

.. list-table::
   :header-rows: 1

   * - Pin
     - tt
     - ss
     - ff
   * - ``en``
     - 20.41
     - 20.18
     - 20.76
   * - ``c0``
     - 59.94
     - 59.58
     - 60.34
   * - ``c1``
     - 70.89
     - 70.53
     - 71.29
   * - ``c2``
     - 70.39
     - 70.03
     - 70.79
   * - ``c3``
     - 65.44
     - 65.07
     - 65.84
   * - ``c4``
     - 69.33
     - 68.97
     - 69.73
   * - ``c5``
     - 68.76
     - 68.40
     - 69.16
   * - ``c6``
     - 63.03
     - 62.67
     - 63.43
   * - ``f0``
     - 34.52
     - 34.50
     - 34.55
   * - ``f1``
     - 33.26
     - 33.24
     - 33.28
   * - ``f2``
     - 33.35
     - 33.32
     - 33.37
   * - ``f3``
     - 33.44
     - 33.41
     - 33.46
   * - ``f4``
     - 33.53
     - 33.51
     - 33.55
   * - ``f5``
     - 33.62
     - 33.60
     - 33.65
   * - ``f6``
     - 33.73
     - 33.71
     - 33.76
   * - ``f7``
     - 34.22
     - 34.20
     - 34.25
   * - ``f8``
     - 34.32
     - 34.30
     - 34.34
   * - ``f9``
     - 34.41
     - 34.39
     - 34.43
   * - ``f10``
     - 34.30
     - 34.28
     - 34.33
   * - ``f11``
     - 34.61
     - 34.59
     - 34.64
   * - ``f12``
     - 34.72
     - 34.70
     - 34.74
   * - ``f13``
     - 34.86
     - 34.84
     - 34.88
   * - ``f14``
     - 18.21
     - 18.19
     - 18.24

Most of a trim line's capacitance is its wiring across the array. The
extracted capacitors on c0 add up to 54.0 fF and those on f7 to 34.1 fF, so
the switches' gates are a small part, and ss and ff move the trim lines'
figures by at most 0.7% from tt. en moves by up to 1.8%. f14, the line of
node 0's fifteenth fine sub-unit in row 9, carries the least wiring
(18.1 fF).

clk_div
~~~~~~~

clk_div gets a ``max_capacitance`` of 20 fF. The divider's last inverter
(0.6/0.2 um PMOS, 0.3/0.13 um NMOS) is sized for one stdcell input and a short
wire, and a pin without an arc has no slew, so nothing else would stop the
flow from hanging a clock tree on it. The bench loads clk_div with 20 fF
while en is high and measures its first edges from 20 to 80%:

.. list-table::
   :header-rows: 1

   * - Edge
     - tt
     - ss
     - ff
   * - Rising
     - 0.264 ns
     - 0.398 ns
     - 0.177 ns
   * - Falling
     - 0.183 ns
     - 0.308 ns
     - 0.122 ns

Reading the views
~~~~~~~~~~~~~~~~~

The target reads each view back and fails on any warning: OpenSTA through
``sta -no_init -no_splash -exit views/read_view.tcl``, and Yosys through
``yosys -p "read_liberty -lib VIEW"``. In the runs of 312a340 and 94244e3, OpenSTA 3.1.0
found the 24 signal pins of ``ring_monitor_analog`` in each view, and Yosys
0.69 imported one cell from each, neither with a warning. ``openroad`` read
the kit's technology and stdcell LEF, the macro's LEF and the three views
once by hand. Its only warning was on the obsolete ``NOWIREEXTENSIONATPIN``
line that Magic writes into the LEF.

Ring B
~~~~~~

``ring_reference`` has one more input, ``off``, the gate of its switch's
header, which is measured after the trim lines with en low and is allowed
10 ns to settle. In the run of commit 94244e3 its views read 247.6, 234.0
and 266.4 fF on off at tt, ss and ff, the header's 86 um of gate and the
Metal4 line across the macro. Every other input is within 0.01 fF of ring
A's, except f14, 20.4 fF against 18.2 fF, because the off line runs two
Metal4 tracks above it. With the off line on the next track, in the run of
commit b89eb66, f14 read 28.3 fF. OpenSTA found the 25 signal pins of
``ring_reference`` in each view, and Yosys imported one cell from each,
neither with a warning.

Supply switch
-------------

``layout/supply_switch.tcl`` draws ``supply_switch``, and ``signoff run
signoff/supply_switch.toml`` holds it to the kit's DRC, the LVS match and
the row ``switch_drop`` (``doc/supply_switch.rst``). The cell is
15.06 x 8.23 um, 123.9 um2 (``supply_switch.area_um2``).

.. image:: figures/supply_switch.png

The header's 20 fingers of 4.3/0.3 um stand in one row from Magic's
generator, with their gate contacts below the row. Their contact columns
alternate between the two supplies:

- the 11 even columns run up on Metal1 into the vdd bus, a Metal1 bar
  1.2 um tall over the well tie along the top;
- the 10 odd columns reach a Metal2 sheet over the whole row through 9 Via1
  cuts each, and the sheet runs down past the gate bar to a field of 46 cuts
  on the vdd_switched bus, a Metal1 bar 1.2 um tall along the bottom;
- the gate contacts meet on one Metal1 bar under the row, which runs on to
  the off pin at the left edge.

The clamp (0.3/2 um) sits under the gate bar's left end, its gate joined to
the bar, its drain to the vdd_switched bus and its source to the vss pad,
which holds the substrate tie. The pins are Metal1: vdd over the top bus,
vdd_switched over the bottom bus, and off and vss at the left edge.

The wiring inside the cell, from the vdd bus to the vdd_switched bus, at the
sheet resistances above:

.. list-table::
   :header-rows: 1

   * - Part
     - Drawn
     - Resistance
   * - Diffusion contacts
     - 132 on vdd, 120 on vdd_switched
     - 0.35 ohm
   * - Via1 on the drains
     - 90 cuts
     - 0.22 ohm
   * - Via1 field to the bottom bus
     - 46 cuts
     - 0.43 ohm
   * - Metal1 columns and Metal2 sheet
     - 0.26 um columns of 4.16 um, sheet 12.6 um wide
     - 0.18 ohm
   * - Total
     -
     - 1.2 ohm, 0.18 mV at 150 uA

Ring core
---------

``layout/ring_core.tcl`` draws ``ring_core`` (ring, trim array and tap
buffer). ``signoff extract signoff/ring_core.toml ring_core`` runs the LVS
match and writes the capacitance-only netlist that every bench simulates, and
``signoff run signoff/ring_core.toml`` adds the kit's KLayout DRC and the
``core`` bench.

.. image:: figures/ring_core.png

Floorplan
~~~~~~~~~

The core is 81 um wide and 5,449 um2 in area (``signoff run signoff/ring_core.toml --only drc,lvs``). Nine slices of 8.6 um sit in one row and one
orientation:

- a dummy slice, then stages 0, 6, 1, 5, 2, 4, 3, then a dummy slice. In this
  folded order no node wire spans more than two slices;
- each slice holds its stage (the NAND with its enable devices in stage 0's
  slice), its tap-buffer first and second stage, and the switches of the
  sub-units on its own node;
- the sub-units of a slice form two columns under one TopMetal1 strap, which
  is the node. Straps of different nodes are 4.4 um apart;
- row 0 holds the node's two extra coarse sub-units, row 1 its two fine
  sub-units, rows 2 to 8 coarse lines 0 to 6 in both columns, and row 9 node
  0's fifteenth fine sub-unit. The plates of neighbouring rows are 1 um
  apart.

From the top down the core has the thermometer bus (22 lines on Metal4,
crossing every slice), the MIM array, the node channel, the ring's PMOS row
on VDD_RING, the ring's NMOS row, a ground rail, and the tap buffer on VDD
with its own ground rail.

Coarse lines reach their rows along Metal3 row tracks, fed on Metal2 in the
left dummy slice. The lines of rows 0, 1 and 9 drop to their switches on
Metal2 stubs between the slices. Each node leaves its strap through the bottom
edge dummy's plate and a Via4 stack, and meets the next stage's input on one
of three Metal2 channel tracks. en has a fourth track.

Sub-unit
~~~~~~~~

The MIM is 1.14 x 1.145 um, on a 2.34 um Metal5 plate with 0.6 um margin
(MIM.c). Via4 may not reach the bottom plate within 0.81 um of the MIM
(MIM.i), so the plate has a tab outside the MIM column, and the switch sits
under the tab with its drain on a Via1 to Via4 stack. The source meets a
ground stripe of substrate taps that runs up every column.

Edge dummies surround the array. The dummy slices' sub-units have both plates
on ground. In the bottom and top rows each dummy's plate meets the strap
through TopVia1, 1.2 um clear of the MIM contact, so both plates sit on the
node and LVS drops it. The bottom row's plates are also the nodes' way down.
The dummy slices carry an inverter's devices with every terminal on its
rail.

Extracted capacitance
~~~~~~~~~~~~~~~~~~~~~

From ``signoff extract signoff/ring_core.toml ring_core`` on the array as
drawn now, each ring node carries 15.5 to 17.9 fF of wiring besides its MIMs,
against the 7 fF a node that the first cut's schematic estimated:

- 5.1 to 5.7 fF from the node to its own sub-units' bottom plates, in
  parallel with the MIMs, about 0.29 fF a sub-unit;
- 2.9 to 6.6 fF to the other ring nodes, most of it along the channel;
- 6.1 to 7.7 fF to ground, the supplies and the lines, most of it under the
  strap.

Each bottom plate also couples 0.26 fF to ground, 0.20 fF to the lines and
the tap buffer, and 0.39 fF to each neighbouring plate (0.77 fF counted from
both sides). With the switch off these load the plate, so an off sub-unit
loads its node more than the switch's junction alone would.

Row order
~~~~~~~~~

An off sub-unit's bottom plate floats and follows its node through the MIM.
It also couples to its neighbours' plates, and a neighbour that is on holds
its plate at ground, which adds to the off sub-unit's load. Coarse line k
turns on beside line k-1, which is already on, so it adds a little less than
its own capacitance. The fine row sits beside line 0, which is on whenever the
fine units turn off at a coarse boundary, so the same effect lowers what the
fine units take away, and the boundary step stays near one unit. The first
order, with the fine units at the top edge, reversed every boundary from code
32 on (``doc/failures/coarse_boundary_reversal.rst``).

The NMOS of the tap buffer's first stage is 0.3 um wide, the narrowest that
the generator draws without a dogbone diffusion.
