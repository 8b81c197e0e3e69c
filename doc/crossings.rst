Crossing runs
=============

The sign-off corners pair each process extreme with the supply and temperature
that push it the same way: ss at 1.08 V and 125 C with wcs passives, and ff at
1.32 V and -40 C with bcs passives. The specification's ranges (1.08 to 1.32 V,
-40 to 125 C junction, the PDK's process and passive corners) also allow
crossings, in which one extreme works against another. We run each block's
shortest bench once at each crossing, outside CI, with ``make crossings``.
Every figure here is on the schematic with the estimated wire loads of 7 fF a
ring node, because the core is not drawn yet.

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
     - trim_steps, with XMN0 of the ring 20% narrower (0.664 um)
   * - ``nand_wide``
     - tt
     - 1.2 V
     - 27 C
     - typical
     - trim_steps, with XMN0 of the ring 20% wider (0.996 um)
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

The NAND skew cannot include that configuration, because its ``ring`` entry
would be the one that binds. ``benches/crossings/nand_skew.toml`` therefore
includes the locked limits and repeats the cells, the ``trim_steps`` bench and
the options, with the ring read from ``$ring``. The make target writes the two
skewed copies of ``analog/ring.sp`` to ``build/crossings/`` with
``benches/crossings/skew.py``, so the schematic itself carries no switch.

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

``make crossings`` ran once, whole, at commit e5d3a04f2e45 with a clean tree.
It took 251 CPU-minutes and 1 h 53 min with three ngspice processes at most,
and ended with an error because one row was not measured.

- Every binding row that was measured was met at every crossing, and no block
  stopped working. The divider divides by 4.000 everywhere, the counter is
  within 0.3 LSB, no code changes inside a window and no node toggles with en
  low.
- ``disabled_current`` was not measured at ``slow_cold``. The leakage there is
  0.35 nA, and the sign-off takes a value under a thousandth of its limit for
  a missing unit prefix.
- The stretch row ``trim_step_stretch`` was missed at ``slow_nominal``
  (1.007% against 1.0%). The specification holds the trim step at tt alone,
  where it is 0.89%.
- Start-up is judged at the tap buffer's output, as the benches on this
  commit do. Judging ring node n1 as well is not in these figures.

The tables below are written by ``benches/crossings/collect.py`` from the
run folders. Values are as the sign-off prints them, and Conditions is where
each row ran.

slow_cold
~~~~~~~~~

``signoff sim benches/crossings/crossings.toml span startup_enable startup_supply disabled filter counting --corner slow_cold --at vdd=1.08 --at temp=-40 -j 3 --out build/crossings/slow_cold`` at commit e5d3a04f2e45, 56.9 CPU-minutes, exit status 1.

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
     - 260.4 MHz
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 112.24 MHz
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``counting``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.287 LSB
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``counting_typical``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - -0.287 LSB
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
     - 10.405 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``startup_supply``
     - ``startup_supply.t_start_ns``
     - at most 20 ns
     - 11.159 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``disabled_current``
     - ``disabled.i_disabled_ua``
     - at most 1 uA
     - none
     - none
     - not measured
   * - ``disabled_quiet``
     - ``disabled.toggles``
     - at most 0
     - 0
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 3.0291 mV
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.31473 ns
     - slow_cold temp=-40.0 vdd=1.08
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 260.4 MHz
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

``signoff sim benches/crossings/crossings.toml span startup_enable startup_supply disabled filter counting --corner fast_hot_low --at vdd=1.08 --at temp=125 -j 3 --out build/crossings/fast_hot_low`` at commit e5d3a04f2e45, 12.1 CPU-minutes, exit status 0.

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
     - 238.9 MHz
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 119.76 MHz
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``counting``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - 0.19 LSB
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``counting_typical``
     - ``counting.count_error``
     - at least -1, at most 1 LSB
     - 0.19 LSB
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
     - 9.6425 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``startup_supply``
     - ``startup_supply.t_start_ns``
     - at most 20 ns
     - 11.409 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``disabled_current``
     - ``disabled.i_disabled_ua``
     - at most 1 uA
     - 0.26852 uA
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
     - 2.615 mV
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.21832 ns
     - fast_hot_low temp=125.0 vdd=1.08
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 238.9 MHz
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

``signoff sim benches/crossings/crossings.toml span filter trimmed --corner slow_bcs -j 3 --out build/crossings/slow_bcs`` at commit e5d3a04f2e45, 7.8 CPU-minutes, exit status 0.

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
     - 268.63 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 130.76 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trimmed_frequency``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.4 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``trimmed_every_process``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 200.4 MHz
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``enabled_current``
     - ``trimmed.i_enabled_ua``
     - at most 600 uA
     - 76.768 uA
     - slow_bcs temp=27 vdd=1.2
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 1.8606 mV
     - slow_bcs
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.21707 ns
     - slow_bcs
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 183.98 MHz
     - slow_bcs
     - met
   * - ``divide_ratio_code0``
     - ``span.div_ratio_code0``
     - at least 3.98, at most 4.02
     - 4.0002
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

``signoff sim benches/crossings/crossings.toml span filter trimmed --corner fast_wcs -j 3 --out build/crossings/fast_wcs`` at commit e5d3a04f2e45, 8.1 CPU-minutes, exit status 0.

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
     - 339.84 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trim_coverage_fast``
     - ``span.f_code127_mhz``
     - at most 190 MHz
     - 152.77 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trimmed_frequency``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 199.44 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``trimmed_every_process``
     - ``trimmed.f_trimmed_mhz``
     - at least 198, at most 202 MHz
     - 199.44 MHz
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``enabled_current``
     - ``trimmed.i_enabled_ua``
     - at most 600 uA
     - 101.94 uA
     - fast_wcs temp=27 vdd=1.2
     - met
   * - ``filter_drop``
     - ``filter.drop_mv``
     - at most 20 mV
     - 7.1268 mV
     - fast_wcs
     - met
   * - ``filter_tau``
     - ``filter.tau_ns``
     - at most 1 ns
     - 0.31616 ns
     - fast_wcs
     - met
   * - ``ceiling``
     - ``span.f_code0_mhz``
     - at most 500 MHz
     - 457.86 MHz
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

``signoff sim benches/crossings/nand_skew.toml trim_steps --corner tt -D ring=build/crossings/ring_nand_narrow.sp -j 3 --out build/crossings/nand_narrow`` at commit e5d3a04f2e45, 8.3 CPU-minutes, exit status 0.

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
     - 0.95541 %
     - tt
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.95541 %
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

``signoff sim benches/crossings/nand_skew.toml trim_steps --corner tt -D ring=build/crossings/ring_nand_wide.sp -j 3 --out build/crossings/nand_wide`` at commit e5d3a04f2e45, 8.5 CPU-minutes, exit status 0.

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
     - 0.89273 %
     - tt
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.89273 %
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

``signoff sim benches/crossings/crossings.toml trim_steps matching --corner ss --at vdd=1.2 --at temp=27 -j 3 --out build/crossings/slow_nominal`` at commit e5d3a04f2e45, 20.3 CPU-minutes, exit status 0.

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
     - 1.0069 %
     - ss temp=27.0 vdd=1.2
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 1.0069 %
     - ss temp=27.0 vdd=1.2
     - missed (stretch)
   * - ``trim_monotonic``
     - ``trim_steps.reversals``
     - at most 0
     - 0
     - ss temp=27.0 vdd=1.2
     - met
   * - ``matching``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.01
     - 0.0035211
     - ss temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0035211
     - ss temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met (stretch)

95% interval of sigma/mean from 30 samples (chi-square): 0.002804 to 0.004733.

fast_nominal
~~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml trim_steps matching --corner ff --at vdd=1.2 --at temp=27 -j 3 --out build/crossings/fast_nominal`` at commit e5d3a04f2e45, 20.1 CPU-minutes, exit status 0.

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
     - 0.78415 %
     - ff temp=27.0 vdd=1.2
     - met
   * - ``trim_step_stretch``
     - ``trim_steps.max_step_pct``
     - at most 1 %
     - 0.78415 %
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
     - 0.0032409
     - ff temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0032409
     - ff temp=27.0 vdd=1.2, sigma/mean of 30 samples
     - met (stretch)

95% interval of sigma/mean from 30 samples (chi-square): 0.002581 to 0.004357.

typical_300
~~~~~~~~~~~

``signoff sim benches/crossings/crossings.toml matching --corner tt --samples 300 -j 3 --out build/crossings/typical_300`` at commit e5d3a04f2e45, 108.9 CPU-minutes, exit status 0.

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
     - 0.0032063
     - tt, sigma/mean of 300 samples
     - met
   * - ``matching_stretch``
     - ``matching.f_mhz, sigma/mean``
     - at most 0.005
     - 0.0032063
     - tt, sigma/mean of 300 samples
     - met (stretch)

95% interval of sigma/mean from 300 samples (chi-square): 0.002969 to 0.003486.

Misses
------

``disabled_current`` at ``slow_cold``
  The bench printed ``i_disabled_ua = 0.0003455`` with no toggle, so the
  circuit is quiet and leaks 0.35 nA at -40 C. The sign-off refuses a figure
  under a thousandth of a one-sided limit in the same unit unless the
  bench's ``as_printed`` lists it, and marks the row not measured. This is no
  circuit fault. The fix is ``as_printed = ["i_disabled_ua"]`` on the
  ``disabled`` bench in ``signoff/ring_monitor.toml``, and then a rerun of
  this crossing. The same would hit any corner whose leakage falls under
  1 nA. The row itself is held at ff, 1.32 V and 125 C, where the sign-off
  run gives 0.306 uA.

``trim_step_stretch`` at ``slow_nominal``
  The largest step is at code 1 to 2 (1.007%), next to code 0 to 1 (0.992%).
  As the period is linear in code, the largest step is near (R - 1)/127,
  where R is the ratio of code 0 to code 127 frequency. R is 2.29 at ss
  against 2.14 at tt, because the wcs MIM units are 10% larger while the
  wiring and device loads of each node do not scale with them. The passive
  crossings confirm it: ss with bcs gives R = 2.05 and ff with wcs 2.22 at
  1.2 V and 27 C. No change is proposed, since the specification holds the
  step at tt. If the stretch goal were wanted at ss, R would have to come
  down by about 0.5% at every corner, which narrows one of the coverage
  margins (code 0 at ss keeps 27%, code 127 at ff 10%) and gains nothing at
  tt.

Observations
------------

- Cold is faster than hot at the slow process. At 1.08 V, code 0 runs at
  260.4 MHz and code 127 at 112.2 MHz at -40 C, against 183.2 MHz and near
  80 MHz at 125 C. The slowest ring is therefore still the sign-off's ss
  corner, and no crossing asks a bench for a longer run than ss does.
- The NAND skew changes how strongly node n0 sets the period. Steps that add
  a unit on n0 (codes 0 to 1, 7 to 8 and 14 to 15) are 0.955%, 0.899% and
  0.849% with XMN0 narrower, and 0.835%, 0.786% and 0.742% with it wider,
  about 7% either way.
- Each coarse boundary from code 31 to code 96 takes one unit off n0 and adds
  one on two other nodes, so its step shrinks as n0's grows. These steps are
  0.44% to 0.65% with XMN0 narrower and 0.51% to 0.75% with it wider. The
  boundaries at codes 15 to 16 and 111 to 112 move one unit onto n1 or n6
  alone and are the same in both copies (0.79% and 0.44%). A reversal would
  need n0's weight to roughly double, so the case of the single-node coarse
  unit does not come back.
- The four ``trim_steps`` runs keep the same shape of steps. The
  lowest boundary step is 0.417% (code 111 to 112, ff at 1.2 V and 27 C).
- The filter is worst with wcs rppd and ff current (``fast_wcs``): 7.13 mV
  drop and 0.316 ns, against 20 mV and 1 ns.
- ``ceiling`` stays at 457.9 MHz at ``fast_wcs``, because code 0 switches in
  no capacitor and hardly depends on the MIM corner.
- The trimmed code is 41 at ``slow_bcs`` and 73 at ``fast_wcs``, inside the
  range, with 200.40 MHz and 199.44 MHz.
- Matching at ss and ff at 1.2 V and 27 C is close to tt. The 300-sample run
  at tt gives 0.321% with a 95% interval of 0.297% to 0.349%, so both the
  1.0% limit and the 0.5% stretch hold at the upper end of the interval.

Run time
--------

.. list-table::
   :header-rows: 1

   * - Crossing
     - CPU-minutes
   * - ``slow_cold``
     - 56.9
   * - ``fast_hot_low``
     - 12.1
   * - ``slow_bcs``
     - 7.8
   * - ``fast_wcs``
     - 8.1
   * - ``nand_narrow``
     - 8.3
   * - ``nand_wide``
     - 8.5
   * - ``slow_nominal``
     - 20.3
   * - ``fast_nominal``
     - 20.1
   * - ``typical_300``
     - 108.9
   * - Total (``make crossings``)
     - 251.0

The 300 matching samples take 22 s each. ss at -40 C costs four to six times
the CPU time of the same bench at ff and 125 C. ``counting`` alone took
29 minutes there, against 6.4 minutes at ``fast_hot_low`` and 16.5 minutes at
the sign-off's ss corner.

Not run
-------

- The drawn and extracted core. Every figure here is on the schematic.
- Start-up judged at ring node n1.
- ``disabled_current`` at ``slow_cold``, as above.
- ``supply_sweep``, ``matching`` at the temperature crossings, and the
  passive crossings at any supply or temperature other than the corner's
  own.
