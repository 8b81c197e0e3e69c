Counting figure moved by a rewritten reference period
=====================================================

To stop ``counting`` at the first reference fall after done, the first
deck wrote the reference period as a parameter, ``pulse(... 24.9n {ref_period})`` with
``.param ref_period=50n``, and used it in the control block too. Nothing else
in the netlist changed, and the run's end came after every edge that
``benches/counting.py`` reads. The count error still moved in its fourth
digit (``signoff sim signoff/ring_monitor.toml counting --corner CORNER``
with ``benches/counting.sp`` edited on top of c1c3e16, and the deck of
c1c3e16 as a scratch bench for the recorded row):

.. list-table::
   :header-rows: 1

   * - Corner
     - Deck
     - t_window_ns
     - count_error
   * - ff
     - as recorded
     - 800.0096
     - -0.4695
   * - ff
     - period as a parameter
     - 800.0148
     - -0.4699
   * - ff
     - period as a parameter, KLU solver
     - 800.0148
     - -0.4698
   * - tt
     - period as a parameter
     - 
     - -0.1191

The recorded tt figure is -0.1187.

Cause
-----

The only change in the netlist was how 50n is written, so the source's
breakpoints can have moved by no more than rounding. The window's edges,
however, reach the logic where ``adc_bridge`` sees ref_clk cross vdd/2, at
an analog time point, so the window time is quantized to the step grid near
each edge (20 ps). Any change to that grid moves the window by a fraction of
a step, here 5.2 ps, which is 6e-6 of the window and 4e-4 of a count. The
solver does the same through its rounding.

Fix
---

The netlist of ``counting`` is left exactly as recorded, and the stop time is
computed in the control block from the literal 35.05 ns and 50 ns. With that
deck the count error came back to -0.4695 at ff and -0.1187 at tt, with the
same window time. The KLU solver stays out of ``counting``.
