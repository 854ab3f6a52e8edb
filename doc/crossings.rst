PVT crossings
=============

The three locked corners tie process, passives, temperature and VIN together. The
slow corner is ss MOS with wcs passives and bipolars at -20 C and VIN 2.0 V, and the
fast corner is ff with bcs at 85 C and 3.3 V. A fault that needs one of these from
the slow corner and another from the fast one is seen by neither. The crossings below
pull those pairs apart and run the shortest bench of each block, and the
whole-regulator benches, at each of them.

The crossings are not part of CI or ``make test``. Their configuration,
``crossings/rotlyn_crossings.toml``, includes ``signoff/rotlyn.toml`` and so uses its
cells, benches and drawn bandgap core (``signoff/design/rotlyn.design.toml``) and the
specification's limits file unchanged. It
adds five corners of its own:

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - res, cap, hbt
     - temperature
     - VIN
     - VDD_AO
   * - ss_85c_2v0
     - ss
     - typical
     - 85 C
     - 2.0 V
     - 1.08 V
   * - ff_m20c_3v3
     - ff
     - typical
     - -20 C
     - 3.3 V
     - 1.32 V
   * - ff_85c_2v0
     - ff
     - typical
     - 85 C
     - 2.0 V
     - 1.08 V
   * - ff_wcs_85c_2v0
     - ff
     - wcs
     - 85 C
     - 2.0 V
     - 1.08 V
   * - ss_bcs_m20c_3v3
     - ss
     - bcs
     - -20 C
     - 3.3 V
     - 1.32 V

VDD_AO follows VIN as in the locked corners, 1.08 V at 2.0 V and 1.32 V at 3.3 V.

Running
-------

``make crossings`` builds the netlists, the sequencer and the drawn core, then runs
``scripts/crossings.py``. Each bench at each corner is one ``signoff sim`` call on
one core, and two calls run at once:

::

   signoff sim crossings/rotlyn_crossings.toml BENCH --corner CORNER -j 1 --samples 0 \
     --out build/signoff/cross/CORNER/RUN --at vdd=VIN [--at PARAMETER=VALUE]

The ``--at`` options replace the rows' own sweeps, so that every run is at its
corner's VIN and at the loads below. line_step gets no ``--at vdd``, because it sets
VIN itself. Mismatch is off. ``signoff sim`` empties its
output folder first, so the log of each run is written beside it as
``build/signoff/cross/CORNER/RUN.log``, with the command and its start and end times.
``build/signoff/cross/summary.txt`` collects every printed figure and row, and the
target exits non-zero when any run failed.

.. list-table::
   :header-rows: 1

   * - run
     - bench
     - parameters
   * - level_shifter
     - level_shifter
     - the corner's VIN and VDD_AO
   * - dc_iload_100u, dc_iload_10m
     - dc
     - 0.1 and 10 mA
   * - loop_iload_0, loop_iload_10m
     - loop
     - no load and 10 mA
   * - bg_start_pass_0
     - bg_start
     - soft-start switch open (pass=0)
   * - step
     - step
     - 1 to 10 mA
   * - wake_iload_0
     - wake
     - no load
   * - line_step_iload_10m
     - line_step
     - 10 mA
   * - bg_loop
     - bg_loop
     - the reference alone

bg_loop stands for the reference because it is the only one of its three benches
that gives a figure without mismatch. bg_mismatch has only sampled rows, which
``--samples 0`` leaves out, and bg_tc sweeps temperature over -20 to 85 C itself, so
the corner's temperature does not apply. bg_tc had not finished after 12 min at
ss_85c_2v0 when it was stopped, and bg_loop took 0.7 min at ff_m20c_3v3 (15.6 min at
ss_85c_2v0, where it failed).

Results
-------

The figures below come from one call of ``python3 scripts/crossings.py -j 3`` (the
command of ``make crossings`` with three runs at once) on commit c2ef676, started on
2026-12-25 at 13:40:47 UTC and ended at 14:12:07 UTC (31 min for 50 runs, with the
machine otherwise idle), with its run folders under ``build/signoff/cross``. 48 runs
passed every row; the two loop runs at 10 mA listed under Failures below stopped in
the operating point. ``benches/loop.sp`` then got its wider first guess (commit
271d028), and the ten loop runs were repeated with
``python3 scripts/crossings.py -j 5 --bench loop`` on that deck (14:17 to 14:21 UTC):
all ten passed, and the eight that had converged before gave the same figures to the
last printed digit. The loop figures below are from that repeat. The bandgap core is
simulated from its extraction, as in sign-off, and every other block from its
schematic. Mismatch is off in every run. Every figure meets its row's limit.

Level shifter
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - rise (ns)
     - fall (ns)
   * - ss_85c_2v0
     - 39.48
     - 2.503
   * - ff_m20c_3v3
     - 11.784
     - 0.84
   * - ff_85c_2v0
     - 30.069
     - 1.439
   * - ff_wcs_85c_2v0
     - 32.827
     - 1.554
   * - ss_bcs_m20c_3v3
     - 13.992
     - 1.323

Output voltage
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - VOUT at 0.1 mA (V)
     - VOUT at 10 mA (V)
   * - ss_85c_2v0
     - 1.2012
     - 1.2011
   * - ff_m20c_3v3
     - 1.2014
     - 1.2013
   * - ff_85c_2v0
     - 1.2013
     - 1.2012
   * - ff_wcs_85c_2v0
     - 1.2089
     - 1.2089
   * - ss_bcs_m20c_3v3
     - 1.1981
     - 1.198

Regulation loop
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin, no load (deg)
     - gain margin, no load (dB)
     - phase margin, 10 mA (deg)
     - gain margin, 10 mA (dB)
   * - ss_85c_2v0
     - 70.674
     - 9.272
     - 80.599
     - 31.232
   * - ff_m20c_3v3
     - 70.82
     - 8.548
     - 81.084
     - 30.616
   * - ff_85c_2v0
     - 69.914
     - 9.3
     - 80.411
     - 31.17
   * - ff_wcs_85c_2v0
     - 71.148
     - 9.258
     - 81.24
     - 31.622
   * - ss_bcs_m20c_3v3
     - 70.138
     - 8.589
     - 80.384
     - 30.029

Bandgap start-up
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - settling (us)
     - VREF final (V)
     - VREF peak (V)
   * - ss_85c_2v0
     - 5.055
     - 0.60035
     - 0.6004
   * - ff_m20c_3v3
     - 4.519
     - 0.60046
     - 0.6615
   * - ff_85c_2v0
     - 3.232
     - 0.60038
     - 0.6004
   * - ff_wcs_85c_2v0
     - 3.781
     - 0.60423
     - 0.6044
   * - ss_bcs_m20c_3v3
     - 3.393
     - 0.59879
     - 0.649

Load step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - undershoot (mV)
     - comparator low (us)
   * - ss_85c_2v0
     - 37.623
     - 0
   * - ff_m20c_3v3
     - 25.825
     - 0
   * - ff_85c_2v0
     - 36.79
     - 0
   * - ff_wcs_85c_2v0
     - 38.755
     - 0
   * - ss_bcs_m20c_3v3
     - 25.538
     - 0

Wake-up, no load
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - wake-up (us)
     - VOUT peak (V)
   * - ss_85c_2v0
     - 18.996
     - 1.2012
   * - ff_m20c_3v3
     - 18.995
     - 1.2014
   * - ff_85c_2v0
     - 18.995
     - 1.2014
   * - ff_wcs_85c_2v0
     - 19.995
     - 1.209
   * - ss_bcs_m20c_3v3
     - 18.996
     - 1.1981

Line step, 10 mA
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - VOUT lowest (V)
     - VOUT highest (V)
     - comparator low (us)
   * - ss_85c_2v0
     - 1.1725
     - 1.2302
     - 0
   * - ff_m20c_3v3
     - 1.1795
     - 1.2237
     - 0
   * - ff_85c_2v0
     - 1.1723
     - 1.2301
     - 0
   * - ff_wcs_85c_2v0
     - 1.1777
     - 1.2395
     - 0
   * - ss_bcs_m20c_3v3
     - 1.1779
     - 1.2193
     - 0

Bandgap loop
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - phase margin (deg)
     - gain margin (dB)
     - tail headroom (V)
     - mirror headroom (V)
   * - ss_85c_2v0
     - 74.128
     - 17.592
     - 0.869
     - 0.98569
   * - ff_m20c_3v3
     - 52.713
     - 10.716
     - 1.9406
     - 0.79644
   * - ff_85c_2v0
     - 72.044
     - 16.696
     - 0.96562
     - 0.96308
   * - ff_wcs_85c_2v0
     - 70.526
     - 16.035
     - 0.96363
     - 0.92522
   * - ss_bcs_m20c_3v3
     - 58.625
     - 11.989
     - 1.8404
     - 0.87078

A call with ``--corner`` also runs each row's own ``at`` values. At the three 85 C
crossings the cold rows ran at -20 C as well (ss, ff and ff with wcs passives, each at
2.0 V): bg_start peaked at 0.6126, 0.6813 and 0.707 V (limit 0.75 V) and settled in
2.973, 3.702 and 4.175 us; bg_loop gave 62.577, 59.955 and 57.995 deg and 12.404,
11.689 and 11.172 dB; loop with no load 71.437, 70.769 and 71.934 deg and 8.429, 8.423
and 8.386 dB, and at 10 mA 81.13, 80.948 and 81.714 deg (the last from the repeat). At
the two -20 C crossings the hot row ran at 85 C: bg_start settled in 5.15 us (ff, 3.3 V)
and 3.922 us (ss with bcs passives, 3.3 V). These runs are none of the five crossings.

Failures of this call
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - crossing
     - row
     - figure
     - limit
     - what became of it
   * - ff_m20c_3v3
     - phase_margin, loop_gain_margin (10 mA)
     - no figure: the operating point failed gmin stepping, source stepping and the
       transient op, with NaN on every node
     - at least 45 deg and 6 dB
     - mended in the bench: the loop deck's first guess now holds the bias lines, the
       amplifiers' inner nodes and the start-up's released nodes, and the repeat gave
       81.084 deg and 30.616 dB. The locked corners' loop rows are in CI
   * - ff MOS with wcs passives, -20 C, 2.0 V, 10 mA (the cold row's temperature at
       ff_wcs_85c_2v0)
     - phase_margin_cold, loop_gain_margin_cold
     - no figure, the same failure
     - at least 45 deg and 6 dB
     - mended by the same guess: 81.714 deg and 30.23 dB in the repeat; none of the
       five crossings, so not kept

The kept cases of the earlier calls are all met in this call: the loop at
ss_bcs_m20c_3v3 (70.138 deg and 8.589 dB with no load), bg_start at ff_wcs_85c_2v0
(3.781 us, against 6.091 us before the start-up's injection was made independent of
VIN) and its peak at ss_bcs_m20c_3v3 (0.649 V, against 0.872 V), and at the locked
corners' kept rows the README's results table gives the CI run's figures.

Earlier calls
-------------

The figures below come from one call of ``python3 scripts/crossings.py -j 3`` (the
command of ``make crossings`` with three runs at once) on commit 0e7de23, started on
2026-12-25 at 06:15 UTC and ended at 06:35 UTC, with its run folders under
``build/signoff/cross``. The bg_loop runs started at 06:34 UTC, after commits e413dd9
(the mended bg_loop deck) and 41a75c0 (the cold bandgap rows) had come into the same
checkout; the files of every other bench were those of commit 0e7de23 throughout. The bandgap core is simulated from its extraction, as
in sign-off, and every other block from its schematic. Mismatch is off in every run.
The time is one core's wall time for the run, three runs sharing the machine with two
other jobs.

A call with ``--corner`` also runs each row's own ``at`` values, so the rows kept at
-20 C (phase_margin_cold and bandgap_phase_margin_cold) ran at -20 C at every
crossing as well. Those extra runs are listed under Failures where they failed, and
otherwise left out of the tables, except at the two -20 C crossings where they are the
same run.

Level shifter (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - rise (ns)
     - fall (ns)
     - time
   * - ss_85c_2v0/level_shifter
     - 39.48
     - 2.503
     - 0.0 min
   * - ff_m20c_3v3/level_shifter
     - 11.784
     - 0.84
     - 0.0 min
   * - ff_85c_2v0/level_shifter
     - 30.069
     - 1.439
     - 0.0 min
   * - ff_wcs_85c_2v0/level_shifter
     - 32.827
     - 1.554
     - 0.1 min
   * - ss_bcs_m20c_3v3/level_shifter
     - 13.992
     - 1.323
     - 0.1 min

Output voltage at 0.1 mA (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - VOUT (V)
     - time
   * - ss_85c_2v0/dc_iload_100u
     - 1.2009
     - 0.9 min
   * - ff_m20c_3v3/dc_iload_100u
     - 1.2014
     - 1.0 min
   * - ff_85c_2v0/dc_iload_100u
     - 1.201
     - 0.8 min
   * - ff_wcs_85c_2v0/dc_iload_100u
     - 1.2087
     - 0.8 min
   * - ss_bcs_m20c_3v3/dc_iload_100u
     - 1.1981
     - 0.8 min

Output voltage at 10 mA (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - VOUT (V)
     - time
   * - ss_85c_2v0/dc_iload_10m
     - 1.2008
     - 0.7 min
   * - ff_m20c_3v3/dc_iload_10m
     - 1.2013
     - 0.9 min
   * - ff_85c_2v0/dc_iload_10m
     - 1.201
     - 0.8 min
   * - ff_wcs_85c_2v0/dc_iload_10m
     - 1.2087
     - 0.9 min
   * - ss_bcs_m20c_3v3/dc_iload_10m
     - 1.198
     - 1.0 min

Regulation loop, no load (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - phase margin (deg)
     - gain margin (dB)
     - time
   * - ss_85c_2v0/loop_iload_0
     - 70.674
     - 9.272
     - 0.8 min
   * - ff_m20c_3v3/loop_iload_0
     - 70.821
     - 8.547
     - 1.0 min
   * - ff_85c_2v0/loop_iload_0
     - 69.915
     - 9.3
     - 1.1 min
   * - ff_wcs_85c_2v0/loop_iload_0
     - 71.149
     - 9.258
     - 1.3 min
   * - ss_bcs_m20c_3v3/loop_iload_0
     - 70.14
     - 8.589
     - 0.8 min

Regulation loop, 10 mA (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - phase margin (deg)
     - gain margin (dB)
     - time
   * - ss_85c_2v0/loop_iload_10m
     - 80.6
     - 31.234
     - 1.0 min
   * - ff_m20c_3v3/loop_iload_10m
     - 81.083
     - 30.616
     - 0.8 min
   * - ff_85c_2v0/loop_iload_10m
     - 80.413
     - 31.172
     - 1.7 min
   * - ff_wcs_85c_2v0/loop_iload_10m
     - 81.242
     - 31.624
     - 0.9 min
   * - ss_bcs_m20c_3v3/loop_iload_10m
     - 80.385
     - 30.029
     - 1.0 min

Bandgap start-up (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The start-up was repaired after the call above, so bg_start was run again with
``python3 scripts/crossings.py -j 5 --bench bg_start`` on commit 3a28896, started on
2026-12-25 at 07:01 UTC (each run about 1.3 min):

.. list-table::
   :header-rows: 1

   * - run folder
     - settling (us)
     - VREF final (V)
     - VREF peak (V)
   * - ss_85c_2v0/bg_start_pass_0
     - 4.155
     - 0.60002
     - 0.6017
   * - ff_m20c_3v3/bg_start_pass_0
     - 5.255
     - 0.6002
     - 0.8707
   * - ff_85c_2v0/bg_start_pass_0
     - 5.811
     - 0.60007
     - 0.6261
   * - ff_wcs_85c_2v0/bg_start_pass_0
     - 6.091
     - 0.60391
     - 0.6383
   * - ss_bcs_m20c_3v3/bg_start_pass_0
     - 4.066
     - 0.59855
     - 0.872

The same call also ran the hot row's 85 C at the two -20 C crossings: ss MOS with bcs
passives at 85 C and 3.3 V settled in 6.476 us (peak 0.7699 V), and ff at 85 C and
3.3 V in 5.615 us. The first of these is none of the five crossings and is not kept.

The earlier figures, from the call of commit 0e7de23 before the start-up repair, were:

.. list-table::
   :header-rows: 1

   * - run folder
     - settling (us)
     - VREF final (V)
     - VREF peak (V)
     - time
   * - ss_85c_2v0/bg_start_pass_0
     - 7.408
     - 0.60003
     - 1.0914
     - 0.9 min
   * - ff_m20c_3v3/bg_start_pass_0
     - 5.533
     - 0.6002
     - 1.37
     - 0.9 min
   * - ff_85c_2v0/bg_start_pass_0
     - 6.227
     - 0.60008
     - 1.0534
     - 0.8 min
   * - ff_wcs_85c_2v0/bg_start_pass_0
     - 5.797
     - 0.60393
     - 1.0518
     - 0.9 min
   * - ss_bcs_m20c_3v3/bg_start_pass_0
     - 4.508
     - 0.59855
     - 1.5906
     - 1.1 min

Load step (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - undershoot (mV)
     - comparator low (us)
     - time
   * - ss_85c_2v0/step
     - 37.623
     - 0
     - 1.4 min
   * - ff_m20c_3v3/step
     - 25.825
     - 0
     - 1.5 min
   * - ff_85c_2v0/step
     - 36.792
     - 0
     - 1.4 min
   * - ff_wcs_85c_2v0/step
     - 38.756
     - 0
     - 1.4 min
   * - ss_bcs_m20c_3v3/step
     - 25.566
     - 0
     - 1.5 min

Wake-up, no load (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - wake-up (us)
     - VOUT peak (V)
     - time
   * - ss_85c_2v0/wake_iload_0
     - 18.996
     - 1.2009
     - 3.9 min
   * - ff_m20c_3v3/wake_iload_0
     - 18.995
     - 1.2014
     - 4.2 min
   * - ff_85c_2v0/wake_iload_0
     - 18.995
     - 1.2012
     - 3.9 min
   * - ff_wcs_85c_2v0/wake_iload_0
     - 19.995
     - 1.2088
     - 3.7 min
   * - ss_bcs_m20c_3v3/wake_iload_0
     - 18.996
     - 1.1981
     - 4.0 min

Line step, 10 mA (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - VOUT lowest (V)
     - VOUT highest (V)
     - comparator low (us)
     - time
   * - ss_85c_2v0/line_step_iload_10m
     - 1.1683
     - 1.231
     - 0
     - 1.6 min
   * - ff_m20c_3v3/line_step_iload_10m
     - 1.1782
     - 1.2239
     - 0
     - 1.3 min
   * - ff_85c_2v0/line_step_iload_10m
     - 1.1687
     - 1.2308
     - 0
     - 1.3 min
   * - ff_wcs_85c_2v0/line_step_iload_10m
     - 1.1738
     - 1.2404
     - 0
     - 1.4 min
   * - ss_bcs_m20c_3v3/line_step_iload_10m
     - 1.1765
     - 1.2193
     - 0
     - 1.2 min

Bandgap loop (earlier calls)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - phase margin (deg)
     - gain margin (dB)
     - tail headroom (V)
     - mirror headroom (V)
     - time
   * - ss_85c_2v0/bg_loop
     - 75.642
     - 17.831
     - 0.9116
     - 0.98562
     - 0.7 min
   * - ff_m20c_3v3/bg_loop
     - 35.842
     - 7.367
     - 1.9747
     - 0.79644
     - 0.7 min
   * - ff_85c_2v0/bg_loop
     - 73.746
     - 17.017
     - 1.0073
     - 0.963
     - 0.7 min
   * - ff_wcs_85c_2v0/bg_loop
     - 72.065
     - 16.262
     - 1.0047
     - 0.92515
     - 0.7 min
   * - ss_bcs_m20c_3v3/bg_loop
     - 46.159
     - 9.276
     - 1.8757
     - 0.87077
     - 0.7 min

Failures of the earlier calls
-----------------------------

Each failure of the earlier calls, with what became of it:

.. list-table::
   :header-rows: 1

   * - crossing
     - row
     - figure
     - limit
     - what became of it
   * - ff_m20c_3v3
     - bandgap_startup_peak
     - 0.8707 V (commit 3a28896)
     - at most 0.75 V
     - kept as bandgap_startup_peak_cold (fast with temp -20) in signoff/rotlyn.toml
   * - ss_bcs_m20c_3v3
     - bandgap_startup_peak
     - 0.872 V (commit 3a28896)
     - at most 0.75 V
     - kept as bandgap_startup_peak_crossed in signoff/rotlyn_crossed.toml
   * - ff_wcs_85c_2v0
     - bandgap_startup
     - 6.091 us (commit 3a28896)
     - at most 6 us
     - kept as bandgap_startup_crossed in signoff/rotlyn_crossed.toml
   * - ss_85c_2v0
     - bandgap_startup
     - 7.408 us (commit 0e7de23), 4.155 us after the start-up repair
     - at most 6 us
     - mended, and kept as bandgap_startup_hot (slow with temp 85)
   * - ff_85c_2v0
     - bandgap_startup
     - 6.227 us (commit 0e7de23), 5.811 us after the start-up repair
     - at most 6 us
     - mended, and kept as bandgap_startup_low_vin (fast with VIN 2.0 V)
   * - every crossing
     - bandgap_startup_peak
     - 1.05 to 1.59 V (commit 0e7de23)
     - at most 0.75 V
     - mended at three crossings by the start-up repair, see the first two rows
   * - ff_m20c_3v3
     - bandgap_phase_margin
     - 35.842 deg (commit 41a75c0)
     - at least 45 deg
     - kept as bandgap_phase_margin_cold (fast with temp -20). A larger C1 was tried:
       1.84 pF gave 50.6 deg there, but the start-up then took 8.6 us at fast
   * - ff, -20 C, 2.0 V, 10 mA (the cold row's temperature at ff_85c_2v0)
     - phase_margin_cold
     - no figure: the loop's operating point failed (timestep too small)
     - at least 45 deg
     - none of the five crossings; listed here and not kept

Whether each kept row is met now is in the README's results table, from the CI run
named there, and every one still missed is listed in signoff/pending.

Before the reference repairs and the extraction fix (the first record, on commit
97bc674), the loop at ff_m20c_3v3 landed in the reference's second state and the loop
at ss_bcs_m20c_3v3 with 10 mA stopped with "timestep too small" in a dummy npn unit.
Both are met in the run above. The first is kept as phase_margin_cold and
loop_gain_margin_cold at fast with temp -20 in signoff/rotlyn.toml, and the second as
the two rows of signoff/rotlyn_crossed.toml, which CI runs at ss MOS with bcs
passives and bipolars, -20 C and 3.3 V.

Record on commit b182461
------------------------

``python3 scripts/crossings.py -j 3`` (the command of ``make crossings``) on commit
b182461, with the two-stage bandgap amplifier, the second-enable repair and the loop
bench's settled power-up, started on 2026-12-26 at 05:01 UTC and ended at 05:42 UTC
while CI and other simulations shared the machine; the runs and logs are in
``build/signoff/cross``. 49 of the 50 runs ran to their end, and no row printed by them
was missed. The one failure is the loop run at ff_85c_2v0 with 10 mA: its cold case
(-20 C, VIN 2.0 V) found no running operating point with either first guess, while the
same run at 85 C gave 80.41 deg. It is listed in signoff/pending. The first figure each
run printed is given below; the logs hold the rest.

.. list-table::
   :header-rows: 1

   * - corner
     - run
     - result
   * - ss_85c_2v0
     - level_shifter
     - ran; t_in_rise=1.0014e-06, t_out_rise=1.0409e-06, t_in_fall=3.0014e-06, t_out_fall=3.0039e-06, out_high=2, out_low=2.0205e-09, rise_ns=39.48, fall_ns=2.503
   * - ss_85c_2v0
     - loop_iload_0
     - ran; pm_deg=70.673, gm_db=9.272
   * - ss_85c_2v0
     - loop_iload_10m
     - ran; pm_deg=80.598, gm_db=31.23
   * - ss_85c_2v0
     - dc_iload_100u
     - ran; v_early=1.2014, v_late=1.2014, vout_v=1.2014
   * - ss_85c_2v0
     - dc_iload_10m
     - ran; v_early=1.2013, v_late=1.2013, vout_v=1.2013
   * - ss_85c_2v0
     - bg_start_pass_0
     - ran; vref_final_v=0.60046, vref_peak_v=0.6139, settle_us=3.704
   * - ss_85c_2v0
     - step
     - ran; v_before=1.2014, v_low=1.1638, cmp_before=1.08, cmp_low=1.08, ao_level=1.08, undershoot_mv=37.624, pg_low_us=0
   * - ss_85c_2v0
     - wake_iload_0
     - ran; t_wake_us=18.996, vout_peak_v=1.2014, t_rewake_us=18.996, rewake_peak_v=1.2014
   * - ss_85c_2v0
     - line_step_iload_10m
     - ran; vout_min_v=1.1686, vout_max_v=1.2311, cmp_low_us=0
   * - ss_85c_2v0
     - bg_loop
     - ran; tail_vsd_v=0.84878, mirror_vsd_v=0.98573, pm_deg=70.398, gm_db=15.962
   * - ff_m20c_3v3
     - level_shifter
     - ran; t_in_rise=1.001e-06, t_out_rise=1.0128e-06, t_in_fall=3.001e-06, t_out_fall=3.0018e-06, out_high=3.3, out_low=3.5059e-09, rise_ns=11.784, fall_ns=0.84
   * - ff_m20c_3v3
     - loop_iload_0
     - ran; pm_deg=70.818, gm_db=8.548
   * - ff_m20c_3v3
     - loop_iload_10m
     - ran; pm_deg=81.082, gm_db=30.616
   * - ff_m20c_3v3
     - dc_iload_100u
     - ran; v_early=1.2016, v_late=1.2016, vout_v=1.2016
   * - ff_m20c_3v3
     - dc_iload_10m
     - ran; v_early=1.2015, v_late=1.2015, vout_v=1.2015
   * - ff_m20c_3v3
     - bg_start_pass_0
     - ran; vref_final_v=0.60054, vref_peak_v=0.644, settle_us=3.85
   * - ff_m20c_3v3
     - step
     - ran; v_before=1.2015, v_low=1.1754, cmp_before=1.32, cmp_low=1.32, ao_level=1.32, undershoot_mv=26.172, pg_low_us=0
   * - ff_m20c_3v3
     - wake_iload_0
     - ran; t_wake_us=18.996, vout_peak_v=1.2016, t_rewake_us=18.996, rewake_peak_v=1.2016
   * - ff_m20c_3v3
     - line_step_iload_10m
     - ran; vout_min_v=1.1758, vout_max_v=1.2249, cmp_low_us=0
   * - ff_m20c_3v3
     - bg_loop
     - ran; tail_vsd_v=1.9613, mirror_vsd_v=0.79649, pm_deg=54.075, gm_db=10.355
   * - ff_85c_2v0
     - level_shifter
     - ran; t_in_rise=1.0012e-06, t_out_rise=1.0313e-06, t_in_fall=3.0011e-06, t_out_fall=3.0025e-06, out_high=2, out_low=4.2665e-09, rise_ns=30.069, fall_ns=1.439
   * - ff_85c_2v0
     - loop_iload_0
     - ran; pm_deg=69.913, gm_db=9.3
   * - ff_85c_2v0
     - loop_iload_10m
     - FAILED; pm_deg=80.41, gm_db=31.169
   * - ff_85c_2v0
     - dc_iload_100u
     - ran; v_early=1.2014, v_late=1.2015, vout_v=1.2014
   * - ff_85c_2v0
     - dc_iload_10m
     - ran; v_early=1.2014, v_late=1.2014, vout_v=1.2014
   * - ff_85c_2v0
     - bg_start_pass_0
     - ran; vref_final_v=0.60046, vref_peak_v=0.6386, settle_us=3.944
   * - ff_85c_2v0
     - step
     - ran; v_before=1.2014, v_low=1.1646, cmp_before=1.08, cmp_low=1.08, ao_level=1.08, undershoot_mv=36.79, pg_low_us=0
   * - ff_85c_2v0
     - wake_iload_0
     - ran; t_wake_us=18.996, vout_peak_v=1.2015, t_rewake_us=18.996, rewake_peak_v=1.2015
   * - ff_85c_2v0
     - line_step_iload_10m
     - ran; vout_min_v=1.1687, vout_max_v=1.231, cmp_low_us=0
   * - ff_85c_2v0
     - bg_loop
     - ran; tail_vsd_v=0.94891, mirror_vsd_v=0.96315, pm_deg=68.959, gm_db=15.38
   * - ff_wcs_85c_2v0
     - level_shifter
     - ran; t_in_rise=1.0012e-06, t_out_rise=1.034e-06, t_in_fall=3.0011e-06, t_out_fall=3.0026e-06, out_high=2, out_low=3.9551e-09, rise_ns=32.827, fall_ns=1.554
   * - ff_wcs_85c_2v0
     - loop_iload_0
     - ran; pm_deg=71.148, gm_db=9.258
   * - ff_wcs_85c_2v0
     - loop_iload_10m
     - ran; pm_deg=81.239, gm_db=31.621
   * - ff_wcs_85c_2v0
     - dc_iload_100u
     - ran; v_early=1.2091, v_late=1.2091, vout_v=1.2091
   * - ff_wcs_85c_2v0
     - dc_iload_10m
     - ran; v_early=1.209, v_late=1.209, vout_v=1.209
   * - ff_wcs_85c_2v0
     - bg_start_pass_0
     - ran; vref_final_v=0.60431, vref_peak_v=0.6355, settle_us=4.292
   * - ff_wcs_85c_2v0
     - step
     - ran; v_before=1.2091, v_low=1.1703, cmp_before=1.08, cmp_low=1.08, ao_level=1.08, undershoot_mv=38.73, pg_low_us=0
   * - ff_wcs_85c_2v0
     - wake_iload_0
     - ran; t_wake_us=19.996, vout_peak_v=1.2092, t_rewake_us=19.996, rewake_peak_v=1.2092
   * - ff_wcs_85c_2v0
     - line_step_iload_10m
     - ran; vout_min_v=1.1739, vout_max_v=1.2408, cmp_low_us=0
   * - ff_wcs_85c_2v0
     - bg_loop
     - ran; tail_vsd_v=0.95483, mirror_vsd_v=0.92528, pm_deg=67.834, gm_db=14.959
   * - ss_bcs_m20c_3v3
     - level_shifter
     - ran; t_in_rise=1.0013e-06, t_out_rise=1.0153e-06, t_in_fall=3.0013e-06, t_out_fall=3.0026e-06, out_high=3.3, out_low=6.8546e-10, rise_ns=13.992, fall_ns=1.323
   * - ss_bcs_m20c_3v3
     - loop_iload_0
     - ran; pm_deg=70.137, gm_db=8.589
   * - ss_bcs_m20c_3v3
     - loop_iload_10m
     - ran; pm_deg=80.383, gm_db=30.028
   * - ss_bcs_m20c_3v3
     - dc_iload_100u
     - ran; v_early=1.1983, v_late=1.1983, vout_v=1.1983
   * - ss_bcs_m20c_3v3
     - dc_iload_10m
     - ran; v_early=1.1982, v_late=1.1982, vout_v=1.1982
   * - ss_bcs_m20c_3v3
     - bg_start_pass_0
     - ran; vref_final_v=0.59887, vref_peak_v=0.6624, settle_us=3.255
   * - ss_bcs_m20c_3v3
     - step
     - ran; v_before=1.1982, v_low=1.1727, cmp_before=1.32, cmp_low=1.32, ao_level=1.32, undershoot_mv=25.5, pg_low_us=0
   * - ss_bcs_m20c_3v3
     - wake_iload_0
     - ran; t_wake_us=18.996, vout_peak_v=1.1983, t_rewake_us=18.996, rewake_peak_v=1.1983
   * - ss_bcs_m20c_3v3
     - line_step_iload_10m
     - ran; vout_min_v=1.1743, vout_max_v=1.2201, cmp_low_us=0
   * - ss_bcs_m20c_3v3
     - bg_loop
     - ran; tail_vsd_v=1.8586, mirror_vsd_v=0.87083, pm_deg=58.952, gm_db=11.583

Loop repeat on commit 08570fa
-----------------------------

The loop bench got a first guess ahead of its power-up on commit 08570fa (design notes,
"Loop operating point from a first guess again"), so its runs at the five crossings
were made again on 2026-12-26 at about 08:10 UTC with ``signoff sim
crossings/rotlyn_crossings.toml loop`` at each crossing's own VIN, no load and 10 mA
(the cold rows' -20 C runs came with them). All 20 runs found the running operating
point, 17 from the first guess and three from the power-up (ss_85c_2v0 at -20 C with
10 mA, ff_wcs_85c_2v0 at -20 C with and without load). The case that missed on
commit b182461 now runs.

.. list-table::
   :header-rows: 1

   * - crossing
     - no load, deg / dB
     - no load at -20 C
     - 10 mA
     - 10 mA at -20 C
   * - ss_85c_2v0
     - 70.673 / 9.272
     - 71.437 / 8.429
     - 80.598 / 31.23
     - 81.129 / 29.646
   * - ff_m20c_3v3
     - 70.818 / 8.548
     - the same run
     - 81.082 / 30.616
     - the same run
   * - ff_85c_2v0
     - 69.913 / 9.3
     - 70.768 / 8.423
     - 80.41 / 31.169
     - 80.947 / 29.511
   * - ff_wcs_85c_2v0
     - 71.148 / 9.258
     - 71.933 / 8.386
     - 81.239 / 31.621
     - 81.714 / 30.23
   * - ss_bcs_m20c_3v3
     - 70.137 / 8.589
     - the same run
     - 80.383 / 30.028
     - the same run
