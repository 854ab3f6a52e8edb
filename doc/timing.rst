Run times
=========

Every figure is from this machine (8 cores), with one ngspice thread a run.

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - first whole-regulator dc run (tt, 1 mA, 40 us transient), before chgtol was
       added
     - 19.9 s of one core
   * - the same run on commit 8b0e1c3, with chgtol=1e-16
     - 24.6 s of one core, 41 MB
   * - CI run of commit 8b0e1c3 (``bash .ci/run`` on a clean clone, empty HOME)
     - 862 s in all, 860 s of it in ``signoff run``

The bandgap core is simulated from its extraction since commit fddd24c. With the
default sparse solver a whole-regulator dc run at tt then took 2.8 times as long as
with the schematic core (75 s against 27 s, one core each, same number of
timepoints); with KLU it runs at about the schematic's speed, so the transient
benches select KLU.

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - ``signoff run signoff/rotlyn.toml`` on commit a2c978e, in the working checkout
     - 1333 s, 1293 s of it in the spec check
   * - CI run of commit b7a13fa (``bash .ci/run`` on a clean clone, empty HOME)
     - 1328 s in all; spec of rotlyn 1199 s, bandgap_core about 1 min
   * - ``python3 scripts/crossings.py -j 3`` (the runs of ``make crossings``, three at
       once) on commit 0e7de23
     - 20.4 min for 50 runs

A whole-regulator run stays well under the 2 core-minutes that the plan allows, and
CI stays under its 30-minute aim.
