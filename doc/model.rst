Real-number model
=================

The model gives the ring frequency from the trim code, the supply and the
temperature, and drives clk_div at a quarter of it. It is
``model/ring_model.sv``, which places the clk_div edges through
``model/ring_clock.sv``. Its numbers are fitted at each corner by the
``model`` bench from short transistor runs of the same process, so the model
is always that of the netlist being signed off.

Law
---

The period is linear in code, and both of its parts follow one drive law::

    period = scale(V, T) * (base_period + code * code_period)
    scale  = (V / 1.2 V) * drive(1.2 V, 27 C) / drive(V, T)
    drive  = (V - Vt(T)) ^ alpha(T)
    Vt(T)    = vt + vt_slope * (T - 27 C)
    alpha(T) = alpha + alpha_slope * (T - 27 C)

base_period and code_period are the periods at 1.2 V and 27 C, so the six
numbers are base_period, code_period, alpha, alpha_slope, vt and vt_slope.
The code is 16 times the coarse ones plus the fine ones, counted on the
logic's thermometer outputs trim_coarse and trim_fine.

The law has no mobility term. Fitted together with an exponent that changes
with temperature, a mobility exponent came out within 0.1 of zero at ss and
ff (``doc/failures/model_cross_fit.rst``). The fit puts the threshold near
zero and alpha near 2.5, so the law acts as a power law in the supply whose
exponent falls with temperature. Its numbers fit the ring, and should not be
read as device parameters.

.. list-table::
   :header-rows: 1

   * - Port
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

The six numbers are parameters of ``ring_model``. A supply at or below the
threshold gives no frequency, and ring_clock then stops the simulation if en
is high.

Fit
---

The bench runs codes 0 and 127 at six supply and temperature points:

- 1.08 V and 1.32 V, each at -40 C and 125 C
- 1.2 V at 27 C
- 1.08 V at 27 C

That is twelve periods for six numbers. The four ends of the range fix how
supply and temperature interact, which a cross through 1.2 V and 27 C leaves
free. The fit (``benches/ring_law.py``) minimizes the relative period error at
the twelve periods. It starts from the best threshold and slope on a grid,
with the other numbers from linear least squares, and refines all six by
Levenberg-Marquardt. It fails if a point lacks a code, if code 127 is not
slower than code 0, if any code other than 0 and 127 is given, or if the
result has a flat direction.

Code 64 is never a fitting point. The fitted law is checked against the
Icarus model at all 128 codes to 1e-9, so a parameter lost on the way to
Icarus fails the bench.

Bench
-----

``model`` is a command bench (``python3 benches/model.py``) on ring_core
(extracted), the divider and the supply filter. It writes one ngspice deck a
supply and temperature point into its run folder, each including the header
and netlist that signoff provides, ``benches/common/dut.inc`` without the
schematic ring_core, and ``benches/common/trim_lines.inc``. The decks run one
at a time, on one thread, with a maximum step of 10 ps. Each run stops at tap
rise 4 and measures the frequency from rise 2. In a trial run at 1.2 V and
27 C, the period from rise 2 to 4 was within 1e-5 of that from rise 6 to 18. Every run prints back its supply and temperature, which the
script checks, because the header's own values come first in the deck.

The decks use KLU. With the default solver the factor time of the extracted
core grew twentyfold at -40 C for the same iterations, and a point took 150 s
instead of 28 s for the same frequencies to ten digits.

The fitted model then runs in Icarus (``benches/ring_model_bench.sv``) with
the project's logic. Any failed simulation, missing measurement or garbled
line stops the bench with an error.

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

The bench also prints the frequencies behind the two errors, the trimmed code
and the long-window code under other names. The model takes the array as
linear in code, so its steps differ only as the period grows and it cannot
show a reversal. The coarse boundaries of the transistors are judged by
``trim_steps``. On the drawn core code 64 runs about 0.6% slower than the
straight line through codes 0 and 127 (tt at 1.2 V and 27 C, ss at 1.08 V and
125 C, in the runs below), which the model does not show.

Results
-------

Each column is one run of ``signoff sim signoff/ring_monitor.toml model
--corner CORNER``, extracted core, on one thread.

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
     - 185.71 MHz
     - 108.15 MHz
     - 299.47 MHz
   * - error_pct
     - <= 2%
     - 0.05%
     - 0.56%
     - 0.70%
   * - error_interior_pct (1.14 V, 85 C)
     - <= 2% (tt)
     - 0.38%
     - 0.34%
     - 0.40%
   * - max_step_pct
     - <= 1.5% (tt)
     - 0.69%
     - 0.76%
     - 0.62%
   * - reversals
     - 0 (tt)
     - 0
     - 0
     - 0
   * - Trimmed code of the model, 1.2 V, 27 C
     -
     - 49
     - 20
     - 89
   * - long_window_error
     - -1 to 1
     - 0.18
     - -0.70
     - -0.51
   * - Worst fit error at the twelve periods
     -
     - 0.58%
     - 0.73%
     - 0.48%
   * - CPU time
     -
     - 127 s
     - 165 s
     - 104 s

The specification holds max_step_pct and reversals at tt alone, and the
interior row is typical-only, so their ss and ff values gate nothing. The
trimmed code is the model's own, and ``trimmed`` was not rerun for this note.
A corner's CPU time covers the whole command, of which ngspice takes all but
about 3 s.

The planted fault ``tests/faults/coarse_line_tied_off.patch`` ties coarse line
3 of the core to vss. On a patched copy at tt the same command gave 3.91% at
the interior point and 4.23% at the corner's own point, so model_interior
and model_agreement both fail.
