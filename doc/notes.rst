Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix
that went in. Figures name the bench and corner that gave them.

Regulation loop
---------------

Bias switch starved at slow
   The error amplifier's ib series switch had its n-well at vin. At VIN 2.0 V, ss and
   -20 C it passed 0.4 of the 1 uA, which left a 4 uA tail and a 345 kHz loop. The
   switch is now 10 um wide with its well tied to its source.

Wake-up overshoot of 1.32 V
   The amplifier's bias node (about 1.5 pF of 8 um long mirror devices) charged from
   1 uA in about 2.5 us, so the amplifier was still unbiased when the soft-start was
   released. C_ss ran ahead and VOUT reached 1.319 V at tt. Every device on the bias
   line is now 3 um long, and the amplifier settles 0.58 to 0.65 us after en_amp.

Systematic offset of 1.51 mV at fast
   The unequal fold passes a third of any tail current error to the output, and the
   tail was drawn with a 2 um length unlike the top sources. The tail is now built
   from the same units as the top sources.

Soft-start kick at the ss edge
   With the left branch cut to 1 uA, the mirror settled in 0.82 to 0.93 us and the
   tail's swing coupled through the input pair's gate into C_ss, pulling it to
   -0.35 V at fast. The gain margin fell to 6.5 dB at slow. The left branch went back
   to 1.5 uA with a 9 uA tail, a 3:5 mirror and a 96u/2.1u pair, and the kick is now
   under 4 mV.

Bias stand-in driving ib below ground
   An ideal 1 uA sink in a block testbench pulled ib to -6 V while en was low and
   kicked the amplifier at enable. The real sink is an NMOS mirror, so block
   testbenches use a mirror too.

Comparisons in the ngspice control language
   ``<`` and ``>`` inside ``if`` and ``let`` are taken as redirections, so the benches
   write ``lt`` and ``gt``.

Reference
---------

Two-stage amplifier lost the loop after release
   The first bandgap amplifier was a two-stage design with a diode-connected PMOS on
   the mirror gate. The start-up's overshoot switched its output stage off, and at
   release the diode pulled the gate back to VIN, so the loop collapsed and the
   start-up fired again and again. The amplifier then became a single folded-cascode
   stage whose output, the only high-impedance node, holds wherever the injection
   leaves it, until the two-stage design below kept that property.

vcasp came up late
   Made from the bandgap current alone, vcasp stayed near VIN at enable, and the
   mirror conducted only once the gate had passed its final value (twice the final
   current). The start-up now pulls vcasp down while it injects.

Release detector lag
   A 1 uA copy into 1.2 Mohm lagged by about 0.3 us and released above 130% of the
   final current. A 2 uA copy into 620 kohm releases at 72 to 84%.

Amplifier offset
   A current-mirror amplifier gave 0.47 to 0.6 mV of offset with mirrors small enough
   for phase margin, and its degenerated version had a second, high-current operating
   point at slow. A folded cascode with NMOS current sinks gave 0.24 mV, but its bias
   line took about 2 us to charge and the start-up at slow took 5.5 us. Folding
   resistors and cascode gates on the tail node remove that line. Small cascodes across
   the folding resistors added 0.6 mV, so the cascodes are 90 um2.

Input-pair body and PSRR
   With the pair's body on the tail, the tail node carries about 10 pF and the start-up
   slows. With the body on VIN, the pair's gate-to-well capacitance injects VIN ripple
   into na and nb, whose impedances differ (about 12 and 34 kohm), and VREF rejection
   at 10 kHz fell to 37 dB. R3 (13 core units, 22 kohm) in series with the na input
   evens the two, and VREF rejection is 56 dB at tt in the reference's own bench.

Long load mirror
   A 4u/44u load mirror slowed the amplifier at enable (7.8 us start-up). It is now
   3u/16u.

Operating points of the reference
   The power-down operating point at slow failed for some mismatch seeds with a
   singular matrix at resistor-chain nodes, and the enabled operating point at slow
   fell into the zero-current state under gmin stepping. The reference benches add
   1 Tohm on every node (rshunt). bg_tc starts from node sets without gmin stepping,
   and bg_loop checks its operating point against a start-up transient. bg_mismatch
   still missed one or two of 30 seeds that way, so it takes its figures at the end of
   a start-up transient from the enable edge.

VREF overshoot reached VOUT when VIN came last
   With VDD_AO, EN and every enable already high, VIN rising in 1 us started the
   reference while the shifters were already on. VREF overshot to about 1.1 V for 1 to
   2 us after the start-up released, run rose at release, and the soft-start followed
   VREF, so VOUT peaked at 1.71 V at tt (vin_last). run now rises about 2.5 us after
   release: M29 charges the 0.5 pF C1 from a 0.25 uA copy of the branch current, and
   M30 empties it while the detector reads low. vin_last now peaks at 1.206 V.

Second operating point: a dead amplifier
   At fast the whole regulator's operating point had VREF at 2.62 V (2.81 V at -20 C)
   and VOUT at VIN, and bg_single_state showed that the reference rests there. The tail
   was scaled from the reference current, and in the high-current state it exceeded
   both folding-resistor currents and cut off both NMOS cascodes, so nothing pulled the
   mirror gate back up. Fold sinks (M12 to M16) now take half of the tail on each side,
   so both cascodes can never be cut off together, and both starting states end at
   0.598 V at fast.

Zero-current rest at fast and -20 C
   With M13 and M14 both off, det settled at 0.69 V and kick never rose, so the
   reference stayed at 0 V with en_bias high. A leakage-sized pull-up was too weak in
   the cold, and a 66 to 280 nA pull-up moved the release above the final current (peak
   1.08 V at tt). Two 0.5u/400u devices in series (M31, M36, 15 to 70 nA) hold det up
   without moving the release.

Output collapse on a line step
   With the input pair's body on VIN, a 1 us VIN step pulled about 2 uA out of na and
   nb through the well capacitance. The drop across R3 turned the amplifier the wrong
   way, VREF fell to 0.32 V at tt, the detector fired and run fell. The pair's body is
   now on the tail, which holds VREF at 0.587 to 0.613 V through the step, and run holds
   until en falls (M33 to M35) while the injection stays armed below about half the
   final current (M32).

Start-up stalled after the body change
   With the body on the tail, the tail started at 0 V with no current and the amplifier
   could not start, so a floor device (M17, 1u/40u) keeps a little tail current. det, a
   node of a few fF, was then pulled to -0.5 V by the enable edge and by the mirror
   gate's fall through M13, and the start-up released with no current. C3 (0.1 pF from
   det to VIN) holds det.

Timestep too small at the enable edge
   dc at slow, 10 mA and VIN 3.3 V stopped at the enable edge in a Q2 unit when the tail
   switch released with the pair's body on the tail. The tail now floats while the
   amplifier is disabled, and the switch is gone.

Start-up overshoot of twice the final value
   The injection moved the mirror gate at about 0.55 V/us and the detector released
   0.4 to 0.6 us after VREF had crossed its final value. The amplifier's bias came
   from the core current, so it reached its fold only after release, and VREF peaked
   at 1.26 to 1.38 V. A PMOS diode load on the mirror gate (M38, switched by M39 while
   injecting) balances the injection near the final current, M37 and R5 bias the
   amplifier while it injects, and M13 and M14 are four times wider, so the detector
   no longer lags. The peak is now 0.70 to 0.74 V at tt, slow and fast.

Fading the injection through R2 stalled at slow
   A current fed into R2's node to fade the injection made M25 conduct in reverse at
   slow, where the final mirror gate (0.80 V) lies below ri (0.86 V), and VREF was held
   at 0.45 to 0.49 V. The fade now loads the gate node itself (M38).

Cutting the injection did not cut the peak
   An NMOS that pulled kg low once det fell stopped the injection but left the peak at
   1.15 to 1.31 V, because the gate kept falling for about 0.5 us with nothing awake
   to hold it. Biasing the amplifier during the kick is what holds it.

Loaded start-up at slow
   When run closes the soft-start switch, VREF dips about 80 mV and takes 2 to 2.4 us
   to recover, which came on top of a 2 us run delay kept only to outlast the
   overshoot (6.7 us at slow). With the overshoot gone, C1 is 6 um x 6 um.

Bandgap loop figures from the wrong state
   Each ``ac`` analysis solves its own operating point. At slow that solve failed
   source stepping and fell back to the zero-current state, and the 1 Hz loop-gain
   check still passed, so figures of an unstarted reference could print. bg_loop now
   keeps each ac run's operating point (keepopinfo) and prints only when both match
   the settled start-up in VREF, mirror gate and run.

Second and third two-stage attempts
   A two-stage amplifier with a PMOS diode on the mirror gate took about 190% of the
   final current from the injection, and after release the diode lowered the current
   faster than the first stage could rise from ground, so the start-up fired again and
   again (VREF 0.27 to 0.85 V at tt). Injecting into the first stage's output with RC
   compensation oscillated between 0.25 and 2.0 V at fast, because a dominant pole
   there needs several pF against the diode pole near 0.4 MHz, and slewing it takes
   microseconds. With the first attempt above, these are the three recorded attempts.
   The amplifier built afterwards keeps the gate as its one dominant node ("Two-stage
   amplifier with a low-gain first stage" below).

Two-stage amplifier with a low-gain first stage
   The amplifier that now forces the branch nodes has a wideband PMOS pair at na and
   nb (750 um2 each, about 1.5 uA a side, body on its own tail) with rppd loads of
   208 kohm, a gain of 5 to 8, ahead of the folded cascode, whose output is still the
   mirror gate with C1 to VIN. The second stage's pair (M20, M21) has its own tail on
   each side and 1400 squares of rppd between its sources, which cut its gm by about
   the first stage's gain, set at ff and -20 C where the loop is fastest. C1 is
   unchanged, so the start-up slews the same gate as before. Several failures were
   met on the way, each recorded beside its device in the schematic: a common tail for
   the second stage starved through the source resistors in the reference's
   high-current state, so each side has its own; in that state both first-stage
   outputs rose until both cascodes conducted and the op of bg_loop at fast came to
   rest at VREF 2.94 V, so each side has its own tail and two diodes in series on
   each first-stage output limit how far it can rise (in bg_single_state's held
   high-current state at fast the outputs still sat at 2.0 to 2.1 V and 0 V); cascodes
   of 3u/30u left the fold node at 0.15 V at slow and 85 C, with the sinks in triode and the loop at 105 kHz, so they are 75 um2 at W/L 1/3; wider fold
   sinks cut the offset but slowed the start-up at slow. The hot start-ups were run
   again instead of giving the first stage a PTAT share of its bias. The amplifier's
   offset sigma is 0.369 mV over 30 samples at tt (bg_mismatch, merged tree before
   commit), against the stretch row's 0.3 mV and 0.262 mV for the single stage: the
   first stage divides the second stage's share, but its own pair and loads add theirs.
   It stays listed in signoff/pending. VOUT's sigma on the same draw is 8.40 mV.
   Op-only mismatch runs of 200 draws at tt (hand-built decks) put the offset at
   0.434 mV for this amplifier and 0.339 mV for the single stage, so the single
   stage's 0.262 mV was a favourable draw: the first stage divides only the second
   pair's own mismatch, while the fold sinks (0.265 mV), load mirror, tails and loads
   are referred back through the whole loop. 40 kohm of degeneration on the fold sinks
   brought the offset to 0.323 mV over seeds 1 to 30 (0.401 mV with ``--seed 2``), but
   the loop bench then found no running operating point at slow with 1 mA from either
   guess, so it was taken out again. The amplifier draws about 12.4 uA at tt against
   the plan's 6 uA, because the second stage runs at the old stage's currents, and the
   ground current at no load is 81.4 uA against 110.

Extracted dummy units stopped the solver
   Magic's extraction of the drawn core carries no selft=0, which the schematic sets on
   every npn13G2 unit, so every unit came back with self-heating. At ss MOS with bcs
   passives, -20 C, VIN 3.3 V and 10 mA the loop's operating point went to NaN in one
   of the 76 dummy units, whose terminals are all on vss. The simulated netlist is now
   Magic's extraction with selft=0 on every unit (layout/sim_netlist.py). The same
   loop run then gave 80.4 deg and 30.0 dB (``signoff sim`` of loop at that crossing on
   commit 78ae8f9), and the case is kept as two rows in signoff/rotlyn_crossed.toml.
   After the amplifier and start-up repair below, the loop's op at fast with -20 C
   failed gmin and source stepping with the sparse solver, and at no load its
   transient op stopped on a singular matrix at the internal emitter node of dummy
   unit X768; guessing the start-up's state moved the failure between the two loads.
   The 76 dummy units, whose four terminals are all on vss and which can pass no
   current into the circuit, are now left out of the simulated netlist, which let the
   no-load op converge. At 10 mA it still failed until the loop bench selected KLU,
   which found it at once (the bench deck run directly by ngspice each time).

Extracted core and the solver
   The extracted core made a whole-regulator dc run at tt 2.8 times slower with the
   default sparse solver (75 s against 27 s, one core each), with the same number of
   timepoints and iterations. With KLU it runs at about the schematic's speed, so the
   transient benches and bg_loop select KLU.

Mirror ratio not measured on the extracted core
   bg_mismatch probed the currents of M1 to M3 by device name, and the extracted core
   names its devices by position, so every sample failed to print. The bench now
   prints VREF and the amplifier's offset alone. The stretch row bg_mirror is left
   unmeasured. Its last figure, 0.156% sigma at tt, is from the schematics in the CI
   run of commit 8b0e1c3, before the reference repairs.

   With the core's devices frozen, the bench takes the mirror's currents from its six
   fingers, each by its size because the extraction orients fingers both ways. Magic
   names the extracted devices by position (M1's fingers were x223 and x311), which a
   redrawn core renumbers, so ``layout/sim_netlist.py`` names the fingers by what they
   connect (gate on gate, one end on vin, the other on d1, d2 or d3) as XM1_1 to XM3_2,
   and stops unless it finds two for each (tests/test_sim_netlist.py). ``signoff sim``
   of bg_mismatch at tt over 30 samples gave a mirror ratio sigma of 0.179% (stretch
   limit 0.3%), VREF's sigma 2.98 mV and the offset's 0.262 mV, the same to the last
   printed digit with the positional names (CI run of e8470f9) and with the connection
   names (``signoff sim signoff/rotlyn.toml bg_mismatch --corner tt --samples 30``
   before commit).

Loop operating point at two kept crossings
   With the gate guessed at VIN - 1.12 V, the loop's op at ss with bcs passives,
   -20 C, 3.3 V and 10 mA failed after the start-up repair, and with VIN - 1.3 V the
   one at ff, -20 C and 10 mA failed. A retry inside the deck found the point, but
   the first failure stays in the log and signoff counts the run as failed. VIN - 1.2 V
   finds both, and every other loop run is unchanged.

Transient convergence at en_amp
   One mismatch sample of dc at tt stopped with "timestep too small" in a Q1 unit just
   after en_amp rose. chgtol=1e-16 lets every sample finish, and the whole-regulator
   benches carry it.

Failed measures reported as figures
   A failed .meas left its vector undefined, and an ``if`` on it fell through to the
   branch that printed the figure, so a failed dc run printed vout_v = 0. dc, step,
   quiescent, vin_last, loop, psrr and bg_mismatch now set a flag from a positive test
   and print only when the flag is set.

Start-up peak grew with VIN
   At fast and -20 C, VREF peaked at 0.856 V with VIN 3.3 V and at 0.700 V with
   2.0 V (``signoff sim`` of bg_start on commit 12c8578). R4 fed the M27-M28 stack from
   kick, that is from VIN: the stack carried about 1.3 uA at 2.0 V and 5.8 uA at 3.3 V,
   kg sat at 1.75 V against 2.24 V, and the injection through R2 was about 47% larger
   at 3.3 V. Wider M27 and M28 (0.812 V at slow with 3.3 V) and a wider M38 alone
   (stopped at the enable edge) were the first two attempts. The third went in: R6
   between the stack's top and kg makes the stack a peaking source, whose output falls
   by the drop on R6 as its two Vgs rise, and kg now moves by 0.14 V at most from 2.0
   to 3.3 V at ff and ss, -20 and 85 C (DC sweep of the stack alone), against 0.49 to
   0.58 V before.

Injection flat with temperature
   With R6 in, the injection's source voltage ri was 0.78 V at -20 C and 0.84 V at
   85 C (fast, 3.3 V), while the final current grows about 40% over that span. The
   injection was too large cold and too small hot: with half the input pair and trial
   fold sinks, R2 at 1000 um let fast at -20 C peak at 0.745 V, and at 1100 um fast at
   85 C approached from below and took 5.3 us, and ff with wcs passives, 85 C and
   2.0 V took 7.7 us (bg_start deck of commit 12c8578, run directly by ngspice with
   the cell netlists edited). R7, an rhigh resistor (-2300 ppm/K) of about 40% of R2+R7, makes the
   injection grow with temperature as the final current does.

Bandgap loop four times slower hot than cold
   bg_loop's unity-gain frequency was 95 kHz at fast (85 C) and 403 kHz at fast with
   -20 C (bg_loop on the design of commit 12c8578), and bg_start at fast spent about 3.5 us after
   release coming down from a 0.73 V peak. The operating point of bg_loop showed the fold
   sinks M14 and M15 (4u/40u) in triode with fa near 0.2 V, their output conductance
   (0.49 uS at -20 C, 2.35 uS at 85 C) beside R1, so that the cascodes took only 37%
   (-20 C) and 14% (85 C) of the pair's signal current. At 16u/10u, same area, the
   loop ran at 159 kHz hot (the sinks were then widened to 32u/20u, below). Cascodes of 12u/7.5u, same area,
   reached 341 kHz but left the output stage without headroom at slow: the mirror gate
   sat at 0.79 V and VREF at 0.630 V.

Second pole of the bandgap loop in the input pair
   The bandgap loop's phase margin at fast and -20 C was 42.2 deg. A 500 kohm resistor
   in series with C1 gave 43.4 deg, because C1 is small beside the mirror gate's own
   capacitance, and four C1 sizes from 0.6 to 1.84 pF had traded start-up time for it.
   The second pole was the input pair's gate capacitance (3.5 pF each) behind the
   core's node resistance: with half the pair's area, 750 um2 each, the margin was
   54.9 deg (bg_loop deck run directly with the cell netlists edited).

Loaded start-up at slow after the temperature repair
   With R6, R7, the new sinks and M38 at 8u, the detector released about 0.6 us later
   at slow than before, and the soft-start switch's dip (0.15 V, 1.6 to 2 us to
   recover) put the loaded start-up at 6.37 us (``signoff sim`` of bg_start at slow
   before commit). M38 at 16u, a 0.8-branch load, with R2+R7 halved, balances at the
   same current but arrives sooner: 5.33 us loaded and a 0.644 V peak at slow in the
   direct run of the bg_start deck.

Timestep too small at the enable edge over mismatch
   Mismatch seed 12 at slow stopped line_step (signoff run of commit a2c978e) and, after the
   repair above, bg_start at the enable edge (1.007 us) with "timestep too small" in
   Q2 unit x412. With gmin at 1e-11 S (10 pA at 1 V, against microamperes in the
   core), the same bg_start sample ran to its end (3.39 us, the deck run directly by
   ngspice), and both benches carry it.

   It did not hold: the CI run of commit 7e6b99a stopped bg_start's mismatch sample 10
   at slow the same way, at 1.0057 us, while the kit buffers of the enables switched and
   every node of the core was still within 2.2 mV of ground. The deck of that sample
   failed alike with itl4=40 and with gmin at 1e-10, and ran to its end with
   abstol=1e-10, vntol=1e-5, method=trap, without KLU, without chgtol, or without the
   hbt mismatch. abstol=1e-10 then stopped seeds 2 and 14 instead, so each of these
   moves the failure to other samples by changing the time steps rather than removing
   it. Newton failed there even at the smallest step, which points at nodes with no
   capacitance of their own (the device-internal nodes of the npn units and of the
   resistors) jumping inside an iteration. bg_start now puts 10 aF on every node
   (cshunt=1e-17), against tens of fF on the core's nodes: sample 10 at slow, and seeds
   2 and 14 that failed with abstol=1e-10, ran to their ends, and ``signoff sim`` of
   bg_start at slow before commit ran all 30 samples (3.381 to 3.906 us) with the
   nominal figures unchanged (3.417 us, 5.496 us loaded). line_step, which passed its
   30 samples in the same CI run, does not carry it.

Second enable stopped at the enable edge
   With the enables driven in the sequencer's order through kit buffers, switched off
   at 12 us and on again at 15 us (a copy of the bg_start deck, tt, on commit
   da9286e), ngspice stopped at 15.0183 us with "timestep too small" in Q2 unit x412,
   the same failure that the wake bench met at its second en_bias edge. The deck with
   en_bias alone switched off and on failed at the same instant, and a single enable at
   15 us ran to its end, so the state that power-down leaves behind was the cause.
   Compared with a fresh power-up, that state had pu (between the det pull-up's two
   400 um PMOS, M31 and M36) at 3.32 V with VIN at 2.5 V, the mirror's drain nodes at
   2.80 V, the amplifier's tail at 0.45 V and a few bias lines below ground. Pulling
   the tail, vcasp and the kick stack to a rail in power-down, slowing the kick or the
   enables, cshunt=1e-15, gmin=1e-10, abstol=1e-10 and itl4=50 each left the failure
   in place or moved it to the first enable. Shortening M31 and M36, or tying their
   gates to VSS, removed it, and the first enable showed why: there pu went to
   -64 V and M31's internal body node to -35 V inside Newton's iterations while en_b
   swept their 200 um2 gates, and the next iterate had to recover from that.
   M3 already holds det at VIN in power-down, so the pull-up carries no current there
   and needs no switch. M31 and M36 now have their gates on VSS, which leaves their
   current in operation unchanged (en_b was low whenever it flowed). The same copy of
   the deck then ran to its end at tt, slow and fast (VREF 0.6006, 0.6030 and 0.5978 V
   at the end of the second enable), as did the en_bias-only deck and a deck whose
   enables reach the reference through an RC of 50 ns, which had failed at its first
   enable.
   ``signoff sim`` of bg_start at slow and fast gave the same figures as before
   within 0.05 us (3.407 and 4.255 us, 5.465 us loaded, 5.389 us at slow and 85 C,
   peak 0.6556 V at fast and -20 C).

PSRR after the two-stage amplifier
   VOUT's rejection of VIN at 10 kHz and 10 mA fell from 79.7 dB (CI run of 4587e08)
   to 56.7 dB (CI run of b182461), still above the stretch row's 45 dB. ``signoff sim``
   of psrr at tt on commit 4587e08 gave 79.73 dB, and the same tree with only
   bandgap_amp.sch of today gave 56.74 dB (with only startup_bias.sch of today its
   operating point did not converge within 8 min and the run was stopped), so the
   amplifier carries the change. On commit 08570fa a copy of the deck that prints
   more nodes gave, at 10 kHz: VOUT -56.7 dB, VREF -70.4 dB, the error amplifier's
   reference input -69.0 dB, its tail -58.7 dB, the branch nodes na and nb -90.6 and
   -81.3 dB, and the bandgap amplifier's bias line ib_bga -53.4 dB referred to VIN.
   VOUT's rejection falls by 20 dB a decade from about 1 kHz, and twice VREF's ripple
   does not account for it. The same copy on commit 4587e08 gave VREF -67.0 dB, the
   reference input -68.0 dB, the tail -61.7 dB and the branch nodes -91.9 and -83.7 dB:
   the reference was no quieter then, and twice its ripple at the error amplifier
   (-62 dB) was well above the 79.7 dB seen at VOUT. A second path through the error
   amplifier or its bias, of about the same size, cancelled the reference's share then
   and no longer does with the two-stage amplifier's phase. That path has not been
   traced yet, and the 79.7 dB was a cancellation rather than a margin.

Timestep too small in the line step with a wider cap
   With its time-step cap raised from 10 ns to 20, 30, 40 or 50 ns, line_step at tt with
   0.1 mA stopped in the VIN up-step, 0.14 to 0.16 us after the edge began, with
   "timestep too small" in Q2 unit x412. 20 ns with cshunt=1e-17 stopped the same way,
   and caps of 8, 9, 12, 15 and 25 ns ran to the end (the deck run directly by ngspice,
   VIN stepping at 30 and 50 us or at 30 and 40 us). Up to the stop, VREF, na, nb, nq2
   and the mirror gate moved smoothly with VIN. The case needs no mismatch and stops
   after about 35 s of one core, so it is a quick one for studying this failure. The
   cap stays at 10 ns, and the bench is shortened instead by holding each VIN level for
   9 us rather than 19 us. On commit 08570fa the enables rise together, VIN steps at
   16 us and each level is held 5 us (Run times, "Cheaper runs on commit 08570fa").
   Before that, with VIN stepping at 21 us, a 50 ns cap over the whole run stopped the
   same way 0.13 us into the up-step in five of the six runs at tt, slow and fast (slow
   with 0.1 mA ran), and so did a 100 ns cap with a
   1.5 MHz tone on an RC of its own from 19 us, which was meant to hold the step near
   10 ns through the steps alone.

Loop operating point lost at ff, -20 C, 3.3 V and 10 mA
   ``make crossings`` on commit c2ef676 (doc/crossings.rst) stopped the loop bench at
   ff_m20c_3v3 with 10 mA, and at ff with wcs passives, -20 C, 2.0 V and 10 mA: the
   operating point failed gmin stepping, source stepping and the transient op, with NaN
   on every node, where the same bench on the design before the reference repairs had
   converged. The deck's first guess named only the output, the reference's branch
   nodes, the mirror gate and the start-up's run, det and kick; the reference
   amplifier's new fold and tail nodes, the bias lines and the start-up's inner nodes
   were left to the solver. The full running operating point of fast with -20 C and
   10 mA, given as the guess, converged at ff_m20c_3v3 at once (VREF 0.6002 V, VOUT
   1.2013 V). The deck now guesses 28 more nodes, read from the running operating
   points at tt, slow and fast with -20 C, those near VIN as offsets from it; both
   failing runs then converged, and the eight other loop runs of the crossings gave
   the same figures as before to the last printed digit.

Loop operating point after the det pull-up change
   With the det pull-up's gates on VSS (the second-enable repair above), the loop
   bench's fixed first guess no longer found the running operating point at tt with
   10 mA and at slow with 1 mA (``signoff sim`` of loop at tt, slow and fast), nor at
   ff, -20 C and 3.3 V in ``make crossings``. Guessing pu and the pass gate as well
   moved the failures to other loads and corners, and ngspice's transient operating
   point (optran, with and without a supply ramp) stopped with "timestep too small".
   The bench now powers the regulator up first, with VIN and VDD_AO ramped from zero
   and every enable high, checks that VREF and VOUT have settled, and guesses 40 nodes
   at their settled values. That found the running point in every run at tt, slow and
   fast but those at slow with 10 mA (with and without -20 C), where the fixed
   guesses, kept as a second try, found it. Every run gave the figures of commit da9286e to the printed
   digit (69.484 deg and 8.614 dB at fast with -20 C and no load, 81.885 deg at slow
   with 10 mA). In ``make crossings`` before the two-stage amplifier, ss and ff with typical
   passives at VIN 2.0 V and 10 mA found no running point with either guess, although
   the power-up before the op settled there; on commit b182461 only ff at -20 C, VIN
   2.0 V and 10 mA still misses, and it is listed in signoff/pending.

Loop operating point from a first guess again
   The power-up that gave the loop bench its guesses cost more than the rest of the
   run, so the bench now tries a first guess before it: the settled values of a
   power-up at slow and 10 mA (VIN 2.0 V, -20 C), with the nodes near VIN as offsets
   from it, and the power-up with its settled values only where that misses. Read from
   op-only copies of the deck at slow and 10 mA, the pass gate decided it: its settled
   value (0.783 V) or 7 and 13 mV below found the running point, 17 and 7 mV above stopped
   gmin and source stepping. Without a guess on the pass gate 13 of the 14 CI cases
   found it, but tt with no load then missed from the settled values as well. With the
   pass gate guessed at VIN - 1.3 V, below its settled value at every load, 13 of the
   14 CI cases find the running point from the first guess and slow with 100 uA from the
   power-up, every figure equal to the previous run to the printed digit (``signoff
   sim`` of loop on commit 08570fa). At the five crossings 17 of 20 loop runs found it
   from the first guess and three from the power-up, ff with typical passives at -20 C,
   VIN 2.0 V and 10 mA among the 17 (80.95 deg, 29.51 dB): that case, which missed on
   commit b182461, now runs.

Amplifier offset after the sinks were widened
   With the sinks at 16u/10u (160 um2) the amplifier's offset sigma was 0.386 mV
   against the stretch row's 0.3 mV, and VOUT's sigma 9.60 mV against 10 mV
   (``signoff run`` before commit); at 24u/15u (360 um2) the offset was 0.314 mV. The
   sinks are now 32u/20u (640 um2), same W/L. With them the offset sigma is 0.262 mV
   and VOUT's sigma 9.34 mV (CI run of commit 271d028), against 7.82 mV before the
   reference repairs: met, with the thinnest margin of any row (7%). The 30-sample
   estimate of a sigma itself has a spread of about 13%, so this row is the first to
   watch when the amplifier or the core changes again.

Drawn core
----------

Wide Metal1 lines beside the npn emitters
   The base-to-collector strip of each npn13G2 unit was 0.395 um wide and ran
   0.18 um from the kit cell's 0.7 um emitter metal over 1.555 um. Both are wide
   lines, so M1.e asks for 0.22 um, and layout/rules.py counted 324 breaks (one per
   active unit). The strip is now 0.355 um wide and stops 0.22 um from the emitter.

The kit's DRC deck passed those 324 breaks
   The deck checks a Metal1 shape against the wide part of its neighbour, and where
   both shapes are wide their own edges hide the pair. A small test layout showed it:
   0.5 um beside 0.2 um at 0.18 um was flagged, 0.5 um beside 0.5 um at 0.18 um was
   not. The project's rule script checks wide against wide on its own, which is why
   it stays in CI beside the signoff DRC.

Latch-up reach measured too slowly
   Growing the tie pattern by the 20 um LU.b reach took about 15 s for each N+ piece.
   A hole in the tie pattern whose bounding box is at most 40 um on a side lies
   wholly within reach of its own edge, so such holes are filled first, which keeps
   the result exact and the run under a second.

Always-on side
--------------

Clamp load too long
   A clamp load with its gate on vss needed about 1 mm of gate length to stay under
   50 nA. With the load's gate on vdd_ao it needs 390 um, and it pulls hard while
   VDD_AO is absent.

Shifter output lifted during a fast VIN ramp
   With VDD_AO absent and VIN ramping in 10 us, out rose to 0.15 V, because the clamp
   node lagged VIN behind the long load channel. A 37 fF cap_cmim from vin to the
   clamp node brings the peak down to 10 mV.

Clamp released late in a transient
   A 0.3u/30u sensor released at 1.084 V at slow with VIN 3.3 V when VDD_AO rose at
   1 V per 100 us. A 25 um sensor releases at 1.055 V.

First latch did not flip
   1 um pull-downs against a 1u/0.5u PMOS stack did not flip at slow with VIN 3.3 V.
   The latch now has 0.5u/1u PMOS, each with a series limiter gated by its own side's
   input, and 4 um pull-downs, which flip with about a sixfold margin.

Enable lifted by its own load during a fast VIN ramp
   In the whole regulator, with VDD_AO absent and VIN ramping to 3.3 V in 10 us, the
   en_bias shifter's out reached 0.29 V at VIN 0.46 V (supply_order at tt), against
   0.2 V. The gates that out drives are PMOS with their sources at vin, so out
   followed VIN through their capacitance while every device was still below
   threshold, and the cell's own testbench, loaded to ground, did not show it. A
   0.1 pF cap_cmim from out to vss inside the cell holds the peak to 36 mV.

Too much comparator hysteresis
   The hysteresis device at 0.5u/4u gave 17 to 21 mV at pgtap. At 0.3u/6.5u it gives
   6.7 to 9.2 mV (13 to 17 mV at VOUT).

Sequencer at twice the clock in d_cosim
   adc_bridge with separate low and high thresholds outputs an unknown between them,
   and Icarus counts 0 to X and X to 1 as two rising edges. The benches use one
   threshold at half of VDD_AO.

Icarus and a concatenation
   In Icarus 13, ``$isunknown`` returned 1 on a concatenation of known bits. The
   testbench applies it to a vector instead.

Wake bench time in the clock buffer
   The wake bench took about 265 s of one core at tt, the longest whole-regulator
   run in CI. With the second enable it runs for 62 us instead of 40 us, and
   ``signoff sim`` of wake at tt with 0 mA took 419 s (commit 56faa0a, 10 ns step
   limit). Half of its 30,214 time points lay within 5 ns of a clock edge, about
   120 at every edge and a few picoseconds apart, while the kit buffer between the
   clock source and the sequencer's bridge switched. That buffer drives nothing
   else. Copies of the same deck run by ngspice directly took 376 s with a 100 ns
   step limit, 137 s without the buffer and 117 s with both changes. Limits of 200
   and 500 ns saved nothing more, because the clock's breakpoints every 0.5 us and
   the circuit's own error control set the steps. The bridge now sees the clock at
   the first time point past its threshold, so PG rises 0.3 to 0.8 ns later than
   through the buffer, and the wake-up time moves from 18.995 to 18.996 us at tt and
   fast (19.996 us at slow, unchanged). The peaks are unchanged to 0.1 mV. The
   second wake-up, after EN has been low for 3 us, gives the first one's time and
   peak at tt, slow and fast with 0 and 10 mA (``signoff sim`` of wake at each,
   before commit), because the discharge leaves VOUT below 1 mV and the sequencer
   starts again from OFF.

Model
-----

Error amplifier gain arriving in two parts
   The error amplifier's block run at tt, with its output held at the pass gate's level
   for 5.5 mA, gives 100 uS at low frequency, but only about 72% of it reaches the
   output at once. The rest passes the fold mirror with a lag of 1.2 us (a pole near
   130 kHz). Cc acts through the output cascode's source, which adds a pole of about
   8.3 kohm with 10.1 pF (1.9 MHz). Both lie within a 1 us load edge, so the model
   carries the late share and the fold node as states of their own. The output admittance also has a negative real part between
   100 kHz and 1 MHz (-0.58 uS at 1 MHz), which the model leaves out.

Comparator hysteresis read on a ramp
   On the 1 mV/us triangle of the comparator's block run at tt, the switching points lie
   8.9 mV apart at the PG tap, and part of that is the comparator's own delay near its
   threshold. The fit therefore adjusts the model's centre, width and lag until the
   model shows the measured thresholds and delay on the same stimulus. The static
   hysteresis that results is 6.2 mV at the tap (11.6 mV at VOUT).

Error amplifier bias fault too strong at first
   The first planted slip drew the amplifier's tail source M10 with 2 units instead of
   18. VOUT never came up, so the step bench only reported that the comparator was not
   high, and no undershoot could be compared. The planted slip is now 9 units instead
   of 18. At tt the dc bench reads VOUT 1.1487 V and regulation_typical is missed,
   because the 3:5 fold passes part of the missing tail current to the output. The
   model bench on the patched copy fits gm 59.4 uS instead of 100.2 uS and an offset of
   +25.9 mV instead of -0.35 mV, and the model's undershoot rises from 29.91 mV to
   34.43 mV (transistors 30.83 mV to 33.49 mV). These figures come from
   ``signoff sim signoff/rotlyn.toml model --corner tt -j 1`` and
   ``signoff sim signoff/rotlyn.toml dc --corner tt --samples 0 -j 1`` on the working
   tree and on a copy with the patch applied.

Sequencer time-out not visible at the ports
   The RAMP time-out into ON cannot be seen at the sequencer's outputs, since ON with
   PG low shows the outputs of RAMP. seq_bench checks what can be seen: PG stays low
   while the comparator is held low, the enables hold for 27 cycles, and PG follows the
   comparator once it is released. A missing or longer time-out is not caught, and
   neither is an OFF state longer than 4 cycles, because the check is a minimum.

Output voltage mismatch
-----------------------

VOUT's mismatch sigma at tt comes almost wholly from the reference, which reaches
VOUT doubled. The locked row draws 30 samples with seeds 1 to 30, and any added or
moved device draws every sample again, so a second draw of 30 is kept beside it.
Both are runs of the dc bench at tt on commit da9286e
(``signoff sim signoff/rotlyn.toml dc --corner tt --samples 30``, and the same with
``--seed 2``, which draws seeds 20001 to 20030). The dc bench prints VOUT alone, so
VREF comes from copies of each sample's deck that also save it, run by ngspice
directly. Their VOUT agrees with the signoff runs to the last printed digit in all
60 samples.

.. list-table::
   :header-rows: 1

   * - draw
     - VOUT mean (V)
     - VOUT sigma (mV)
     - 2 VREF sigma (mV)
     - VOUT - 2 VREF sigma (mV)
   * - seeds 1 to 30
     - 1.20103
     - 9.34
     - 8.80
     - 1.64
   * - seeds 20001 to 20030
     - 1.20216
     - 5.54
     - 5.02
     - 2.30
   * - both, pooled
     -
     - 7.68
     - 7.16
     - 2.00

A draw of 30 estimates a sigma to about 13%, and these two lie further apart than
that, so the pooled figures are the ones to budget against. The terms below are at
VOUT. Where no run separates a term, its sigma is taken from the kit's mismatch
models and its weight from a copy of the bg_mismatch deck at tt without mismatch on
the same commit, run by ngspice directly with one disturbance at a time: 1 mV in
series with Q1, with Q2 and with the amplifier's na input, and 50 nA (1.1% of a
branch) into na, nb and VREF.

.. list-table::
   :header-rows: 1

   * - term
     - basis
     - sigma (mV)
   * - npn pair
     - kit: area sigma of 10% a unit, so Vbe sigma of 0.431 mV for Q1 (36 units) and
       0.152 mV for Q2 (288 units). VREF moves by 5.60 and -5.03 mV per mV of Vbe.
     - 5.06
   * - bandgap amplifier offset
     - 0.262 mV (bg_mismatch at tt, 30 samples), 5.95 mV of VREF per mV
     - 3.12
   * - bandgap mirror
     - ratio error sigma 0.179% (bg_mismatch at tt, 30 samples), which is
       d3 - (d1 + d2)/2 and so gives 0.146% a device. VREF moves by
       0.55 d1 - 1.58 d2 + d3.
     - 3.42
   * - rppd ratios
     - kit: 0.33% a 2 um by 13 um unit (sheet, width and length terms). R4 has 76
       units, R5 16, R6a and R6b 132 each.
     - 0.72
   * - error amplifier and divider
     - VOUT - 2 VREF, both draws pooled. The divider's share from the kit is 0.81
       (0.65% a 2 um by 3.6 um unit, 40 units each side of FB), which leaves 1.83
       for the amplifier.
     - 2.00
   * - root sum of squares
     -
     - 7.18

The plan's target is at most 7 mV. The four reference terms add up to 6.90 mV,
against 7.16 mV from the pooled draws and 5.96 mV from bg_mismatch's VREF sigma
(2.98 mV over 30 samples, ``signoff sim signoff/rotlyn.toml bg_mismatch --corner tt
--samples 30`` on commit da9286e). The mirror weighs more than a plain ratio error
would suggest, because the PTAT current is only 44% of a branch: a current error of
M2 unbalances the two npn currents and moves VREF by 1.58 times its own size. The
npn pair is fixed by N = 36 unless the core is redrawn.

Draws with the two-stage bandgap amplifier
   The two-stage amplifier added devices to the reference, so both draws were made
   again with the same commands on the merged tree before commit b182461 (seeds 1 to
   30 with ``signoff sim`` of dc at tt on the amplifier's own branch, which holds the
   same netlist, and ``--seed 2`` on main). The dc bench prints VOUT alone, and no
   copy saving VREF was run this time, so the table gives VOUT only.

   .. list-table::
      :header-rows: 1

      * - draw
        - VOUT mean (V)
        - VOUT sigma (mV)
      * - seeds 1 to 30
        - 1.2021
        - 8.40
      * - seeds 20001 to 20030
        - 1.2030
        - 8.24
      * - both, pooled
        -
        - 8.32

   The locked row holds with more margin on its own draw (8.40 against 9.34 mV), but
   the second draw rose from 5.54 to 8.24 mV and the pooled figure from 7.68 to
   8.32 mV, above the plan's target of 7 mV. The amplifier's offset term explains it:
   0.369 mV against 0.262 mV (bg_mismatch at tt, 30 samples) at 5.95 mV of VREF per
   mV is 4.4 mV at VOUT against 3.1 mV. The target stays open in signoff/pending.
