Crossing runs
=============

The sign-off corners pair each process extreme with the supply and temperature
that push it the same way: ss at 1.08 V and 125 C with wcs passives, and ff at
1.32 V and -40 C with bcs passives. The specification's ranges (1.08 to 1.32 V,
-40 to 125 C junction, the PDK's process and passive corners) also allow
crossings, in which one extreme works against another. Each block's
shortest bench runs once at each crossing, outside CI, with ``make crossings``.
Every figure here simulates the drawn ring core, divider and supply filter
from their extracted layouts, as the sign-off does.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply
     - Temperature
     - rppd, cap_cmim
     - Benches
   * - ``slow_cold``
     - ss
     - 1.08 V
     - -40 C
     - wcs
     - span, startup_enable, startup_supply, disabled, filter, counting
   * - ``fast_hot_low``
     - ff
     - 1.08 V
     - 125 C
     - bcs
     - span, startup_enable, startup_supply, disabled, filter, counting
   * - ``slow_bcs``
     - ss
     - 1.08 V
     - 125 C
     - bcs
     - span, filter, trimmed
   * - ``fast_wcs``
     - ff
     - 1.32 V
     - -40 C
     - wcs
     - span, filter, trimmed
   * - ``nand_narrow``
     - tt
     - 1.2 V
     - 27 C
     - typical
     - trim_steps, with the NAND's signal NMOS 20% narrower (0.664 um)
   * - ``nand_wide``
     - tt
     - 1.2 V
     - 27 C
     - typical
     - trim_steps, with the NAND's signal NMOS 20% wider (0.996 um)
   * - ``slow_nominal``
     - ss
     - 1.2 V
     - 27 C
     - wcs
     - trim_steps, matching (30 samples)
   * - ``fast_nominal``
     - ff
     - 1.2 V
     - 27 C
     - bcs
     - trim_steps, matching (30 samples)
   * - ``typical_300``
     - tt
     - 1.2 V
     - 27 C
     - typical
     - matching (300 samples)

The NAND skew covers the case in which the enable stage's signal NMOS does not
match the inverters, which would change how much a unit on node n0 moves the
frequency against a unit on any other node.

How the runs are made
---------------------

``benches/crossings/crossings.toml`` includes ``signoff/ring_monitor.toml``, so
the cells, benches and ``[spice]`` options are exactly those of the sign-off,
and adds the four crossing corners. ``signoff validate`` accepts it. It sits
outside ``signoff/`` so that CI does not run it.

The NAND skew cannot include that configuration, because its ``ring_core``
entry would be the one that binds. ``benches/crossings/nand_skew.toml``
therefore includes the locked limits and repeats the cells, the ``trim_steps``
bench and the options, with the core read as a netlist from ``$core``. The
make target extracts the core (``signoff extract signoff/ring_core.toml
ring_core``) and writes two copies of the extracted netlist to
``build/crossings/`` with ``benches/crossings/skew.py``. Devices are
renumbered by the extraction, so the signal NMOS is found by its nets (drain
n0, gate n6, source the stack node, bulk vss). Its width scales by 0.8 or 1.2,
its junction areas with it and its perimeters by twice the change in width.
Neither the schematic nor the layout carries a switch.

Each crossing is one ``signoff sim`` call with three processes at most:

- The temperature crossings run with ``--at vdd`` and ``--at temp`` set to the
  crossing. Every row is then judged there, so the start-up rows run at the
  crossing's temperature instead of their -40, 27 and 125 C, and
  ``disabled_current`` at the crossing instead of 1.32 V and 125 C.
- The passive crossings keep each row's own conditions. ``ceiling``, the
  divide ratios and the filter rows run at the corner's own supply and
  temperature, and the coverage and trimmed rows at 1.2 V and 27 C.
- ``--corner`` puts every row at the crossing, including rows that the
  specification holds at tt alone (``trim_step``, ``enabled_current``,
  ``counting_typical``, ``trimmed_frequency``). Their results are given for
  comparison with the limit.

``benches/crossings/collect.py`` reads ``spec/table.md`` and
``spec/values.csv`` of every run, names each line by its configured row and
keeps the sign-off's own status. It writes ``build/crossings/crossings.rst``
and fails the target if a run failed, a row was missed or not measured, or a
table cannot be read. A missed stretch row is listed and fails nothing.

For matching, ``benches/crossings/sigma_interval.py`` gives the two-sided 95%
interval of sigma from the chi-square distribution with n - 1 degrees of
freedom. The same factors are applied to sigma/mean, which treats the mean as
exact. Its own error is near 0.02% of the mean at 300 samples, so this is
safe.

Rows pinned to 1.2 V and 27 C
-----------------------------

``trim_coverage_slow``, ``trim_coverage_fast``, the trimmed rows and
``enabled_current`` fix both supply and temperature, because the trim is made
there.

- At ``slow_cold`` and ``fast_hot_low`` only supply and temperature move, so at
  1.2 V and 27 C these crossings are the sign-off's own ss and ff corners and
  add nothing. The tables give the same figures at the crossing's own point
  for reference only. No row asks for code 0 above 210 MHz or code 127 below
  190 MHz there.
- At ``slow_bcs`` and ``fast_wcs`` the pinned point is new (ss transistors with
  bcs passives, ff with wcs). Both move away from the binding case, because
  smaller capacitors raise the slow corner's frequencies and larger ones lower
  the fast corner's.
- ``slow_nominal`` and ``fast_nominal`` are the pinned point by definition.

Results
-------

``make crossings`` ran once, whole, at commit c1c3e1643d43 with a clean tree,
with three ngspice processes at most. It took 160.6 CPU-minutes and ended with
every row met at every crossing, stretch rows included. The machine ran other
single-thread simulations at the same time, so the CPU times are those of a
loaded machine.

- No block stopped working. The divider divides by 4.000 everywhere, the
  counter is within 0.36 LSB, no code changes inside a window and no node
  toggles with en low.
- ``disabled_current`` at ``slow_cold`` is 0.38 nA. The bench's
  ``as_printed`` lets the sign-off take a figure that far under its limit.
- Start-up is the later of the tap buffer's output and ring node n1.
- The benches carry a 1 Tohm shunt on every node (``benches/common/conditioning.inc``),
  without which the cold runs took four to six times longer
  (``doc/benches.rst``).

This run replaces the one at commit 7f7c800b9f2e, which simulated the divider
and the supply filter as schematics with estimated wiring. The ring's
frequencies, the trimmed codes and the filter drop are the same at the
printed digits. The drawn divider's wiring raised the enabled current at
the trimmed code from 87.5 to 91.9 uA at ``slow_bcs`` and from 116.6 to
120.8 uA at ``fast_wcs``. The drawn filter's time constant is 1 to 2 ps
longer, start-up after enable up to 0.02 ns later, and the count error moved
by less than 0.001 LSB. Matching moved by less than 0.002% of the mean, and
the largest steps of the NAND skew and of ``trim_steps`` at ss and ff by
less than 0.001 percentage point.

The tables below are written by ``benches/crossings/collect.py`` from the
run folders. Values are as the sign-off prints them, and Conditions is where
each row ran. The sign-off's table calls them "on the schematic" because the
benches include the analog top's schematic, ``analog/ring_monitor_analog.sp``,
in which each of the three leaves is its extracted netlist.

slow_cold
~~~~~~~~~

``signoff sim benches/crossings/crossings.toml span startup_enable startup_supply disabled filter counting --corner slow_cold --at vdd=1.08 --at temp=-40 -j 3 --out build/crossings/slow_cold`` at commit c1c3e1643d43, 14.2 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_coverage_slow``
     - ``span.f_code0_mhz``
     - at least 210 MHz
     - 221.14 MHz
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 111.14 MHz
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``counting``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.3315 LSB
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``counting_typical``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.3315 LSB
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``code_stable``
     - ``counting.early_changes``
     - at most 0
     - 0
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``startup_enable``
     - ``startup_enable.t_start_ns``
     - at most 20 ns
     - 10.604 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``startup_supply``
     - ``startup_supply.t_start_ns``
     - at most 20 ns
     - 12.719 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``disabled_current``
     - ``disabled.i_disabled_ua``
     - at most 1 uA
     - 0.00037828 uA
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``disabled_quiet``
     - ``disabled.toggles``
     - at most 0
     - 0
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 3.3574 mV
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.31737 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 221.14 MHz
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``divide_ratio_code0``
     - ``span.div_ratio_code0``
     - at least 3.98, at most 4.02
     - 4
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``divide_ratio_code127``
     - ``span.div_ratio_code127``
     - at least 3.98, at most 4.02
     - 4
     - slow_cold temp=-40.0 vdd=1.08
     - met

fast_hot_low
~~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml span startup_enable startup_supply disabled filter counting --corner fast_hot_low --at vdd=1.08 --at temp=125 -j 3 --out build/crossings/fast_hot_low`` at commit c1c3e1643d43, 12.0 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_coverage_slow``
     - ``span.f_code0_mhz``
     - at least 210 MHz
     - 219.98 MHz
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 123.41 MHz
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``counting``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.3575 LSB
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``counting_typical``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.3575 LSB
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``code_stable``
     - ``counting.early_changes``
     - at most 0
     - 0
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``startup_enable``
     - ``startup_enable.t_start_ns``
     - at most 20 ns
     - 9.6094 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``startup_supply``
     - ``startup_supply.t_start_ns``
     - at most 20 ns
     - 11.692 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``disabled_current``
     - ``disabled.i_disabled_ua``
     - at most 1 uA
     - 0.25415 uA
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``disabled_quiet``
     - ``disabled.toggles``
     - at most 0
     - 0
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 3.0028 mV
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.22063 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 219.98 MHz
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``divide_ratio_code0``
     - ``span.div_ratio_code0``
     - at least 3.98, at most 4.02
     - 4
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``divide_ratio_code127``
     - ``span.div_ratio_code127``
     - at least 3.98, at most 4.02
     - 4
     - fast_hot_low temp=125.0 vdd=1.08
     - met

slow_bcs
~~~~~~~~

``signoff sim benches/crossings/crossings.toml span filter trimmed --corner slow_bcs -j 3 --out build/crossings/slow_bcs`` at commit c1c3e1643d43, 6.1 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_coverage_slow``
     - ``span.f_code0_mhz``
     - at least 210 MHz
     - 235.84 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 130.43 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trimmed_frequency``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.46 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trimmed_every_process``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.46 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``enabled_current``
     - ``trimmed.i_enabled_ua``
     - at most 600 uA
     - 91.91 uA
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 2.1166 mV
     - slow_bcs
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.21933 ns
     - slow_bcs
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 163.27 MHz
     - slow_bcs
     - met
   * - ``divide_ratio_code0``
     - ``span.div_ratio_code0``
     - at least 3.98, at most 4.02
     - 4.0001
     - slow_bcs
     - met
   * - ``divide_ratio_code127``
     - ``span.div_ratio_code127``
     - at least 3.98, at most 4.02
     - 4
     - slow_bcs
     - met

fast_wcs
~~~~~~~~

``signoff sim benches/crossings/crossings.toml span filter trimmed --corner fast_wcs -j 3 --out build/crossings/fast_wcs`` at commit c1c3e1643d43, 4.3 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_coverage_slow``
     - ``span.f_code0_mhz``
     - at least 210 MHz
     - 307.47 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 157.62 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trimmed_frequency``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.24 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trimmed_every_process``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.24 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``enabled_current``
     - ``trimmed.i_enabled_ua``
     - at most 600 uA
     - 120.81 uA
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 8.0494 mV
     - fast_wcs
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.31881 ns
     - fast_wcs
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 412.45 MHz
     - fast_wcs
     - met
   * - ``divide_ratio_code0``
     - ``span.div_ratio_code0``
     - at least 3.98, at most 4.02
     - 4
     - fast_wcs
     - met
   * - ``divide_ratio_code127``
     - ``span.div_ratio_code127``
     - at least 3.98, at most 4.02
     - 4
     - fast_wcs
     - met

nand_narrow
~~~~~~~~~~~

``signoff sim benches/crossings/nand_skew.toml trim_steps --corner tt -D core=build/crossings/ring_core_nand_narrow.spice -j 3 --out build/crossings/nand_narrow`` at commit c1c3e1643d43, 9.7 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_step``
     - ``trim_steps.max_step_pct``
     - at most 1.5 %
     - 0.9121 %
     - tt
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.9121 %
     - tt
     - met (stretch)
   * - ``trim_monotonic``
     - ``trim_steps.reversals``
     - at most 0
     - 0
     - tt
     - met

nand_wide
~~~~~~~~~

``signoff sim benches/crossings/nand_skew.toml trim_steps --corner tt -D core=build/crossings/ring_core_nand_wide.spice -j 3 --out build/crossings/nand_wide`` at commit c1c3e1643d43, 9.8 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_step``
     - ``trim_steps.max_step_pct``
     - at most 1.5 %
     - 0.8409 %
     - tt
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.8409 %
     - tt
     - met (stretch)
   * - ``trim_monotonic``
     - ``trim_steps.reversals``
     - at most 0
     - 0
     - tt
     - met

slow_nominal
~~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml trim_steps matching --corner ss --at vdd=1.2 --at temp=27 -j 3 --out build/crossings/slow_nominal`` at commit c1c3e1643d43, 18.8 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_step``
     - ``trim_steps.max_step_pct``
     - at most 1.5 %
     - 0.92607 %
     - ss temp=27.0 vdd=1.2
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.92607 %
     - ss temp=27.0 vdd=1.2
     - met (stretch)
   * - ``trim_monotonic``
     - ``trim_steps.reversals``
     - at most 0
     - 0
     - ss temp=27.0 vdd=1.2
     - met
   * - ``matching``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.01
     - 0.0037383
     - ss temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0037383
     - ss temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met (stretch)

95% interval of sigma/mean from 30 samples (chi-square): 0.002977 to 0.005025.

fast_nominal
~~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml trim_steps matching --corner ff --at vdd=1.2 --at temp=27 -j 3 --out build/crossings/fast_nominal`` at commit c1c3e1643d43, 14.6 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``trim_step``
     - ``trim_steps.max_step_pct``
     - at most 1.5 %
     - 0.76575 %
     - ff temp=27.0 vdd=1.2
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.76575 %
     - ff temp=27.0 vdd=1.2
     - met (stretch)
   * - ``trim_monotonic``
     - ``trim_steps.reversals``
     - at most 0
     - 0
     - ff temp=27.0 vdd=1.2
     - met
   * - ``matching``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.01
     - 0.0034585
     - ff temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0034585
     - ff temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met (stretch)

95% interval of sigma/mean from 30 samples (chi-square): 0.002754 to 0.004649.

typical_300
~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml matching --corner tt --samples 300 -j 3 --out build/crossings/typical_300`` at commit c1c3e1643d43, 71.1 CPU-minutes, exit status 0.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Limit
     - Value
     - Conditions
     - Status
   * - ``matching``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.01
     - 0.0036283
     - tt, sigma/mean of 300 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0036283
     - tt, sigma/mean of 300 samples
     - met (stretch)

95% interval of sigma/mean from 300 samples (chi-square): 0.003359 to 0.003944.

Observations
------------

- Cold is faster than hot at the slow process. At 1.08 V, code 0 runs at
  221.1 MHz and code 127 at 111.1 MHz at -40 C, against 161.3 MHz at code 0 at
  125 C (the sign-off's ss corner). The slowest ring is still the sign-off's
  ss corner, so no crossing asks a bench for a longer run than ss does.
- The NAND skew changes how strongly node n0 sets the period. The code 0 to 1
  step, which adds a unit on n0, is 0.912% with the NMOS narrower and 0.801%
  with it wider. The coarse boundary steps are 0.505% to 0.696% narrower and
  0.609% to 0.731% wider, with no reversal. The largest steps are 0.912% and
  0.841%, against 1.5% and the 1.0% stretch.
- ``trim_steps`` at ss and ff at 1.2 V and 27 C keep the same shape: largest
  step 0.926% at ss and 0.766% at ff, boundary steps 0.51% to 0.74%.
- The filter is worst with wcs rppd and ff current (``fast_wcs``): 8.05 mV
  drop and 0.319 ns, against 20 mV and 1 ns.
- The trimmed code is 26 at ``slow_bcs`` and 70 at ``fast_wcs``, inside the
  range, with 200.46 MHz and 200.24 MHz.
- Matching at ss and ff at 1.2 V and 27 C is close to tt (0.374% and
  0.346%). The 300-sample run at tt gives 0.363% with a 95% interval of
  0.336% to 0.394%, so both the 1.0% limit and the 0.5% stretch hold at the
  upper end of the interval.

Run time
--------

User and system time of each ``signoff sim`` call (GNU time):

.. list-table::
   :header-rows: 1

   * - Crossing
     - CPU-minutes
   * - ``slow_cold``
     - 14.2
   * - ``fast_hot_low``
     - 12.0
   * - ``slow_bcs``
     - 6.1
   * - ``fast_wcs``
     - 4.3
   * - ``nand_narrow``
     - 9.7
   * - ``nand_wide``
     - 9.8
   * - ``slow_nominal``
     - 18.8
   * - ``fast_nominal``
     - 14.6
   * - ``typical_300``
     - 71.1
   * - Total (``make crossings``)
     - 160.6

The run at commit 7f7c800b9f2e took 167.8 CPU-minutes.
The first cut's run took 251 CPU-minutes, 56.9 of them at ``slow_cold``.

Not run
-------

- ``supply_sweep``, ``matching`` at the temperature crossings, and the
  passive crossings at any supply or temperature other than the corner's
  own.
- Mismatch together with a crossing other than ``slow_nominal`` and
  ``fast_nominal``.
