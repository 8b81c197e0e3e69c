Ring monitor datasheet
======================

The ring monitor is a process, voltage and temperature monitor for an
automotive microcontroller on IHP SG13G2. A seven-stage CMOS ring, loaded by
a segmented array of switched MIM capacitors, is trimmed once at 1.2 V and
27 C to within 1% of 200 MHz. A tap buffer and a true-single-phase-clock
divide-by-four feed a window counter, which turns the ring frequency into a
16-bit code over a window of 16 or 8192 cycles of a 20 MHz reference. After
trim the code tracks the speed of the die's logic transistors at the supply
and temperature of the moment.

The analog blocks use sg13_lv MOS, rppd and cap_cmim only. The ring core
(ring, trim array and tap buffer), the divider and the supply filter are each
drawn by a Magic script and simulated from their extracted layouts. Two
drawn macros hold them with ring A's and ring B's supply switches and the
straps between them: ``ring_monitor_analog`` (ring A) and ``ring_reference``
(ring B). The window counter is SystemVerilog, routed on sg13g2_stdcell by the
kit's OpenROAD flow.

Block diagram
-------------

::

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

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - en
     - in
     - High runs the ring and the counter. Low breaks the ring, resets the
       divider and the logic, and gates ref_clk
   * - ref_clk
     - in
     - 20 MHz reference, 100 ps edges
   * - coarse[2:0], fine[3:0]
     - in
     - Trim, static. The trim code is 16 x coarse + fine
   * - win_long
     - in
     - Window length, low 16 and high 8192 reference cycles, sampled at the
       start of each window
   * - code[15:0]
     - out
     - Divided-ring edges counted over the last window, reference domain
   * - done
     - out
     - High from the end of the first window after en rises until en falls
   * - ratio
     - in
     - Static, changed only while en is low. High reads ring A against the
       reference ring B: code counts ring A's divided clock over 16 or 8192
       cycles of ring B's, as win_long selects

Analog macros
-------------

``ring_monitor_analog`` (ring A) and ``ring_reference`` (ring B) are each
163.4 x 77.5 um, 12,658 um2 (``CELL.area_um2`` in the whole ``.ci/run`` of commit
4abdc19), with the same outline and the same pin
places. Each LEF (class BLOCK, pins and obstructions) is written by Magic
with the GDS. The signal pins face the logic on the left edge. The supply
pins are TopMetal1 bars over the whole height, and TopMetal2 is left free
over the macro, so that the top's TopMetal2 stripes land on the bars.

.. list-table::
   :header-rows: 1

   * - Pin
     - Edge
     - Metal
     - Place (um, macro axes)
   * - en
     - left
     - Metal2
     - y -7.3
   * - c0 to c6, f0 to f14
     - left
     - Metal4
     - y 35.215 to 47.815 at a 0.6 pitch
   * - off (ring_reference only)
     - left
     - Metal4
     - y 49.015
   * - clk_div
     - left
     - Metal2
     - y -24.15
   * - vdd
     - bottom to top
     - TopMetal1
     - x 76.2 to 80.9
   * - vss
     - bottom to top
     - TopMetal1
     - x 83.3 to 88.9

.. image:: figures/ring_monitor_analog.png

The straps between the leaves drop 0.40 mV from pin to pin at the ring's
highest current, computed from their drawn widths (``doc/layout.rst``).

Ageing pair
-----------

With ratio high, the long-window code is 8192 fA/fB, ring A's frequency over
that of the reference ring B, which is built from the same drawn leaves and
is powered only during a read. One count is 0.012% of the ratio. Supply,
temperature, process and trim cancel in the ratio; ring A's ageing lowers
it. The rings' mismatch drifts the ratio by up to 0.3% between 1.2 V, 27 C
and the supply and temperature ends, so ageing under about 0.3% is read only
at the supply and temperature of the part's own baseline. A read starts with
ring B's supply switch turning on, every trim unit's plate grounded, and both
rings started together 75 to 150 ns after en (``doc/ageing.rst``,
``doc/logic.rst``). With ratio low, ring B's supply is cut and clamped, and
the macro with the reference stays within the 1 uA disabled current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.08 to 1.32 V
   * - Junction temperature
     - -40 to 125 C
   * - Reference
     - 20 MHz, 100 ps edges
   * - Process
     - IHP SG13G2, sg13_lv MOS, rppd and cap_cmim at the kit's corners

Use
---

- en must be low while VDD ramps. en low is the logic's only reset, so with
  en high through power-up the code and done mean nothing until a whole
  window period has passed (one long window plus two short ones at most).
- The trim code is set once per die at 1.2 V and 27 C to the code nearest
  200 MHz, and is then held static.
- The first code is valid when done rises. With win_long low this is at most
  29 reference cycles (1.45 us) after en rises: two cycles of reset
  synchronisation, three until the window opens, 16 of window and up to
  eight of gap while the count crosses back. The ``counting`` bench saw done
  rise 1.16 us (tt and ff) and 1.26 us (ss) after en. With win_long high
  the window is 8192 cycles, and the first code arrives within 8205 cycles
  (410 us).
- code changes only in the eight-cycle gap between windows, so it can be read
  at any reference edge while the window is open.

Figures
-------

Every row of the specification and of the project is held by ``signoff run``
at the typical corner (tt, 1.2 V, 27 C), the slow corner (ss, 1.08 V,
125 C, rppd and cap_cmim wcs) and the fast corner (ff, 1.32 V, -40 C,
bcs), except where a row names one corner. A row with a temperature list
shows its worst value over the list. The figures are from the whole
``.ci/run`` in a fresh clone of commit 4abdc19 with an empty HOME (SIGNOFF
PASS on the seven configurations of drawn blocks and of the models, 32.4
minutes on 8 cores; the whole IP as one drawn block is not built yet). The
first table is ``ring_monitor``, and the six after it are the drawn blocks'
own configurations: the core, the divider, the filter, ring A's macro, the
supply switch and ring B's macro. The last column says where a figure comes from: the extracted
layout (the drawn core, divider, switch and filter, each extracted, under
the analog top's schematic), the model, the RTL, the mapped netlist or the routed logic.
signoff's own table calls the transistor figures of ``ring_monitor``
"schematic", because its benches include that top-level schematic.

.. include:: datasheet_rows.rst

Curves
------

The curves are drawn by ``make datasheet`` (``doc/datasheet.py``) from the
same run. The lines are the model of each corner, refitted from the
transistor points that the run's ``model`` bench fitted, and the points are
transistor runs on the extracted layouts: codes 0 and 127 at 1.2 V and 27 C from
``span``, code 64 at tt from ``model``, and the model's own fitting points.
The model's period grows with the extracted array's load at each code, so
the curve against code carries the array's own steps.

.. image:: figures/frequency_code.png

.. image:: figures/frequency_supply.png

.. image:: figures/frequency_temperature.png

Trim steps
----------

Every adjacent step lowers the frequency, by 0.292% (code 125 to 126) to
0.846% (code 0 to 1) at tt, 1.2 V and 27 C. The largest steps are fine units
0 to 6 of the lowest-load segment (0.78% to 0.85%), where the ring's own load
is smallest. Fine units 7 to 13 switch on beside an already-on neighbour and
give the smallest step of each segment. The seven coarse boundaries step by
0.57% to 0.71%. These figures are from ``make linearity`` at commit c1934f5,
which ran all 128 codes on the extracted core (``doc/linearity.rst``). The
sign-off holds the lowest-load segment and the coarse boundaries on the
transistors at tt (``trim_step``, ``trim_monotonic``), and all 127 steps in
the model (``model_trim_step``, ``model_monotonic``). The model is within
0.14% of the transistors at every code.

Effects of the 1.2 V core
-------------------------

The ring runs on the 1.2 V core supply through the filter, so its frequency
follows the supply closely. At code 64 and 27 C the model gives 132 %/V at
tt (146 at ss and 118 at ff, printed by ``make datasheet`` from the run of
commit e747702), so 10 mV of supply error reads as about 1.3% of frequency. A code therefore reports
process, supply and temperature together.

At 1.08 V the ring runs 15.4% slower than at 1.2 V (tt, code 64). The
lowest supply is still inside the ring's range: at ss, 1.08 V and 125 C code
127 starts within 15.1 ns of the supply reaching 1.08 V and code 0 runs at
160.4 MHz, the counter stays within one count, and the supply switch and
the filter together drop at most 12.8 mV at full ring current (at ff).

Effects of the single threshold
-------------------------------

SG13G2's core devices have one threshold (sg13_lv), so the ring cannot weigh
NMOS and PMOS apart. Each stage delay is the mean of a falling edge set by the
NMOS and a rising edge set by the PMOS, and the skewed corners move the two in
opposite directions. Run once outside CI on the three extracted leaves
(``make datasheet-runs``, commit c1c3e1643d43, ``signoff sim benches/crossings/crossings.toml span trimmed
counting --corner skew_sf``, and the same with ``skew_fs``, 1.2 V, 27 C):

.. list-table::
   :header-rows: 1

   * - Figure
     - sf
     - tt
     - fs
   * - Code 0 frequency
     - 269.1 MHz
     - 269.7 MHz
     - 270.0 MHz
   * - Code 127 frequency
     - 143.1 MHz
     - 143.3 MHz
     - 143.4 MHz
   * - Trimmed code (frequency)
     - 48 (200.56 MHz)
     - 49 (199.78 MHz)
     - 49 (199.95 MHz)
   * - Code at trim code 64, 16-cycle window
     - 37
     - 37
     - 37

The code at sf and fs is the typical one, so the monitor reads a skewed die
as typical. This is right for logic whose path delays average rising and
falling edges, and wrong for a path dominated by one edge (a precharged
node, a long NMOS stack), which the monitor cannot see.

Effects of the MIM trim
-----------------------

The trim capacitors are cap_cmim, whose corners (0.9x bcs, 1.1x wcs) are
independent of the MOS corners. The MIM part of each node's load scales with
them, while the wiring and the devices' own capacitance do not. The sign-off
pairs the worst cases: slow MOS with wcs MIM (code 0 must still reach
210 MHz) and fast MOS with bcs MIM (code 127 must still fall to 190 MHz).

The trim absorbs the MIM corner like any other load, so it only moves the
trimmed code. From the sign-off run and the passive crossings
(``doc/crossings.rst``), at 1.2 V and 27 C:

.. list-table::
   :header-rows: 1

   * - MOS
     - MIM bcs
     - MIM wcs
   * - ss
     - code 26, 200.46 MHz (crossing ``slow_bcs``)
     - code 20, 199.64 MHz (sign-off of e8841c8)
   * - ff
     - code 88, 200.20 MHz (sign-off of e8841c8)
     - code 70, 200.24 MHz (crossing ``fast_wcs``)

A cap corner moves the trimmed code by 6 (ss) to 18 (ff) codes, and the trimmed
frequency stays within 0.3% of 200 MHz. These runs came before ring A's
supply switch; with it, the sign-off run of e747702 trimmed ss and wcs to
code 19 (199.89 MHz) and ff and bcs to code 87 (199.67 MHz), and the
crossings were not run again. After trim, a MIM corner shows in the
code only as a slightly different sensitivity to supply and temperature,
because the MIM's share of the node load differs.

Start-up after the supply ramp
------------------------------

Start-up is the later of the tap buffer's output and ring node n1 reaching
its third full-swing transition, after the supply passes 1.08 V with en tied
high. The 1 us ramp is a sign-off row (``startup_supply`` in the whole ``.ci/run``
of commit e747702, with ring A's supply switch), and the 10 ns ramp was run
once outside CI on the three extracted leaves before the switch was added
(``make datasheet-runs`` at commit c1c3e1643d43, ``signoff sim
benches/crossings/crossings.toml startup_ramp_10ns --corner CORNER``), and
not again since:

.. list-table::
   :header-rows: 1

   * - Corner
     - 1 us ramp, -40 / 27 / 125 C
     - 10 ns ramp, -40 / 27 / 125 C
   * - tt (1.2 V)
     - 8.1 / 12.9 / 14.0 ns
     - 9.6 / 11.1 / 13.4 ns
   * - ss (1.08 V)
     - 12.8 / 14.5 / 15.1 ns
     - 14.9 / 17.0 / 19.8 ns
   * - ff (1.32 V)
     - 8.6 / 8.0 / 11.5 ns
     - 6.7 / 7.9 / 9.6 ns

After a 10 ns ramp the ring at ss and 125 C needs 19.8 ns, close to the
20 ns that the specification sets for the 1 us ramp alone. On a fast ramp
the ring starts from rest as the supply rises, while on a slow ramp it is
already running at low swing when the supply passes 1.08 V.

The skewed-corner and 10 ns ramp figures are the same at the printed digits
as in the earlier run at commit 7f7c800b9f2e, in which the divider and the
filter were schematics.
