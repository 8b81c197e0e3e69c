Real-number model
=================

The model gives the ring frequency from the trim code, the supply and the
temperature, and drives clk_div at a quarter of it. It is
``model/ring_model.sv``, which places the clk_div edges through
``model/ring_clock.sv``. Its numbers are fitted at each corner by the
``model`` bench from short transistor runs of the same process, and its trim
steps are those of the drawn array, so the model is always that of the
netlist being signed off.

Law
---

The period at the reference point (1.2 V, 27 C) follows the load of the trim
array, and one drive law scales it to every supply and temperature::

    period = scale(V, T) * (base_period + span_period * load(code))
    load   = (C(code) - C(0)) / (C(127) - C(0))
    scale  = (V / 1.2 V) * drive(1.2 V, 27 C) / drive(V, T)
    drive  = (V - Vt(T)) ^ alpha(T)
    Vt(T)    = vt + vt_slope * (T - 27 C)
    alpha(T) = alpha + alpha_slope * (T - 27 C)

C(code) is the capacitance that the extracted array puts on the ring at that
code, so load runs from 0 at code 0 to 1 at code 127. base_period and
span_period are the periods of code 0 and the rise to code 127 at the
reference point. With alpha, alpha_slope, vt and vt_slope that makes six
numbers and a table of 128 loads. The code is 16 times the coarse ones plus
the fine ones, counted on the logic's thermometer outputs trim_coarse and
trim_fine.

The load table carries what the array does and a straight line does not. On
the drawn core the fine units that switch on beside a neighbour already on
(fine 7 to 13) add about three quarters of what fine 0 to 6 add, and the
coarse boundary steps grow along the code, because an off sub-unit's floating
plate couples to its neighbours' plates (``doc/layout.rst``, row order). A
reversal in the array is a code whose load is lower than the code before, and
the model then shows it as a reversal too.

The law has no mobility term. Fitted together with an exponent that changes
with temperature, a mobility exponent came out within 0.1 of zero at ss and
ff (``doc/failures/model_cross_fit.rst``). The fit puts the threshold near
zero and alpha near 2.5, so the law acts as a power law in the supply whose
exponent falls with temperature. Its numbers fit the ring, and should not be
read as device parameters.

.. list-table::
   :header-rows: 1

   * - Port or parameter
     - Direction
     - Description
   * - en
     - in
     - High runs clk_div, low holds it low
   * - trim_coarse[6:0], trim_fine[14:0]
     - in
     - Thermometer trim lines, as the logic drives them
   * - vdd, temp_c
     - in, real
     - Supply in volts and temperature in degrees Celsius
   * - frequency_hz
     - out, real
     - Ring frequency, 0 when the supply is at or below the threshold
   * - clk_div
     - out
     - A quarter of the ring frequency, each edge placed from absolute time
   * - BASE_PERIOD_S, SPAN_PERIOD_S, ALPHA, ALPHA_SLOPE_PER_K, VT_V, VT_SLOPE_V_PER_K
     - parameter
     - The six numbers of the law
   * - LOAD_FILE
     - parameter
     - Text file of 128 lines "code load", read once at time 0
   * - FREQUENCY_OFFSET
     - parameter
     - This ring's own relative offset from the law, 0 by default. The
       frequency is (1 + FREQUENCY_OFFSET) / period

A supply at or below the threshold gives no frequency, and ring_clock then
stops the simulation if en is high. A load file that is missing, short or
garbled stops the simulation at time 0.

Ring B
------

The ratio mode of the logic counts ring A's clk_div over a window of ring
B's clk_div_b (``doc/logic.rst``, Ratio mode). In the model bench ring B is a
second ``ring_model`` instance (``ring_reference``) with the same law, load
table, supply, temperature and trim lines as ring A. It is enabled by the
logic's ref_en and drives clk_div_b, so it runs in the ratio mode alone.
Ring A is enabled by the logic's ring_en, which is en in the monitor mode. In
the ratio mode both rings start together once the logic's trim precondition
has ended (``doc/logic.rst``, Trim precondition), so the model's trim lines
are all ones for a while before either ring runs. The
mismatch between the two rings is each instance's FREQUENCY_OFFSET, set from
the bench's parameters RING_A_OFFSET and RING_B_OFFSET. Both are 0 for the
sweeps and the long window, which are therefore those of ring A alone.

Array load
----------

The bench takes C(code) from one AC run of the extracted core at the
corner's process and capacitor corner, 1.2 V and 27 C. The core is
instantiated alone with its seven ring nodes brought out as ports, the ring is
stopped (en low), and each ring node is held at half the supply by a source
that carries a 100 MHz small signal. The trim lines come from
``benches/common/trim_lines.inc`` as in the transistor benches. At each code
(``alterparam`` and ``reset``) the capacitance is the imaginary part of the
seven sources' summed current over 2 pi f. Holding every node with a source
leaves out the drivers, whose conductance is real, and the coupling between
ring nodes, which does not change with the code. On the drawn core at tt
this gives 214.4 fF at code 0, 336.3 fF at code 64 and 451.0 fF at code 127.

This way was chosen over ring transients at the codes that trim_steps measures for
three reasons:

- One AC run of all 128 codes took about 40 s on this machine at tt (from
  its deck's file times), against 9 to 24 s for each ring transient deck. The 30 transients of the other
  way would have taken the bench past its budget.
- Every code gets its own load, where the other way would have carried the
  lowest-load segment's pattern into the other six segments.
- No ring transient at code 64 or near it is needed, so the agreement row at
  code 64 stays a check at every corner, tt included.

The capacitance is that of small signals around one bias, and an off
sub-unit's plate swings with its node in the ring. The linear law in load
takes up what grows with the number of units, and the linearity run shows
what is left.

Fit
---

The bench runs codes 0 and 127 at six supply and temperature points:

- 1.08 V and 1.32 V, each at -40 C and 125 C
- 1.2 V at 27 C
- 1.08 V at 27 C

That is twelve periods. The four ends of the range fix how supply and
temperature interact, which a cross through 1.2 V and 27 C leaves free. The
fit (``benches/ring_law.py``) minimizes the relative period error at the
twelve periods, with the two reference periods as free numbers. It starts
from the best threshold and slope on a grid, with the other numbers from
linear least squares, and refines all six by Levenberg-Marquardt. The drive
law keeps the four numbers that this gives. base_period and span_period are
then set to the periods measured at 1.2 V and 27 C, so that the model passes
through both reference periods, where the trim is set. The fitted law's own
reference periods missed them by 0.58% at tt, and a straight load line had
hidden that offset at code 64.

The fit fails if the reference point or a code at any point is missing, if
code 127 is not slower than code 0, if any code other than 0 and 127 is
given, or if the result has a flat direction.

.. list-table::
   :header-rows: 1

   * - What
     - Fitted from
     - Judged by
   * - C(code), 128 codes
     - AC run of the extracted core, 1.2 V, 27 C, ring stopped
     - model_trim_step, model_monotonic, and model_agreement at code 64
   * - base_period, span_period
     - Ring transients at codes 0 and 127, 1.2 V, 27 C
     - model_agreement at code 64 (tt)
   * - alpha, alpha_slope, vt, vt_slope
     - Ring transients at codes 0 and 127 at all six points
     - model_agreement at code 64 (ss, ff), model_interior

Code 64 is never a fitting point. At tt the corner's own point is the
reference point, so model_agreement there judges the load table alone: the
model's code 64 follows from the two reference periods and C(64). At ss and
ff it also judges the drive law at the corner's own point. The interior point
(1.14 V, 85 C) is used by no fit. The fitted law is checked against the
Icarus model at all 128 codes to 1e-9, so a number or a load lost on the way
to Icarus fails the bench.

Bench
-----

``model`` is a command bench (``python3 benches/model.py``) on ring_core
(extracted), the divider and the supply filter. It writes one ngspice deck a
supply and temperature point into its run folder, each including the header
and netlist that signoff provides, ``benches/common/dut.inc`` without the
schematic ring_core, ``benches/common/conditioning.inc`` and
``benches/common/trim_lines.inc``. The decks run one at a time, on one
thread, with a maximum step of 10 ps. Each run stops at tap rise 4 and
measures the frequency from rise 2. In a trial run at 1.2 V and 27 C, the
period from rise 2 to 4 was within 1e-5 of that from rise 6 to 18. Every run
prints back its supply and temperature, which the script checks, because the
header's own values come first in the deck. The AC deck of the array load is
the eighth deck.

The divider's load in ``dut.inc`` is the kit cell sg13g2_buf_4. The bench
lists it among its cells in ``signoff/ring_monitor.toml``, so signoff puts
the kit's subcircuit into $SIGNOFF_NETLIST as it does into a plain deck's
cells, and the bench stops if the netlist lacks it. Signoff's table therefore
calls the model rows "on the schematic", as it does for the plain benches,
whose netlists carry the same cell.

Conditioning
~~~~~~~~~~~~

The decks used to set ``.option klu`` against the slow cold runs that the
floating bottom plates cause. They now include
``benches/common/conditioning.inc`` (a 1 Tohm shunt from every node) like the
other benches, because KLU breaks .noise, which
``benches/noise/filter_noise.sp`` uses. The bench ran at tt and ff before
(KLU, commit c1c3e16) and after (shunt, commit 5647ef5). The transistor
frequencies of all 14 ring transients agreed to 7.3e-6 at tt and 6.1e-6 at
ff. No -40 C deck was slow with either. The shunt is thus the one fix for
the floating plates in every deck. Most transistor benches later also
selected KLU through ``benches/common/solver.inc``, for speed alone and with
the same figures (``doc/benches.rst``, Solver); the model's decks stay on
Sparse 1.3, on which every model figure here was made.

.. list-table::
   :header-rows: 1

   * - Run
     - Solver
     - Largest change of the 14 frequencies
     - Wall time of the 13 transients
     - CPU time of the whole bench
   * - tt, before
     - KLU
     -
     - 100 s
     - 103 s
   * - tt, after
     - shunt
     - 7.3e-6
     - 119 s
     - 163 s
   * - ff, before
     - KLU
     -
     - 88 s
     - 91 s
   * - ff, after
     - shunt
     - 6.1e-6
     - 116 s
     - 159 s

The wall times are whole seconds of each deck's file times, on a machine
shared with other runs. The after runs also hold the 40 s AC deck and the new
law, so their model figures are in the results below and not compared here.

Figures
~~~~~~~

The fitted model runs in Icarus (``benches/ring_model_bench.sv``) with the
project's logic. Any failed simulation, missing measurement or garbled line
stops the bench with an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
     - Row
   * - error_pct
     - Model against transistors at code 64, at the corner's own supply and
       temperature, as a magnitude
     - model_agreement
   * - error_interior_pct
     - The same at 1.14 V and 85 C, which no fit uses
     - model_interior (tt)
   * - max_step_pct
     - Largest drop in frequency from one code to the next over all 127
       steps of the model, at the corner's own supply and temperature
     - model_trim_step (tt)
   * - reversals
     - Steps of the model that fail to lower the frequency
     - model_monotonic (tt)
   * - long_window_error
     - Code of the logic after one 8192-cycle window around the model's
       clk_div, minus clk_div frequency times 409.6 us, at 1.2 V and 27 C and
       the model's code nearest 200 MHz
     - model_long_window
   * - ratio_error
     - Code of the logic after one ratio window of 8192 clk_div_b cycles,
       with ring A's offset at -1% and ring B's at 0, minus 8192 fA/fB, at
       1.2 V and 27 C and the model's code nearest 200 MHz
     - model_ratio

For the ratio window the bench compiles the model a second time with the two
offsets. win_long and ratio are high before en rises, so the first window is
the long one. fA and fB are taken from each ring's own clk_div edges in the
run, and the bench stops unless each is a quarter of its ring's frequency and
fA/fB is 0.99 to within 1e-9. The expected code, 8110.08, is the same at every
corner, because the law scales both rings alike.

The bench also prints the frequencies behind the two errors, the trimmed
code, the long-window code and the ratio code under other names. It writes
the fitted numbers and the load table to ``law.json`` in its run folder,
which ``make linearity`` reads.

Results
-------

Each column is one run of ``signoff sim signoff/ring_monitor.toml model
--corner CORNER -j 1`` on commit 5647ef5, extracted core, on one thread.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - Own supply and temperature
     -
     - 1.2 V, 27 C
     - 1.08 V, 125 C
     - 1.32 V, -40 C
   * - Code 64, transistors
     -
     - 185.61 MHz
     - 107.55 MHz
     - 297.39 MHz
   * - Code 64, model
     -
     - 185.47 MHz
     - 108.15 MHz
     - 298.85 MHz
   * - error_pct
     - <= 2%
     - 0.08%
     - 0.56%
     - 0.49%
   * - error_interior_pct (1.14 V, 85 C)
     - <= 2% (tt)
     - 0.25%
     - 0.35%
     - 0.19%
   * - max_step_pct
     - <= 1.5% (tt)
     - 0.85%
     - 0.93%
     - 0.77%
   * - reversals
     - 0 (tt)
     - 0
     - 0
     - 0
   * - Trimmed code of the model, 1.2 V, 27 C
     -
     - 49
     - 20
     - 88
   * - long_window_error
     - -1 to 1
     - -0.15
     - -0.66
     - -0.64
   * - Array load at codes 0, 64, 127 (1.2 V, 27 C)
     -
     - 214.4, 336.3, 451.0 fF
     - 167.4, 301.0, 427.0 fF
     - 182.4, 292.6, 396.1 fF
   * - Worst error of the law at the twelve periods
     -
     - 1.11%
     - 1.34%
     - 0.93%
   * - CPU time
     -
     - 163 s
     - 194 s
     - 159 s

The load at code 0 is lowest at ss because the ring's gate capacitance at
half the supply falls with the slower devices. The span from code 0 to 127
(259.6, 236.6 and 213.7 fF at ss, tt and ff) follows the MIM corners of 1.1
and 0.9, and only the span enters the law.

The specification holds max_step_pct and reversals at tt alone, and the
interior row is typical-only, so their ss and ff values gate nothing. The
trimmed codes equal those that ``trimmed`` found on the transistors (49, 20
and 88, ``README.md``), which was not rerun for this note. A corner's CPU
time covers the whole command, of which ngspice takes all but about 3 s.

Against the straight-line model (commit c1c3e16) the largest model step at
tt went from 0.69% to 0.85%, which is the transistors' own largest step (code
0 to 1), and error_pct at tt from 0.05% to 0.08%. The old figure at tt was
small only because the line's 0.6% bow at code 64 cancelled the fitted law's
0.58% offset at the reference.

The whole ``.ci/run`` in a fresh clone of commit e8841c8 gave the same
figures at the digits of the table above (error_pct 0.075%, 0.56% and 0.49%,
error_interior_pct 0.25%, max_step_pct 0.85% and no reversal at tt,
long_window_error -0.15, -0.66 and -0.64), and the model bench took 198,
229 and 191 s there with eight runs side by side (``doc/cpu_time.rst``).

Ratio window
~~~~~~~~~~~~

One run of ``signoff sim signoff/ring_monitor.toml model --corner tt -j 1``
on commit 0a281f4 gave a ratio code of 8110 against 8110.08, a ratio_error
of -0.08 (model_ratio, -1 to 1). At the model's trimmed code, 48, clk_div
ran at 49.3825 MHz and clk_div_b at 49.8813 MHz, so the window lasted
164 us. The bench took 206 s of wall time and 206 s of CPU time. ss and ff
were not run with ring B.

With the logic's trim precondition, ring A runs on ring_en and starts
together with ring B. One run of the same command on commit 817dd27 gave a
ratio code of 8111 against 8110.08, a ratio_error of 0.92 (model_ratio, -1
to 1). en rose at 110 ns, and both rings started on the third gated ref_clk
edge after it, at 225 ns, with the trim lines all ones until 175 ns. The
frequencies were those above. Against commit 0a281f4, where ring A started
as en rose, the code moved by one count, within the window's quantisation of
one clk_div edge. The other
figures of that run were the same as on commit 0a281f4 at the digits given
there: error_pct 0.08% (184.49 against 184.35 MHz at code 64),
error_interior_pct 0.25%, max_step_pct 0.85% with no reversal, a trimmed
code of 48 and a long_window_error of -0.38. The bench took 217 s of wall
time and 217 s of CPU time. ss and ff were not run.

The same run includes ring A's supply switch, which came into the analog top
after the runs of the table above. It gave 184.49 MHz at code 64 on the
transistors against 184.35 MHz from the model (error_pct 0.08%),
error_interior_pct 0.25%, max_step_pct 0.85% with no reversal, a trimmed
code of 48 and a long_window_error of -0.38. Against commit 5647ef5 the
header's drop slowed code 64 on the transistors by 0.6%.

The whole ``.ci/run`` in a fresh clone of commit e747702 gave a ratio code of
8111 at tt, ss and ff (the model's trimmed codes 48, 19 and 86), so
ratio_error 0.92 at each: ring A runs exactly 1% slower than ring B in the
model at every corner, and both start on the same edge. The same run gave
error_pct 0.0755%, 0.5525% and 0.4893%, error_interior_pct 0.2458%,
max_step_pct 0.8493% with no reversal, and long_window_error -0.38, -0.23
and -0.27 at tt, ss and ff. The model bench took 163, 178 and 145 s there
with eight runs side by side (``doc/cpu_time.rst``).

Linearity
~~~~~~~~~

``make linearity`` runs every code on the extracted core at tt, three at a
time, and compares each with the model as the model bench fits it at tt. The
record is ``doc/linearity.rst``, which the script
``benches/linearity/linearity.py`` writes. Its configuration is
``benches/linearity/linearity.toml``, outside ``signoff/``, so CI does not run
it. It ran once, on commit c1934f5. The 128 code runs took 2943 s of CPU
time (about 18 minutes on three cores), and the model bench in it 220 s.

- The transistors' steps run from 0.292% (code 125 to 126) to 0.846% (code 0
  to 1), with no reversal. The largest steps are fine 0 to 6 of the
  lowest-load segment (0.78% to 0.85%), and the coarse boundaries lie
  between 0.57% and 0.71%. Fine 7 to 13 give the smallest step of each
  segment.
- The model is within 0.135% of the transistors at every code (worst at code
  55), against an aim of 0.3%.
- Each model step is within 0.057 percentage point of the transistors' (worst
  at code 15 to 16), against an aim of 0.1. The model's boundary steps run
  0.003 to 0.057 point above the transistors', largest at the first three
  boundaries.

Codes 0 and 127 differ by up to 0.03% because the model bench measures from
rise 2 to 4 and the linearity runs from rise 4 to 10.

Planted fault
-------------

The planted fault ``tests/faults/coarse_line_tied_off.patch`` ties coarse line
3 of the core to vss in ``analog/ring_monitor_analog.sp``. The AC deck loads
the core alone, so its table keeps the healthy array, while every ring
transient runs the faulty top. On a patched copy of commit 5647ef5 at tt, the
same command gave 200.94 MHz on the transistors at code 64 against 192.30 MHz
from the model, an error of 4.30% (model_agreement missed), and 3.98% at the
interior point (model_interior missed).
