Drawn load slowed code 0 below the slow coverage limit
======================================================

The first extraction of the drawn core, with the schematic's device sizes
(inverters 0.75/0.65 and 1.7/0.33 um), gave 207.9 MHz at code 0 at ss, 1.2 V
and 27 C against the limit of at least 210 MHz
(``signoff sim signoff/ring_monitor.toml span --corner ss``). The schematic
had given 267.5 MHz. Code 127 moved far less, to 103.4 MHz at ss and
150.2 MHz at ff, so the trim ratio stayed near 2.0.

Cause
-----

The 7 fF a node that the schematic carried for wiring was too small for the
drawn array. Each switched-off sub-unit loads its node through its bottom
plate, and the drawn plate couples to ground, to its neighbours and to the
lines (about 1.4 fF in all per unit) where the schematic had only the
switch's drain junction. The TopMetal1 strap and the channel add 9 to 11 fF
a node more. Code 0 lost 22% and code 127 11%.

Fix
---

The channel lengths were cut, which raises the drive and lowers the stages'
own load, so both ends of the trim range speed up by nearly the same factor.
Scratch runs of the extracted netlist with the devices resized (outside the
project) gave, for code 0 at ss, code 127 at ff and code 127 at ss's own
1.08 V and 125 C:

.. list-table::
   :header-rows: 1

   * - Inverter NMOS / PMOS (um)
     - Code 0, ss
     - Code 127, ff
     - Code 127, ss, 1.08 V, 125 C
   * - 0.75/0.65, 1.7/0.33 (first cut)
     - 207.9 MHz
     - 150.2 MHz
     - 71.0 MHz
   * - 0.86/0.65, 1.95/0.33
     - 226.0 MHz
     - 166.0 MHz
     - 79.1 MHz
   * - 0.75/0.58, 1.7/0.30
     - 232.0 MHz
     - 166.9 MHz
     - 78.5 MHz
   * - 0.75/0.55, 1.7/0.28
     - 247.0 MHz
     - 177.3 MHz
     - 83.2 MHz
   * - 0.75/0.56, 1.7/0.29
     - 240.4 MHz
     - 172.7 MHz
     - 81.2 MHz

Wider devices raise the stages' own load with their drive, so code 127 speeds
up more than code 0 and the coverage rows close in. Shorter channels keep the
ratio.

The array was then redrawn with 1 um between the rows' plates, to cure the
reversed coarse boundaries of ``doc/failures/coarse_boundary_reversal.rst``.
The longer straps slowed the ring again, and the same runs on the redrawn core
gave:

.. list-table::
   :header-rows: 1

   * - Inverter NMOS / PMOS (um)
     - Code 0, ss
     - Code 127, ff
     - Code 127, ss, 1.08 V, 125 C
   * - 0.75/0.56, 1.7/0.29
     - 228.7 MHz
     - 170.9 MHz
     - 80.4 MHz
   * - 0.75/0.54, 1.7/0.28
     - 237.0 MHz
     - 177.0 MHz
     - 83.2 MHz
   * - 0.75/0.56, 1.7/0.28 (chosen)
     - 233.0 MHz
     - 174.1 MHz
     - 81.7 MHz

The chosen lengths hold code 127 at ff 9% under 190 MHz, and give a 12.2 ns
period at ss, 1.08 V and 125 C, so that start-up after the supply ramp, which
takes up to one and a half periods by phase, stays within 18.4 ns, also 9%
inside its limit. The two margins cannot both reach 10%, because code 127
runs 2.13 times faster in the first case than in the second. Code 0 at ss
keeps 11%. The NAND's signal NMOS takes the same 0.56 um length. Lengths are
multiples of 10 nm, because Magic's generator rounds a 0.285 um gate to
0.29 um. The layout script reads the same sizes.
