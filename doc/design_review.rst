Design review
=============

The plan was reviewed before design work began, and a second review of the plan
added two cases on supplies and enables. Each finding below carries the fix that
went into the design, the test or run that covers it and that run's result. The
results of this first table come from the CI run of commit 8b0e1c3, on the schematics,
unless a row says otherwise. The review of the first cut, in the second table, gives
its results from the CI run named in the README's results table, with the bandgap
core extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - DR1
     - One area mismatch per npn13G2 instance gave about 29 mV sigma at VOUT with
       Q1 and Q2 as one device each.
     - high
     - Q1 is 36 and Q2 288 unit instances, each with its own mismatch draw; R6/R5
       retuned for the lower current density.
     - vout_sigma, vout_total; bg_mismatch (bandgap alone, 30 seeds)
     - VOUT sigma 4.08 mV (limit 10), mean +-3 sigma 1.188 to 1.212 V; VREF sigma
       3.49 mV (stretch, 5 mV)
   * - DR2
     - Error amplifier inputs swapped, so the loop latched.
     - high
     - fb on the non-inverting input, soft-start reference on the inverting one;
       Cc returns to the source of the output-side cascode.
     - regulation_typical; loop proves its operating point and the sign of the
       low-frequency loop gain before it prints
     - 1.2020 V at tt; loop gain positive (negative feedback) at tt and slow, at
       every load
   * - DR3
     - Bandgap amplifier offset and mirror mismatch under-counted.
     - high
     - Amplifier inputs at the branch nodes, 1500 um2 input devices; mirror devices
       280 um2 at about 0.55 V overdrive.
     - vout_sigma; bg_amp_offset and bg_mirror (stretch); bg_tail_headroom and
       bg_mirror_headroom from bg_loop's operating point
     - offset sigma 0.266 mV, mirror ratio sigma 0.156% (both from a signoff sim
       of bg_mismatch, 30 seeds at tt); tail 0.41 V and mirror 0.78 V of headroom
       at slow. With the core extracted and the reference repaired (CI run of
       e8470f9): offset sigma 0.262 mV, mirror ratio sigma 0.179%, tail 0.56 V and
       mirror 0.78 V of headroom at slow
   * - DR4
     - With VDD_AO absent the shifters could power up on and enable the regulator.
     - high
     - A VDD_AO-absent clamp in every level shifter holds out low; a 0.1 pF
       cap_cmim on out keeps the enable down while VIN ramps below every threshold.
     - supply_order_enables, supply_order_vout, supply_order_current (VIN ramps of
       10 us and 1 ms to 3.3 V, VDD_AO at 0 V, every corner)
     - enables at most 35 mV (limit 0.2 V), VOUT at most 3.7 mV (0.1 V), VIN
       current at most 0.034 uA (1 uA)
   * - DR5
     - The soft-start RC loaded VREF and slowed the start-up and the power-good
       threshold.
     - high
     - Series switch between VREF and R_ss, open while en_pass is low, shunt switch
       on C_ss alone; R_ss 1.32 Mohm (11 R4), C_ss 0.54 pF; power_good reads VREF
       directly.
     - bandgap_startup (switch open), bandgap_startup_loaded (switch closing at
       release), wake at every corner
     - 3.56 us and 5.17 us worst (limit 6), wake-up 20.0 us worst (limit 25)
   * - DR6
     - A false low-current state reached by an adverse amplifier offset when the
       start-up releases early.
     - high
     - The start-up releases at 72 to 84% of the final current.
     - bandgap_startup_mismatch (30 seeds at slow and fast, every sample)
     - 2.95 to 3.58 us (limit 6)
   * - DR7
     - Shifters sized at VIN 2.0 V do not flip at slow with VIN 3.3 V.
     - medium
     - Current-limited latch sized at ss, -20 C, VIN 3.3 V and VDD_AO 1.08 V, with
       about a sixfold margin.
     - level_shifter_rise, level_shifter_fall (VIN 2.0 and 3.3 V, every corner);
       vout_accuracy at slow with VIN 3.3 V
     - 33.8 ns and 3.6 ns worst (limit 100 ns); VOUT 1.2069 V at slow, VIN 3.3 V
   * - DR8
     - Power-good drops during a legal 1 to 10 mA step.
     - medium
     - In ON, pg falls only after 4 low comparator cycles.
     - pg_low_us (step, every corner); sequencer_rtl_cases (3-cycle dip holds pg,
       5-cycle dip drops it)
     - comparator never low during the step (0 us, limit 3); RTL cases pass. The
       same cases around the model (seq_bench) are not built yet.
   * - DR9
     - Thin phase and gain margins at the load ends.
     - medium
     - gm1 about 72 uS, Cc 10.1 pF, output cascode 5.4 uA, pass device 1.2 mm;
       the loop bench prints the gain margin.
     - phase_margin, loop_gain_margin (0 to 10 mA, every corner)
     - at tt and slow: at least 70.9 degrees and 8.42 dB. At fast the loop bench
       could not establish the started operating point until the repair of RV1
       below, which measures it.
   * - DR10
     - Time line, area and run time under-counted.
     - low
     - Budgets corrected; the first whole-regulator run was timed.
     - wake at every corner; doc/timing.rst
     - wake-up 19.0 to 20.0 us; one dc run takes 20 s of one core; CI time in
       doc/timing.rst
   * - DR11
     - R6/R5 of about 10 gives about 550 ppm/C.
     - high
     - R6/R5 = 8.25 (132 and 16 units), set with bg_tc.
     - vref_tempco (stretch); vout_accuracy at every corner
     - 6.0 ppm/C at tt; VOUT 1.1963 to 1.2069 V over corners
   * - DR12
     - PSRR is set by the reference path, doubled at VOUT.
     - low
     - The amplifier's output node holds the mirror gate to VIN through C1 and its
       PMOS load; R3 evens the input impedances.
     - psrr (stretch)
     - 42.7 dB at tt, against 45, until the input pair's body moved to the tail
       (RV2 below), which raised it above the limit
   * - SR1
     - VIN arriving after VDD_AO with EN high: the pass device turns on before the
       error amplifier has bias, and VOUT heads for VIN.
     - high
     - en_pass is qualified in the VIN domain by the start-up's run output (the ok
       input of the en_pass shifter), and run rises about 2.5 us after release, once
       VREF has settled, so the gate pull-up and the C_ss short hold until then.
     - vin_last_overshoot, vin_last_regulation (VIN from 0 to the corner's VIN in
       1 us, every enable high, every corner)
     - peak 1.206 V worst (limit 1.3); before the run delay it was 1.71 V at tt
   * - SR2
     - EN falling while CLK stops leaves the sequencer in ON with every enable high.
     - high
     - EN low clears the state register, the outputs and the EN synchroniser
       asynchronously; the release passes the two-flop synchroniser.
     - sequencer_rtl_cases (Icarus, EN falling with the clock stopped)
     - 0 failures

Review of the first cut
-----------------------

The first cut (commit 05f3b2d) was reviewed by running and reading it, and five
findings were mended at their causes with no limit eased.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - RV1
     - At fast, and at ff with -20 C, the reference rested in a second state with
       VREF at 2.62 V (2.77 V at -20 C) and VOUT at VIN. At fast with -20 C it also
       rested in the zero-current state.
     - high
     - The cause was a dead bandgap amplifier: its tail, scaled from the reference
       current, cut off both folding cascodes. Fold sinks now take half of the tail
       on each side. A 15 to 70 nA pull-up on det keeps the injection armed below
       about half the final current.
     - bandgap_single_state at every corner and bandgap_single_state_cold (fast,
       -20 C), each started from both states; loop at fast
     - VREF 0.5978 to 0.6030 V from both states at tt, slow and fast, and 0.5986 V at
       fast with -20 C (limits 0.594 to 0.606 V); the loop at fast is measured: phase
       margin 68.45 degrees worst (fast, no load), gain margin 8.38 dB worst (slow, no
       load)
   * - RV2
     - A 1 us VIN step from 3.3 to 2.0 V at 10 mA sagged VREF to about 0.4 V, fired
       the start-up and dropped VOUT to 0 V with the comparator low for 4.4 us.
     - high
     - The input pair's body moved from VIN to the tail, so the step no longer pulls
       current out of na and nb. run holds until en falls while the injection stays
       armed.
     - line_step_vout_min, line_step_vout_max, line_step_pg at 0.1 and 10 mA at every
       corner; the same over 30 mismatch seeds at slow and 10 mA
     - VOUT 1.1691 to 1.2327 V and the comparator never low (limits 1.08 to 1.32 V and
       3 us). Over 30 seeds at slow and 10 mA, every sample ran: VOUT 1.1649 to
       1.2449 V and the comparator never low. Before gmin was raised to 1e-11 S
       (doc/notes.rst), 2 samples stopped at the enable edge before the step
   * - RV3
     - The specification's reference is forced by a two-stage amplifier, and the
       first cut has one stage.
     - medium
     - Three two-stage designs were tried and failed (doc/notes.rst), so the single
       folded-cascode stage stays.
     - bandgap_phase_margin, bandgap_gain_margin, bandgap_startup_mismatch,
       bg_amp_offset, bg_mismatch
     - not met: the amplifier is still one stage, listed in signoff/pending. Its rows
       hold: 60.84 degrees and 11.90 dB worst at slow, 55.54 degrees and 11.33 dB at
       fast with -20 C (42.2 degrees before the input pair was halved and the fold
       sinks saturated, doc/notes.rst), start-up over 60 seeds at most 4.35 us, offset
       sigma 0.262 mV, VREF sigma 2.98 mV
   * - RV4
     - VREF overshot during start-up to 1.05 V at slow, 1.19 V at tt and 1.30 V at
       fast.
     - high
     - A diode load on the mirror gate fades the injection near the final current,
       the amplifier is biased while the start-up injects, and the detector is four
       times wider.
     - bandgap_startup_peak at every corner, bandgap_startup_peak_cold (fast,
       -20 C) and bandgap_startup_peak_crossed (ss with bcs passives, -20 C, 3.3 V)
     - peak 0.6341 to 0.6433 V at tt, slow and fast (limit 0.75 V), 0.6547 V at fast
       with -20 C and 0.649 V at the ss crossing. Before the start-up's injection was
       made independent of VIN (doc/notes.rst) the last two were 0.856 and 0.872 V,
       missed
   * - RV5
     - bg_start could not tell a dead reference from a started one, and the wake
       measurement took VOUT's final value from the run's own end.
     - high
     - bg_start prints the final VREF as its own figure and settles against the
       0.57 to 0.63 V band; a reference that never arrives gets the run's length.
       The wake measurement does the same with VOUT and PG.
     - bandgap_startup_final at every corner; tests/test_measure.py with waveforms
       stuck at 0 V and at 2.62 V; the planted fault of a dead injection device
     - final VREF 0.5980 to 0.6033 V; the measurement tests pass (73 tests in the CI run of e30dc05); the
       faults check of the CI run catches the dead injection device. A patched copy
       run directly with ngspice before the start-up repair gave 18.99 us and a final VREF of 0 V at
       tt

Review of the built specification
---------------------------------

The built specification (commit da9286e, every configuration SIGNOFF PASS with the
two-stage bandgap amplifier pending) was reviewed on a copy with benches that CI does
not run (supply dips, a second enable, load edges, line steps, an output short and
further mismatch draws) and by reading the reference, its start-up and the README as a
new user meets them. The findings below belong to the reference, the wake-up and the project's own
commands. RV6, RV11, RV12 and RV15 (below the input range, the adaptive mode and the
output short) are not built yet and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 25 7 25 18 20

   * - id
     - failing case
     - severity
     - fix
     - test or run
     - result
   * - RV7
     - EN low for 3 us and then high stopped ngspice with "timestep too small" in a
       Q2 unit at the second en_bias edge, at tt, slow and fast, so a second
       wake-up was shown nowhere on transistors.
     - high
     - The det pull-up of startup_bias (M31 and M36, 400 um PMOS in series) was
       switched by en_b. Their gates swept by the enable edge threw the node between
       them tens of volts inside Newton's iterations, and power-down left that node
       above VIN. M3 already holds det at VIN in power-down, so the pull-up needs no
       switch, and both gates now sit on VSS (doc/notes.rst, "Second enable stopped
       at the enable edge").
     - rewake_time and rewake_overshoot: the wake bench ends with EN low for 3 us and
       high again, at every corner with 0 and 10 mA
     - second wake-up 18.996 to 19.996 us (limit 25), peak 1.1971 to 1.2067 V (limit 1.3) at tt,
       slow and fast with 0 and 10 mA; the first wake-up unchanged (CI run of b182461)
   * - RV8
     - VOUT's sigma sat within its own estimate's spread of the limit: 9.34 mV with
       seeds 1 to 30, 5.54 mV with a second draw, and any change of the instance
       order draws every device again.
     - medium
     - The budget was restated by term from runs and from the kit's mismatch models
       (doc/notes.rst, "Output voltage mismatch"), and both draws are kept beside
       each other before and after the amplifier changed.
     - vout_sigma and vout_total; a second draw of 30 (``--seed 2``) by hand
     - VOUT sigma 8.40 mV with seeds 1 to 30 (CI run of b182461) and 8.24 mV with the
       second draw, pooled 8.32 mV: the locked row holds, the plan's 7 mV target is
       missed and listed in signoff/pending
   * - RV9
     - The three two-stage attempts each lost the mirror gate's high impedance or put
       the dominant pole on a node that the start-up must slew.
     - high
     - A low-gain PMOS first stage at the branch nodes with rppd loads drives the
       folded cascode, whose output stays the mirror gate with C1 as before.
     - bandgap_phase_margin, bandgap_gain_margin and their cold rows, bandgap_startup
       and its mismatch, loaded, hot and low-VIN rows, bandgap_single_state,
       bg_mismatch, and the kept crossings
     - met: bandgap phase margin 57.75 deg worst (slow), gain margin 11.34 dB; start-up
       3.21 to 4.26 us, 4.30 us worst over 60 mismatch samples, 5.61 us loaded at slow;
       VREF 0.5979 to 0.6031 V from both states; VREF sigma 3.10 mV; crossings 4.29 us
       and 0.662 V (CI run of b182461). The offset sigma, 0.369 mV against the stretch
       row's 0.3 mV, is missed and listed
   * - RV10
     - Holding the crossover by scaling C1 would break the start-up, and the first
       stage's gain follows 1/T.
     - high
     - The second stage's pair is degenerated by rppd between its sources, set at ff
       and -20 C; C1 is unchanged. The hot start-ups were run again instead of a PTAT
       share of the first stage's bias.
     - bandgap_phase_margin_cold, bandgap_startup_hot, bandgap_startup_loaded
     - 56.42 deg and 10.93 dB at fast with -20 C; start-up 3.94 us at slow and 85 C and
       5.61 us loaded at slow (CI run of b182461)
   * - RV13
     - CI took about 24 minutes and 206 core-minutes of user time, so a 2-core
       machine ran close to its 120-minute limit, and the new cases did not fit as
       separate runs.
     - high
     - bg_start, line_step, dc, quiescent and step run shorter or with a wider
       time-step cap, the wake bench's clock goes straight into its bridge, and the
       second enable is appended to the wake bench's own run (Run times).
     - Run times
     - the CI run of b182461 took 2542 s and 193 core-minutes of user time, on a
       machine that ran other simulations beside it. After the loop's first guess, the
       shorter line step and load step, 20 ns caps on the reference's own runs and a
       smaller ``make typical``, the CI run of 6f5e278 took 1478 s and 126.7
       core-minutes: met
   * - RV14
     - On a clean clone ``make typical`` stopped at once, because the extracted core
       and the model were not built, ``make corners`` had the same gap, and ``make
       datasheet`` named no command to run first.
     - high
     - Every target that simulates builds the netlists, the drawn and extracted core
       and the model first; ``make typical`` runs the typical corner at VIN 2.5 V and
       1 mA without the mismatch rows; ``make datasheet`` names ``make test``; CI runs ``make typical``
       on its clean clone before the tests.
     - .ci/run
     - ``make typical`` ran on the clean clone of the CI run of b182461 and passed its
       rows at tt
