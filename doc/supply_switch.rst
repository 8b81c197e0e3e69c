Supply switch
=============

The supply switch cuts a ring's supply ahead of its filter. It is a PMOS
header from VDD to VDD_SWITCHED and an NMOS clamp from VDD_SWITCHED to VSS,
both gated by one input, ``off`` (``analog/supply_switch.sp``). With ``off``
low the header is on and the clamp off. With ``off`` high the header is off
and the clamp holds VDD_SWITCHED at VSS, so that it does not float up on the
header's leakage. Both rings of the ageing pair use the same leaf, so they
see the same drop: ring A's copy, in ``ring_monitor_analog``, has ``off`` at
VSS and is always on; ring B's is driven by the logic.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - inout
     - supply, and the header's well
   * - off
     - input
     - high cuts VDD_SWITCHED off and clamps it
   * - vdd_switched
     - output
     - to the supply filter's vdd
   * - vss
     - inout
     - ground, the clamp's source and the substrate

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size
     - Reason
   * - Header, sg13_lv_pmos
     - 86/0.3 um, 20 fingers of 4.3 um
     - sized for about 40 ohm on at ff and -40 C, so at most 6 mV at the
       ring's highest current (about 150 uA, ff and code 0); 0.3 um rather
       than the minimum length, because a longer header leaks less for its
       on-resistance, and ring B's header must stay near 0.16 uA off at ff,
       1.32 V and 125 C
   * - Clamp, sg13_lv_nmos
     - 0.3/2 um
     - holds an idle VDD_SWITCHED within 5 mV against the header's leakage;
       narrow, because ring A's clamp is always off and its leakage at ff and
       125 C follows its drain width

The clamp was first 1/0.5 um (commit 5a8fdde). Off, it leaked 46.5 nA at
ff, 1.32 V and 125 C in the leakage run below on that layout. A scratch
transient of the schematic clamp alone at the same corner, not committed,
gave 40.1 nA at 1/1 um, so the leakage follows the drain and not the
channel. At 0.3/2 um it leaks 12.8 nA, and in the same scratch run it held
0.17 uA at 4.7 mV. Ring A's clamp counts in the disabled current of the
macro, whose limit is 1 uA.

Layout
------

``layout/supply_switch.tcl`` draws the leaf (``doc/layout.rst``), and
``signoff run signoff/supply_switch.toml`` holds it to the kit's DRC, the LVS
match and the row ``switch_drop``. Magic extracts the header as 20 devices of
4.3/0.3 um, which the LVS match merges into the schematic's one, and the
benches simulate the 20.

Results
-------

``switch_alone`` feeds the extracted filter from the extracted switch, with
``off`` at ground, and loads it with the extracted core at code 0 at each
corner's own supply and temperature. The divider hangs on the tap from VDD,
as in the macro, so its current stays out of the drop. The drop is the mean
of VDD minus VDD_RING over tap rises 4 to 10, the window of the ``filter``
bench. All figures are from ``signoff run signoff/supply_switch.toml`` at
commit 8e9c3e6, which ended with SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss
     - ff
   * - ``switch_drop``, VDD to VDD_RING
     - <= 20 mV
     - 8.85 mV
     - 5.91 mV
     - 12.77 mV
   * - Header alone, VDD to VDD_SWITCHED
     - 6 mV (budget)
     - 4.58 mV
     - 3.51 mV
     - 5.76 mV
   * - Code 0 frequency
     -
     - 267.8 MHz
     - 160.3 MHz
     - 414.0 MHz

The extraction carries no wiring resistance, so the switch's own wiring is
computed in ``doc/layout.rst``: 1.2 ohm, 0.18 mV at 150 uA. With it the
header's drop at ff is 5.94 mV, under its 6 mV budget by 0.06 mV.

``make switch-leakage`` runs the extracted switch alone at ff, 1.32 V and
125 C (``benches/leakage/switch_leakage.sp``), once on as in ring A and once
off as in an idle ring B, with VDD_SWITCHED unloaded. Its run at commit
8e9c3e6:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - On: current from VDD
     - 28.7 nA
   * - On: header gate leakage, into ``off``
     - 15.8 nA
   * - On: clamp leakage, into VSS
     - 12.8 nA
   * - Off: header leakage from VDD
     - 0.169 uA
   * - Off: clamp gate leakage, from ``off``
     - 5.0 nA
   * - Off: VDD_SWITCHED
     - 4.7 mV

The held node is read without ring B's core, whose own leakage can only pull
it lower.

In the monitor
--------------

``signoff/ring_monitor.toml`` lists the switch with its layout key, so every
bench there carries the extracted switch. Single benches at one corner each,
``signoff sim signoff/ring_monitor.toml BENCH --corner CORNER -j 1`` at
commit 8e9c3e6:

.. list-table::
   :header-rows: 1

   * - Row
     - Bench, corner
     - Limit
     - Without the switch
     - With the drawn switch
   * - ``filter_drop``
     - ``filter``, ff
     - <= 20 mV
     - 7.10 mV
     - 12.79 mV
   * - ``filter_tau``
     - ``filter``, ff
     - <= 1 ns
     - 0.231 ns
     - 0.423 ns
   * - ``disabled_current``
     - ``disabled``, ff, 1.32 V, 125 C
     - <= 1 uA
     - 0.288 uA
     - 0.316 uA
   * - ``trim_coverage_slow``
     - ``span``, ss, 1.2 V, 27 C
     - >= 210 MHz
     - 233.0 MHz
     - 231.55 MHz

The figures without the switch are from the whole ``.ci/run`` of commit
e8841c8 (``doc/datasheet_rows.rst``). The filter's time constant nearly
doubles, because with the core disabled the header's 40 ohm adds to the
rppd's 50 ohm. The disabled current grows by 28.7 nA, ring A's header gate
and clamp leakage, as the leakage run gives. The same ``span`` run
gave 117.09 MHz at code 127 (``trim_coverage_fast``, at most 190 MHz) and a
divide ratio of 4.0001 at ss's own supply and temperature.

The extracted header is 20 devices, which every bench of the monitor now
evaluates at each time step. On this shared machine
the runs above took 26.6 s (``filter``, ff), 102 s (``disabled``, ff) and
246 s (``span``, ss) of CPU time, against 21, 81 and 284 s in the
``.ci/run`` of commit e8841c8 (``doc/cpu_time.rst``). These are single runs
on a loaded machine, not a measured cost.

Not run
-------

- The whole ``signoff/ring_monitor.toml`` and every other bench and corner
  of it with the drawn switch.
- Ring B's switch with its ring: the pair benches and the idle VDD_RING_B
  with ring B's core belong to ``ring_reference``.
- The leakage run at tt and ss.
