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
