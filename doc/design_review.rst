Design review
=============

The plan was broken by hand calculation and concrete cases before any circuit
existed, and a second pass read the plan against the specification later. Each
row below is a case that failed the plan as first written, with the fix that
the design now carries and the run that shows it. In the first three reviews,
quoted figures come from the whole ``.ci/run`` in a fresh clone of commit
e149358 with an empty HOME, in which every bench simulated the drawn core
from its extracted layout and the divider and the filter as schematics,
unless a row names another run. In the fourth, they come from the whole
``.ci/run`` in a fresh clone of commit a134c62 with an empty HOME, in which
the core, the divider and the filter are all extracted layouts. That run
met every row again (``README.md``, Results).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - With the kit's process spread, code 0 at ss fell below 210 MHz and code
       127 at ff rose above 190 MHz, and code 0 at ff, 1.32 V and -40 C passed
       the counter's 400 MHz limit.
     - serious
     - Trim ratio near 2.1 between code 0 and code 127. The ring-domain logic
       is timed at 8 ns, so the ceiling is 500 MHz.
     - ``span`` at every corner (rows ``trim_coverage_slow``,
       ``trim_coverage_fast``), project row ``ceiling`` at each corner's own
       supply and temperature: met, worst 233.0 MHz at ss, 174.1 MHz and
       417.3 MHz at ff. The flow bench (``doc/flow.rst``) times clk_div at
       8 ns: setup slack 5.32 ns slow and 6.82 ns fast.
   * - R2
     - Matching-area devices with short channels gave R_eq near 8 kOhm, so
       the ring ran fast and both coverage rows failed.
     - serious
     - Devices sized from the R_eq budget at 0.4 um2 or more, with no length
       ceiling.
     - ``make stage-delay`` (``benches/design/stage_delay.sp``): R_eq 6.1 and
       6.3 kOhm with sharp edges, on the drawn core's sizes. Then ``span``, met as in R1.
   * - R3
     - The first code landed after the end of a 1.2 us ``counting`` run.
     - serious
     - The window opens three reference cycles after reset release, the run
       lasts 1.7 us, and the bench fails unless done rose.
     - ``counting`` at every corner: done rose and count_error printed at
       tt, ss and ff (-0.12, 0.49, 0.53), done 1.16 to 1.26 us after en.
   * - R4
     - At ss the code returned up to five reference edges after the window
       closed, inside a four-cycle gap, so it changed in the next window.
     - serious
     - Eight-cycle gap. ``early_changes`` counts code changes while the
       logic's own window net is high.
     - ``counting`` at every corner (row ``code_stable``): 0 at tt, ss and
       ff. Logic bench cases ``code_in_gap_15mhz`` and ``code_in_gap_125mhz``
       (``doc/logic.rst``): the code landed on gap cycle 7 of 8 at 15 MHz, no
       miss.
   * - R5
     - ``startup_supply`` could not trigger at ss, where the ramp ends at
       1.08 V, and at ff judged the swing against the final supply.
     - serious
     - The trigger is the ramp's own time, 1 us x 1.08/vdd, a deck parameter.
       Swing thresholds are 10% and 90% of VDD at each instant.
     - ``tests/test_startup.py`` (ramps to 1.08 and 1.32 V), then
       ``startup_supply`` at every corner and temperature: met, worst 16.7 ns
       at ss and 125 C.
   * - R6
     - With en high through power-up the logic never resets, so done could
       rise with a random code, and an equality compare could hold the first
       window off for 8192 cycles.
     - serious
     - en low is the only reset and must be low while VDD ramps (datasheet).
       Every terminal count compares with >=.
     - Logic bench case ``random_start`` (24 trials from random flop states,
       ``doc/logic.rst``): right codes from reference cycle 8220 at the
       latest, against the bound of 8248, and no gap or window overrun.
       Reset test ``logic_reset`` on the mapped netlist: 0 unknown outputs.
   * - R7
     - The reference domain toggled about 35 flops with en low.
     - serious
     - ref_clk is gated by en with a plain AND at the logic's entry.
     - Logic bench case ``quiet_disabled``: 0 bit changes on the 43 nets of
       the design over 64 reference cycles with en low.
   * - R8
     - A coarse unit on a single node made the 15 to 16 step nearly vanish,
       and 1 fF more reversed it.
     - serious
     - Each coarse unit is sixteen sub-units dealt round all seven nodes.
     - ``trim_steps`` at tt on the extracted core (whole sign-off): largest
       step 0.85%, no reversal. NAND signal NMOS at -20% and +20% in
       the extracted netlist (``make crossings``, ``doc/crossings.rst``):
       largest step 0.912% and 0.841%, boundary steps 0.505% to 0.732%, no
       reversal.
   * - R9
     - A tap on node 6 measured rising to rising took up to 23 ns to start at
       ss and 125 C.
     - minor
     - Tap on node 1. t_start ends at the third transition of either polarity.
     - ``startup_enable`` at every corner and temperature: met, worst
       14.4 ns at ss and 125 C.
   * - R10
     - win_long was used unsynchronised.
     - minor
     - Two-flop synchroniser, sampled at each window start.
     - Logic bench case ``win_long_switch``: 24 windows, 14 switches, every
       window 16 or 8192 cycles as sampled at its start.
   * - R11
     - In a single row the feedback wire loads node 6 by about 11 fF.
     - minor
     - Folded slice order, no node wire over two slices.
     - Extracted core (``signoff extract signoff/ring_core.toml``): 15.5 to
       17.9 fF of wiring a node against the 7 fF estimate, of which 5.1 to
       5.7 fF couples the node to its own bottom plates
       (``doc/layout.rst``). Extracted ``span`` at ss: code 0 at 233.0 MHz.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - A TSPC stage that races through divides by two, and a prediction taken
       from clk_div follows it, so ``count_error`` stays at 0 with a code
       twice too large.
     - serious
     - ``count_error`` predicts from the tap buffer's output (the undivided
       ring) over the same window. ``span`` prints the divide ratio at codes
       0 and 127, held to 3.98 to 4.02 at each corner's own supply and
       temperature, which includes the fastest input (ff, 1.32 V, -40 C).
     - Project rows ``divide_ratio_code0`` and ``divide_ratio_code127``: 4.000
       at every corner. The planted fault
       ``tests/faults/divider_output_stage.patch`` takes clk_div from the first
       stage in the divider's schematic and layout alike, so LVS still
       matches, and the sign-off's fault check sees ``divide_ratio_code0``
       fail (``doc/failures/divider_fault_on_schematic.rst``).
   * - S2
     - With win_long held high, a window opening two reference cycles after
       reset samples the synchroniser's reset value, so the first window is
       16 cycles long.
     - serious
     - The window opens three reference cycles after reset release, when the
       synchronised win_long is valid.
     - Logic bench case ``win_long_first_window``: the first window lasts
       8192 cycles.
   * - S3
     - Coverage and trim step are held on the extracted core, but the core is
       only schematic. 5 fF a node more than budgeted would pull code 0 at ss
       under 210 MHz unseen.
     - serious
     - ``ring_core`` gets a drawn layout and a configuration of kind analog
       with DRC, LVS and extracted ``span`` and ``trim_steps``.
     - Built: ``signoff/ring_core.toml`` (DRC, LVS, ``core`` bench), and
       every bench of ``signoff/ring_monitor.toml`` simulates the extracted
       core. The planted fault ``tests/faults/trim_gate_neighbour_line.patch``
       fails ring_core's lvs.

Third review: drawn core, model and logic flow
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - A 1.14 um square fine unit is under the MIM minimum area, and Magic's
       generator silently draws 2 um for it.
     - serious
     - Unit of 1.14 x 1.145 um in schematic and layout, painted by the
       script (``doc/failures/fine_unit_not_legal.rst``).
     - ``signoff run signoff/ring_core.toml`` in the whole .ci/run: DRC
       clean, LVS match, SIGNOFF PASS.
   * - D2
     - The drawn unit loads its node more than the schematic's, so code 0 at
       ss falls towards 210 MHz and start-up at ss and 125 C towards 20 ns.
     - serious
     - The whole core was drawn and extracted in one pass, and the ring's
       lengths were then set on the extracted load
       (``doc/failures/drawn_load_slowed_code0.rst``). The drawn array also
       reversed every coarse boundary; rows are now 1 um apart and reordered
       (``doc/failures/coarse_boundary_reversal.rst``).
     - Whole sign-off: code 0 at ss 233.0 MHz (``span``, and ``core`` in
       ``signoff/ring_core.toml``), code 127 at ff 174.1 MHz, start-up after
       the supply at ss and 125 C 16.7 ns, largest step 0.85% at tt. Every
       other binding row keeps at least 10%.
   * - D3
     - The model fit has more parameters than fitting points.
     - serious
     - Six fitted numbers from codes 0 and 127 at six supply and temperature
       points (twelve periods), code 64 never fitted, error as a magnitude,
       and project row ``model_interior`` at 1.14 V and 85 C
       (``doc/model.rst``, ``doc/failures/model_cross_fit.rst``).
     - ``model`` bench in the whole sign-off: error_pct 0.05%, 0.56% and 0.70% at
       tt, ss and ff, error_interior_pct 0.38% at tt. The planted
       fault ``tests/faults/coarse_line_tied_off.patch`` fails
       ``model_interior``.
   * - D4
     - CI did not fit 30 minutes with the drawn core, the model and the flow.
     - serious
     - Runs stop at their last edge, searches interpolate, coarser steps
       where the figure does not move, and both configurations run side by
       side (``doc/benches.rst``).
     - ``signoff sim`` at tt: 2836 s before, 1641 s after, on the schematic.
       A 1 Tohm shunt on every node cut the cold runs four to six times
       (``doc/benches.rst``). The whole .ci/run with the drawn core, model,
       logic benches and flow: 23.5 minutes on 8 cores, 136 CPU-minutes of
       benches and 8.7 of faults (``doc/cpu_time.rst``).
   * - D5
     - The logic bench cannot reach the slowest clk_div.
     - minor
     - The logic bench drives clk_div from the model's clock source
       (``model/ring_clock.sv``) at 15 and 125 MHz.
     - Logic bench cases at both bounds, short and long windows: codes 12 and
       6144 at 15 MHz, 100 and 51200 at 125 MHz, no miss.
   * - D6
     - The random-start bound is one long window short.
     - minor
     - Bound of one long window plus two short ones, 8248 reference cycles.
     - Logic bench case ``random_start``, as in R6.
   * - D7
     - A 1 ps grid skews the long window.
     - minor
     - Every clk_div edge is the origin plus a whole number of half periods
       (``model/ring_clock.sv``).
     - Project row ``model_long_window`` in the whole sign-off: the
       long-window code minus f_div times the window is +0.18, -0.66 and -0.57 LSB at
       tt, ss and ff.

Fourth review: every analog block drawn, one macro
--------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - M1
     - The drawn divider's dynamic nodes carry their wiring (up to 3.7 fF on
       qa and qb against 1.95 fF of devices), which slows each stage's
       evaluate and precharge. At ff, 1.32 V and -40 C the ring runs near
       417 MHz at code 0, and a stage that misses a phase divides by other
       than four.
     - serious
     - Both stages in one row, each stage's dynamic nodes within five
       columns, clocks on Metal2 over the PMOS row so they take no channel
       track (``doc/divider.rst``, Layout).
     - ``divider_alone`` in ``signoff/divider.toml`` (the drawn core at code
       0 driving the drawn divider at each corner's own supply and
       temperature, row ``divider_fastest_input``): 4.000006, 4.000002 and 4.000001 ring periods per clk_div period at tt, ss and ff. ``span``
       and ``counting`` in ``signoff/ring_monitor.toml`` on the extracted
       divider at every corner.
   * - M2
     - A filter resistor that the extraction turned ideal would drop its
       thermal noise, and no noise run of the ring's supply would show it.
     - minor
     - The extracted netlist keeps the kit's ``rppd`` subcircuit (r3_cmc
       model), because the filter is drawn with the generator's rppd and
       EXTBlock is added to the GDS (``doc/failures/rppd_without_extblock.rst``).
     - ``make filter-noise``, once at tt outside CI: 0.9095 nV/sqrt(Hz) at
       VDD_RING at 1 MHz against sqrt(4kTR) = 0.9095 nV/sqrt(Hz) for the
       extracted 49.90 ohm (``doc/supply_filter.rst``). Not run at ss or ff.
   * - M3
     - The extraction is capacitance only, so a strap of the macro that is
       too narrow, or that passes through single via cuts, drops the ring's
       supply with no bench seeing it. The first draw returned the ring's
       ground through single cuts, about 40 ohm
       (``doc/failures/ring_ground_through_cuts.rst``).
     - serious
     - The ring's supply and ground stay on Metal1 between the pins and the
       core, with the ring's own ground rail strapped to the filter's vss.
       The straps' resistance is computed from the drawn widths
       (``doc/layout.rst``, Straps): the VDD_RING strap and the filter's
       wiring drop 0.10 mV at 150 uA, the whole path from pin to pin
       0.40 mV.
     - Hand calculation only, not simulated. ``signoff/ring_monitor_analog.toml``
       holds the straps' connectivity and capacitance: DRC clean, LVS match,
       LEF check, row ``macro_lowest_load`` (269.69, 232.96 and 311.06 MHz at tt, ss and ff, 1.2 V, 27 C), and the planted fault
       ``tests/faults/macro_vdd_ring_on_vdd.patch`` fails the macro's lvs.

Fifth review: the model's trim steps
------------------------------------

The model was read against the drawn array. Its figures come from the runs
named in the row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - L1
     - The model's period was linear in code, so its 127 steps were not
       those of the drawn array, and its reversal count could not fail
       whatever the array did. On the extracted core at tt, fine 7 to 13
       are worth less than fine 0 to 6, and the coarse boundary steps grow
       along the code. The straight line's steps were 0.78 to 1.81 times the
       array's.
     - serious
     - The model bench reads the extracted array's load at all 128 codes
       from one AC run with the ring stopped, at the corner's own process
       and cap corner, and scales the measured code 0 and code 127 periods
       between them (``doc/model.rst``). A reversal in the array's load is a
       reversal in the model (``tests/test_model.py``).
     - ``make linearity`` at commit c1934f5 (every code at tt on the
       extracted core, ``doc/linearity.rst``): the model within 0.135% of
       the transistors at every code and each model step within 0.057
       percentage point. The model bench at every corner in the whole
       ``.ci/run`` of commit e8841c8: ``model_agreement`` 0.075%, 0.56% and
       0.49% at tt, ss and ff, ``model_trim_step`` 0.85% at tt (the
       transistors' own largest step, code 0 to 1), no reversal,
       ``model_interior`` 0.25%.

Sixth review: the ageing pair
-----------------------------

The third and fourth rounds of the plan's review (Design review of the
architecture, sections "Third round" and "Fourth round") read the ageing
pair before it was built. Its findings E1 to E5 and F1, F2 are below; F3 and F4 concern
the whole IP as one hard macro, which is not built yet. Figures come from the
whole ``.ci/run`` in a fresh clone of commit e747702 with an empty HOME unless
a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - E1
     - Ring B's header cannot meet both a 3 mV drop and its share of the
       1 uA disabled current: 20 ohm needs 68 um at 0.13 um (0.82 uA off at
       ff, 1.32 V, 125 C), and with the monitor's 0.29 uA the macro would
       reach 1.11 uA. Header A's gate leakage had no budget.
     - serious
     - Both rings carry the same header, 86/0.3 um, about 40 ohm, with a
       6 mV drop budget (``doc/supply_switch.rst``). Header A's gate
       leakage, ring B's clamp, tap buffer and divider count in the
       disabled current, held on the macro with the reference.
     - ``disabled_pair_current`` at ff, 1.32 V, 125 C: 0.551 uA
       (<= 1). ``switch_drop`` in ``signoff/supply_switch.toml``, and the
       header's drop at ff with the switch's wiring, 5.94 mV against its
       6 mV budget (``doc/supply_switch.rst``).
   * - E2
     - With the window generator on clk_div_b but the win_long synchroniser
       on ref_clk, the first ratio window with win_long high lasts 16
       cycles, since it opens before the synchronised win_long rises.
     - serious
     - In ratio mode the window generator, its reset synchroniser and the
       win_long synchroniser share the selected clock and one reset
       (``doc/logic.rst``, Ratio mode).
     - ``logic``: ratio cases at 15 and 125 MHz with win_long high from the
       first window, 0 failures; the slip that leaves the synchroniser on
       ref_clk gave ``failures = 1`` on a scratch copy (``doc/logic.rst``).
   * - E3
     - An idle second ring in every deck costs 2.38 times a time step, about
       320 CPU-minutes for all decks.
     - serious
     - Ring B is its own subcircuit, ``analog/ring_reference.sp``, included
       only by the pair benches and ``ratio``; ring_monitor_analog gains
       only header A. Each pair run is sized to its periods.
     - ``doc/cpu_time.rst``: ``pair`` 61 to 121 s a run, ``pair_ageing`` 105 to
       227 s, ``pair_drift`` 278 s a draw on average, ``disabled_pair`` 65 s,
       ``ratio`` 585 s. The whole ``.ci/run`` took
       23.5 minutes.
   * - E4
     - A one-draw drift budget of 0.1% fails about one draw in four; the
       estimated 1 sigma drift is 0.085 to 0.097%.
     - serious
     - Budget 0.3% for every draw; the drift's sigma over 30 seeds is made
       by ``make pair-drift``; the docs say that ageing under about 0.3% is
       read only at the baseline's supply and temperature
       (``doc/ageing.rst``).
     - ``pair_drift``, five fixed draws at tt: 0.016 to 0.070%, every draw met. ``make pair-drift`` at
       commit f7341a2, 30 draws: sigma 0.037 to 0.082% at the four ends,
       largest drift 0.163%, no draw over 0.3% (``doc/pair_drift.rst``).
   * - E5
     - Strap and filter wiring resistance is never simulated, since the
       extraction is capacitance only.
     - minor
     - Each strap's resistance computed from its drawn width and kept under
       1 mV at 150 uA.
     - Hand calculation only, not simulated (``doc/layout.rst``, Straps):
       every strap under 0.11 mV, the whole path from the vdd pin to the
       core's VDD_RING rail 0.42 mV at 150 uA.
   * - F1
     - In ratio mode the 8-cycle gap is 64 ns at 125 MHz, while the code
       loads up to about 232 ns after a window falls, so the code would
       change inside the next window.
     - serious
     - The ratio pin selects a gap of 64 clk_div_b cycles, 512 ns at
       125 MHz (``doc/logic.rst``).
     - ``logic``: ratio cases at 15 and 125 MHz for both clocks check that
       no code changes inside a window, 0 failures.
   * - F2
     - The pair bench had no budget: about 11 minutes a run, 68 CPU-minutes
       with its fault at every corner.
     - serious
     - Each pair run budgeted at 5 CPU-minutes, the ratio run at 15; the
       pair's planted slip (ring B's header drawn at twice ring A's width,
       ``tests/faults/reference_header_doubled.patch``) aims at
       ``pair_ratio_typical``, judged at tt alone.
     - ``doc/cpu_time.rst``: every pair run under 300 s (longest ``pair_ageing`` at
       ss, 227 s), ``ratio`` 585 s, the pair fault's rerun of ``pair`` at tt
       77 s. The fault is caught by
       ``pair_ratio_typical``.

Seventh review: the two analog macros
-------------------------------------

The fourth and fifth rounds of the plan's review (Design review of the
architecture, sections "Fourth round" and "Fifth round") read the whole IP
as one hard macro before any of it was built. Ring B's macro and the two
macros' supply pins and Liberty views, the plan's first step, are built now.
The top itself, with its flow, constraints, views, bench and planted slip, is
not, so F2, F3, F4, G2, G3 and G4 and the SDC half of G5 have no run yet and
stay open with the top's items in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - The kit's grid cannot reach supply pins on TopMetal2, and the macros'
       lowercase ``vdd`` and ``vss`` match none of the kit's global
       connections, so both macros would stay unpowered and LVS would still
       match.
     - serious
     - Both macros' supply pins are full-height TopMetal1 bars, with
       TopMetal2 free over the macro. ``flow/pdn.tcl`` adds global
       connections for the macros' pins, a macro grid with only the
       TopMetal1 to TopMetal2 connection, and a stop when a macro supply pin
       is on no net. ``flow/macro_supply_cuts.tcl`` stops when a bar has no
       cut. The macros are 77.465 um tall, so that a stripe of each net
       lands on each bar at any placement
       (``doc/failures/supply_bar_between_stripes.rst``).
     - ``make macro-pdn`` at commit 94244e3: two TopVia2 cuts on each of the
       four bars, all shapes connected on VDD and VSS. ``make
       macro-pdn-sweep``: a cut on every pin at all 379 placements over one
       pitch. With the global connections removed the session stops with
       ``PDN-9001`` (``doc/layout.rst``, Power from the kit's grid).
   * - G5
     - With no arcs in a macro's Liberty, a generated clock on its clk_div
       is accepted at its master's period and leaves the ring domain
       untimed.
     - serious
     - Each macro has Liberty views at typical, slow and fast with its pins,
       input capacitances and no arcs, and the top's SDC will put primary
       clocks of 8 ns on both clk_div pins.
     - ``make macro-liberty`` at commit 94244e3: OpenSTA and Yosys read all
       six views with no warning (``doc/layout.rst``, Liberty views). The
       SDC is not written yet.
