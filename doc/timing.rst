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
   * - the same on commit c2ef676, with the machine otherwise idle
     - 31.3 min for 50 runs (1880 s); the wake runs took about 6 min each

The same day the machine ran slower than when the figures above were taken: the dc
deck at tt (1 mA, 40 us) took 54 s of one core with the machine otherwise idle, against
24.6 s on commit 8b0e1c3, and bg_start at tt took 58 s with and 59 s without its
cshunt, so that option costs nothing measurable.

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - CI run of commit 7e6b99a (``bash .ci/run`` on a clean clone, empty HOME), which
       failed on one bg_start mismatch sample
     - 1402 s in all; spec of rotlyn 1298 s
   * - CI run of commit 271d028 (the same, green)
     - 2357 s in all (39.3 min); spec of rotlyn 2146 s, of it in core-seconds bg_start
       4555 (69 runs), line_step 4546 (36), dc 3102 (43), wake 2268 (6)
   * - CI run of commit e8470f9 (the same, green; bg_mismatch also saves six device
       currents)
     - 2317 s in all (38.6 min); spec of rotlyn 2094 s
   * - CI run of commit e30dc05 (the same, green), on a machine booted 10 minutes
       before and otherwise idle
     - 1523 s in all (25.4 min); spec of rotlyn 1370 s, bandgap_core's run about 1 min
   * - CI run of commit fb63dff (the same, green; the mirror's extracted fingers named
       by connection)
     - 1461 s in all (24.4 min); spec of rotlyn 1325 s
   * - CI run of commit 4587e08 (green; adds the model bench at three corners, the
       sequencer's bench around the model, its reset test, the OpenROAD flow, two
       faults and the datasheet)
     - 1436 s in all (23.9 min); spec of rotlyn 1252 s, its three faults 88 s
   * - CI run of commit 7d9b5dd (the same, green; one testbench harness for the sequencer,
       shared log reading)
     - 1425 s in all (23.8 min); spec of rotlyn 1250 s, its three faults 82 s

The runs of 271d028 and e8470f9 are over CI's 30-minute aim. The run of 271d028 used the benches of
the run of 7e6b99a apart from bg_start's cshunt (no measurable cost, above) and the loop's first guess (the 14
loop runs took 293 core-seconds in all), so the difference points at the machine's
speed, which was not measured during the run of 7e6b99a. The run of e30dc05 has the
benches of e8470f9 (its one source change rewrites a pattern in the netlist reader, with
byte-identical output) and came in at 25.4 min on a freshly started machine, which
again points at the machine's speed rather than the benches. The bench set was not cut,
because every sample count in it is one that a row names.

A whole-regulator dc run stays under the 2 core-minutes that the plan allows (54 s on
the slow day); CI stayed under its 30-minute aim up to the run of 7e6b99a, not in
the runs of 271d028 and e8470f9, and again in the runs of e30dc05, fb63dff, 4587e08 and 7d9b5dd.

Bench costs
-----------

The transient benches that CI repeats most were made cheaper by run length and time-step
cap alone, with every row, corner, sample, ``at`` case and solver option kept. The
figures below are the ngspice user time of one run at tt (the mean of two rounds, one
run at a time on this machine, in copies of the run folders of ``signoff sim``) and the
transient iterations that ngspice counts, for the decks of da9286e and the changed ones.

.. list-table::
   :header-rows: 1

   * - bench
     - before
     - after
     - runs in CI
   * - bg_start
     - 5 ns cap, 20 us: 34.3 s, 11869 iterations
     - 20 ns cap, 14 us: 16.3 s, 5410 iterations
     - 74 (crossings and the start-up fault included)
   * - line_step (10 mA)
     - 10 ns cap, VIN steps at 30 and 50 us, 70 us: 65.5 s, 22727 iterations
     - 10 ns cap, VIN steps at 30 and 40 us, 50 us: 51.4 s, 18720 iterations
     - 36
   * - dc
     - 20 ns cap, 40 us: 35.3 s, 12463 iterations
     - 100 ns cap, 40 us: 26.9 s, 9754 iterations
     - 46 (the amplifier fault included)
   * - quiescent
     - 20 ns cap, 100 us: 79.9 s, 21410 iterations
     - 100 ns cap, 100 us: 53.6 s, 13977 iterations
     - 2
   * - step
     - 10 ns cap, 60 us: 20409 iterations
     - 10 ns cap, 50 us: 18409 iterations
     - 3, and 3 more in the model bench

Most of what remains in line_step and dc is the power-up. Its first 20 us take about
33 s of one core at tt, most of it at the enable edges, the start-up's release and the
soft-start, where the error control and not the cap sets the step. line_step keeps its
10 ns cap because wider caps stopped it in the VIN step (design notes, "Timestep too
small in the line step with a wider cap").

Second enable and two-stage amplifier
-------------------------------------

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - CI run of commit b182461 (``time bash .ci/run`` on a clean clone, empty HOME;
       adds ``make typical`` before the tests, the second enable in the wake bench, the
       loop bench's power-up and the two-stage bandgap amplifier, with the cheaper
       benches above)
     - 2542 s in all (42.4 min), 193.1 core-minutes of user time; spec of rotlyn 2133 s,
       its three faults 128 s

The machine was not idle during that run: a ``make crossings`` call with three runs at
once and up to five other ngspice runs shared its eight cores for most of it, so the
wall time is over the 30-minute aim by more than the benches explain. The user time is
the figure to hold against the 150 core-minutes that a 2-core machine allows, and at
193 core-minutes it misses, although the wake bench's six runs fell from 1485 to 762
core-seconds and the runs of bg_start, line_step and dc from about 6,500 to about 4,300
(per-run times of the table above, times the runs in CI). It was listed in
signoff/pending until the CI run of 6f5e278 below.

Cheaper runs on commit 08570fa
------------------------------

The first per-bench view of that run came from its run folders: the wall time of each
run (its deck written to its log's last line), summed by bench, with eight runs at once
and other simulations beside them. line_step's 36 runs held the most (4,926 s, 143 s a
run at slow), then dc (43 runs, 2,979 s), bg_start (69, 2,129 s), wake (6, 1,747 s),
loop (14, 1,454 s) and bg_mismatch (30, 894 s); the model bench's reference run took
about 2 min a corner. A line_step run at slow spent 37.5 of its 48.7 s in the power-up
before the first VIN step (ngspice's analysis time at the stop before it), and VOUT
had settled within 0.5 mV 13 us before that step. The benches were changed where the
run's length, its step cap or an unneeded power-up set the cost, and every figure was
compared with the previous run:

- loop: the operating point from a first guess, the power-up only where that misses
  (one of the 14 CI cases); every figure the same to the printed digit.
- line_step: the enables rise together, VIN steps at 16 us instead of 30 us, and each
  level is held 5 us instead of 9 us (VOUT is back within 0.3 mV at most 3.8 us after
  an edge); the six corner runs and the 30 slow mismatch samples give the same figures
  to the printed digit.
- step (and the model bench's transistor step): the load steps at 21 us instead of
  30 us and is held 10 us; undershoot 30.822, 28.812 and 34.388 mV at tt, slow and fast
  against 30.831, 28.881 and 34.388 mV, and the model's agreement 2.97, 6.3 and 0.79%.
- bg_mismatch, bg_single_state and bg_loop: a 20 ns cap instead of 10 ns; every figure
  the same to the printed digit.
- the model's reference run: a 20 ns cap instead of 5 ns; the model's agreement at tt
  unchanged (2.98%).
- vin_last: 25 us instead of 40 us; the same figures.
- ``make typical``: dc, step and wake at tt, VIN 2.5 V and 1 mA alone (three runs
  instead of eight), since CI runs the other cases again in ``make test``.

The user time of the old and new decks, each set run by ``signoff sim`` with four runs
at once on this machine (old: commit a580512, new: commit 08570fa, one set after the
other while one other job ran two simulations):

.. list-table::
   :header-rows: 1

   * - runs
     - old
     - new
   * - loop, 14 runs
     - 625 s
     - 271 s
   * - line_step at tt, slow and fast, 6 runs
     - 327 s
     - 229 s
   * - step at tt, slow and fast, 3 runs
     - 156 s
     - 135 s
   * - bg_single_state and bg_loop, 12 runs
     - 279 s
     - 216 s
   * - bg_mismatch at tt, 30 samples (four runs at once)
     - 527 s
     - 351 s

Scaled to the runs in CI (36 line_step runs, the step deck six times with the model
bench's) and with the five runs that ``make typical`` no longer makes (four dc runs at
about 28 s and one wake run at about 132 s), these come to about 1,470 core-seconds
(24 core-minutes) less. The model's reference runs and vin_last save more on top; their
times were not measured.

.. list-table::
   :header-rows: 1

   * - run
     - time
   * - CI run of commit 6f5e278 (``time bash .ci/run`` on a clean clone, empty HOME;
       the cheaper runs above)
     - 1478 s in all (24.6 min), 126.7 core-minutes of user time; spec of rotlyn 1090 s,
       its three faults 72 s

During that run one other job ran up to two simulations at a time on the machine, against
a ``make crossings`` call and up to five other runs during the CI run of b182461. The
user time fell by 66 core-minutes, well beyond the 24 core-minutes that the measured
bench savings explain, so most of the rest is the machine's load, which slows every
run's own instructions as well. The run is within the 150 core-minutes that a 2-core
machine allows and within CI's 30-minute aim. It was not repeated on 2 cores.
