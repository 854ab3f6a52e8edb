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
cells, benches, drawn bandgap core and the specification's limits file unchanged. It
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

The figures below come from ``make crossings`` on commit 97bc674, started on
2026-12-25 at 04:28 UTC, and from the calls listed under Not run, all with their run
folders under ``build/signoff/cross``. The script's later changes only add the
summary of earlier calls and drop ``--at vdd`` for line_step. The first call was
stopped at 05:36 UTC, when it reached line_step, to keep to the hand-back time. Each
row names its run folder as CORNER/RUN, and the time is one core's wall time for that
run. The bandgap core is simulated from its extraction, as in sign-off, and every
other block from its schematic. Mismatch is off in every run.

Level shifter
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - rise (ns)
     - fall (ns)
     - out high (V)
     - out low (V)
   * - ss_85c_2v0/level_shifter
     - 39.48
     - 2.503
     - 2
     - 2.0e-09
   * - ff_m20c_3v3/level_shifter
     - 11.784
     - 0.84
     - 3.3
     - 3.5e-09
   * - ff_85c_2v0/level_shifter
     - 30.069
     - 1.439
     - 2
     - 4.3e-09
   * - ff_wcs_85c_2v0/level_shifter
     - 32.827
     - 1.554
     - 2
     - 4.0e-09
   * - ss_bcs_m20c_3v3/level_shifter
     - 13.992
     - 1.323
     - 3.3
     - 6.9e-10

Each run took under 10 s. The specification's limit is 100 ns for either edge.

Output voltage
~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - VOUT (V)
     - time
   * - ss_85c_2v0/dc_iload_100u
     - 1.2009
     - 3.1 min
   * - ss_85c_2v0/dc_iload_10m
     - 1.2008
     - 5.1 min
   * - ff_m20c_3v3/dc_iload_100u
     - 1.2016
     - 1.6 min
   * - ff_m20c_3v3/dc_iload_10m
     - 1.2015
     - 1.6 min
   * - ff_85c_2v0/dc_iload_100u
     - none, stopped by hand after 14.3 min
     - 14.3 min
   * - ff_85c_2v0/dc_iload_10m
     - 1.2010
     - 2.7 min
   * - ff_wcs_85c_2v0/dc_iload_100u
     - 1.2088
     - 2.4 min
   * - ff_wcs_85c_2v0/dc_iload_10m
     - 1.2087
     - 2.4 min
   * - ss_bcs_m20c_3v3/dc_iload_100u
     - 1.1983
     - 1.6 min
   * - ss_bcs_m20c_3v3/dc_iload_10m
     - 1.1982
     - 1.6 min

Every measured VOUT is within the specification's 1.17 to 1.23 V.

Regulation loop
~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - phase margin (deg)
     - gain margin (dB)
     - time
   * - ss_85c_2v0/loop_iload_0
     - 70.674
     - 9.272
     - 0.6 min
   * - ss_85c_2v0/loop_iload_10m
     - 80.602
     - 31.234
     - 0.7 min
   * - ff_m20c_3v3/loop_iload_0
     - failed: the operating point is not a running regulator
     -
     - 0.2 min
   * - ff_m20c_3v3/loop_iload_10m
     - failed: the operating point is not a running regulator
     -
     - 0.3 min
   * - ff_85c_2v0/loop_iload_0
     - 69.914
     - 9.300
     - 1.6 min
   * - ff_85c_2v0/loop_iload_10m
     - 80.414
     - 31.171
     - 0.5 min
   * - ff_wcs_85c_2v0/loop_iload_0
     - 71.149
     - 9.258
     - 1.2 min
   * - ff_wcs_85c_2v0/loop_iload_10m
     - 81.243
     - 31.623
     - 1.2 min
   * - ss_bcs_m20c_3v3/loop_iload_0
     - 70.090
     - 8.587
     - 4.2 min
   * - ss_bcs_m20c_3v3/loop_iload_10m
     - failed: timestep too small in the transient operating point
     -
     - 1.3 min

Bandgap start-up
~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - settling (us)
     - VREF final (V)
     - VREF peak (V)
     - time
   * - ss_85c_2v0/bg_start_pass_0
     - 5.165
     - 0.60003
     - 0.9419
     - 2.6 min
   * - ff_m20c_3v3/bg_start_pass_0
     - 3.329
     - 0.60029
     - 1.3904
     - 1.1 min
   * - ff_85c_2v0/bg_start_pass_0
     - 4.272
     - 0.60011
     - 0.9135
     - 3.8 min
   * - ff_wcs_85c_2v0/bg_start_pass_0
     - 4.328
     - 0.60396
     - 0.909
     - 2.1 min
   * - ss_bcs_m20c_3v3/bg_start_pass_0
     - 2.657
     - 0.59864
     - 1.4961
     - 1.4 min

Settling and the final VREF meet their rows at every crossing. The VREF peak misses
the 0.75 V of the design review's row at all five, by the most at the 3.3 V
crossings. That row is already open in signoff/pending for the same overshoot at tt.
The run is at pass=0, so the design review's loaded start-up row (pass=1) was not
run.

Load step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - undershoot (mV)
     - comparator low (us)
     - VOUT before (V)
     - VOUT lowest (V)
     - time
   * - ss_85c_2v0/step
     - 37.623
     - 0
     - 1.2009
     - 1.1633
     - 5.1 min
   * - ff_m20c_3v3/step
     - 25.826
     - 0
     - 1.2016
     - 1.1757
     - 2.3 min
   * - ff_85c_2v0/step
     - 36.792
     - 0
     - 1.2011
     - 1.1643
     - 7.2 min
   * - ff_wcs_85c_2v0/step
     - 38.755
     - 0
     - 1.2088
     - 1.1700
     - 4.1 min
   * - ss_bcs_m20c_3v3/step
     - 25.567
     - 0
     - 1.1983
     - 1.1727
     - 2.3 min

The comparator stayed high through every step (cmp_before and cmp_low both at
VDD_AO).

Wake-up
~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - wake-up (us)
     - VOUT peak (V)
     - time
   * - ss_85c_2v0/wake_iload_0
     - 18.996
     - 1.2009
     - 15.0 min
   * - ff_m20c_3v3/wake_iload_0
     - 18.995
     - 1.2016
     - 7.1 min
   * - ff_85c_2v0/wake_iload_0
     - 18.995
     - 1.2012
     - 19.7 min
   * - ff_wcs_85c_2v0/wake_iload_0
     - 19.995
     - 1.2089
     - 13.0 min
   * - ss_bcs_m20c_3v3/wake_iload_0
     - 18.996
     - 1.1983
     - 7.8 min

The ss_bcs_m20c_3v3 wake-up went on alone after the first call was stopped, so its
exit status was not recorded. Its end time was taken when its process was seen to
have gone, and signoff's own lines in its log give both rows as met.

Line step
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - VOUT lowest (V)
     - VOUT highest (V)
     - comparator low (us)
     - time
   * - ff_m20c_3v3/line_step_iload_10m
     - -0.0003
     - 1.2425
     - 4.427
     - 2.8 min
   * - ss_bcs_m20c_3v3/line_step_iload_10m
     - -0.0004
     - 1.2399
     - 3.640
     - 2.9 min

line_step steps VIN from 2.0 to 3.3 V and back itself, so it runs at the corner's
MOS, passives and temperature only. At both crossings run, VOUT falls to 0 V and the
comparator stays low past the design review's 3 us. This is the line-step drop
already listed in signoff/pending at tt (a VREF sag fires the start-up's detector and
run falls).

Reference
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - run folder
     - phase margin (deg)
     - gain margin (dB)
     - tail VSD (V)
     - mirror VSD (V)
     - time
   * - ff_m20c_3v3/bg_loop
     - 53.515
     - 10.498
     - 1.4617
     - 0.7965
     - 0.7 min
   * - ss_bcs_m20c_3v3/bg_loop
     - 57.726
     - 11.254
     - 1.358
     - 0.87084
     - 1.0 min
   * - ff_85c_2v0/bg_loop
     - none, stopped by hand after 17.2 min
     -
     -
     -
     - 17.2 min

At both 3.3 V, -20 C crossings the reference starts, its operating point is the
started one, and every bg_loop row is met. At ff_85c_2v0 ngspice was still in the
transient operating point of the power-down state when the run was stopped, after a
singular-matrix warning at xcore.x743, another of the dummy units.

Failures
--------

Regulation loop at ff_m20c_3v3
   Both loop runs stop at the bench's own check, because the operating point is not
   a running regulator. The same deck, with its control section cut to the operating
   point and a print of the nodes (run by hand from the run folder of
   ff_m20c_3v3/loop_iload_0), found the reference in its high-current state: VREF
   2.825 V, the mirror gate at 1.588 V (1.71 V below VIN), vcasp 0.344 V, na 0.720 V
   and nb 1.222 V, with VOUT at 3.2997 V and 0.31 mA from VIN. The error amplifier
   follows VREF, so the pass device is fully on. This is the second state of
   bandgap_core and bandgap_amp that signoff/pending already lists at the fast corner,
   and the transient benches at this crossing (dc, bg_start, step, wake) start into
   the right state.

Regulation loop at ss_bcs_m20c_3v3 and 10 mA
   ngspice's gmin and source stepping fail, and the transient operating point stops
   with 'timestep too small' after six singular-matrix warnings at the emitter of
   xcore.x723, with every node voltage NaN. x723 is one of 76 dummy npn13G2 units of
   the drawn core, which the extraction lists with all four terminals on vss. The
   extracted netlist carries no selft=0 on any of its 400 units, where the schematic
   sets it on all 324 working units, and the log reports that the kit's temperature
   limiting function received NaN. With selft=0 added by hand to the 76 dummies
   alone, in a copy of the run's cell netlist, the same deck cut to its operating
   point still fails the stepping, but ngspice's transient start then finishes and
   lands on a running regulator with VREF 0.5987 V and VOUT 1.1983 V. The
   dummies, biased at zero current with self-heating on, are the cause. The same run
   at no load passed, but it took 4.2 min, the longest loop run.

Bandgap loop at ss_85c_2v0
   A run of bg_loop at this crossing from the same configuration and design, made
   while the bench was chosen (``signoff sim crossings/rotlyn_crossings.toml bg_loop
   --corner ss_85c_2v0 -j 1 --samples 0 --out build/signoff/cross/t_loop``, started
   at 04:09 UTC, its folder since emptied), stopped after 15.6 min with 'timestep
   too small' in the transient operating point. That operating point is the
   power-down state, where every HBT unit is at zero current, so it is likely the
   same dummy self-heating fault, although this run was not repeated with selft=0.

dc at ff_85c_2v0 and 0.1 mA
   The run was stopped by hand after 14.3 min and gave no figure. The same bench at
   10 mA at this crossing took 2.7 min, and at 0.1 mA at the other crossings 1.6 to
   3.1 min. Its log ends at the initial transient solution, so the cause was not
   found. The 2.0 V, 85 C crossings gave the slowest runs too: the wake-up took 13.0
   to 19.7 min there, against 7.1 and 7.8 min at the two 3.3 V, -20 C crossings.

VREF peak during start-up
   bg_start gives 0.909 to 1.496 V at the five crossings against the design review's
   0.75 V. This is the overshoot already listed in signoff/pending.

Not run
-------

To keep to the hand-back time, line_step was not run at ss_85c_2v0, ff_85c_2v0 and
ff_wcs_85c_2v0, and bg_loop was not run at ff_wcs_85c_2v0 or, within the recorded
run folder, at ss_85c_2v0. The wake-up was run at no load only and line_step at
10 mA only, and the loaded bg_start (pass=1) was not run. After the first call was
stopped, the remaining runs were made by the same script with its filters, one run
at a time:

::

   python3 scripts/crossings.py -j 1 --bench bg_loop --corner ff_m20c_3v3
   python3 scripts/crossings.py -j 1 --bench bg_loop --corner ff_85c_2v0 \
     --corner ff_wcs_85c_2v0 --corner ss_bcs_m20c_3v3
   python3 scripts/crossings.py -j 1 --bench line_step --corner ff_m20c_3v3 \
     --corner ss_bcs_m20c_3v3
   python3 scripts/crossings.py -j 1 --bench bg_loop --corner ss_bcs_m20c_3v3

The second of these was stopped with ff_85c_2v0 unfinished. By the times above, a
full ``make crossings`` on two cores takes about 2 h on the current design, most of it
in the 2.0 V, 85 C crossings.
