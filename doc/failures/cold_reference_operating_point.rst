Operating point with ring B clamped at -40 C
============================================

With ring B's switch off at t = 0, the pair benches start from an operating
point in which ring B's supply is clamped to ground and every node of ring B
rests near 0 V behind devices that are all off. At -40 C this operating point
failed in two ways, in runs of ``signoff sim signoff/ring_monitor.toml`` on
the decks of commit 9efcdf9:

- ``pair`` at ff (1.32 V, -40 C) with the KLU solver: gmin and source stepping
  failed, the transient operating point stopped with "timestep too small",
  and every node of ring A read NaN. With Sparse 1.3 the same deck converged.
- ``pair_drift --samples 2`` with Sparse 1.3: the point at 1.32 V and -40 C
  failed in the same way in both mismatch draws, while the other points of
  the same runs converged. A scratch run with ``.nodeset`` of ring B's
  switched and filtered supplies at 0 V failed as well.

Cause
-----

No numerical cause was isolated. The failure needs ring B clamped at the
operating point and -40 C, where the off devices of the unpowered ring leak
least, and it moves with the solver and the mismatch draw.

Fix
---

The pair benches run on Sparse 1.3, as ``counting`` does. ``pair`` and
``pair_ageing`` keep ring B clamped at the operating point, as a ratio read
of the product starts, and converged at tt, ss and ff. ``pair_drift`` turns
ring B's switch on from the operating point (``b_powered`` in
``benches/common/pair_sources.inc``). The precondition then grounds every
bottom plate of both arrays, whatever ring B's state before, so the ratio
that follows does not depend on how ring B was started. Ring B's start from
its clamped supply stays in ``pair`` (``reference_startup``, and the ratio at
every corner).

A scratch run of ``pair`` at tt with ``b_powered = 1`` (the decks of the
commit that added the parameter) gave a ratio of 1.0000000, against
0.9999993 with ring B from its clamped supply in ``pair`` on commit 9efcdf9.
``pair_drift --samples 2`` at tt on the same decks converged at every point
of both draws, with drifts of 0.038% and 0.052% and 272 and 275 s a run.
