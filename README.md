# rotlyn

rotlyn is a 1.2 V, 10 mA capless low-dropout regulator hard macro for the digital core
of a wearable biosignal chip on IHP SG13G2. It runs from 2.0 to 3.3 V over -20 to
85 C with 200 pF of on-chip cap_cmim at its output. Its output accuracy is set by
matching, with no trim, and a sequencer in the always-on domain brings it up from full
power-down in a fixed order.

The reference is a current-mode bandgap: a PTAT current (delta Vbe of a 36:288 unit
npn13G2 pair across R5) and a CTAT current (Vbe across R6) are summed in an hv PMOS
mirror and copied into R4, which gives VREF = 0.6 V. A folded-cascode error amplifier
drives a 1.2 mm hv PMOS pass device, and an rppd divider closes the loop at VOUT/2.

## Block diagram

```
                 VIN (2.0 to 3.3 V)
   +-------------+------------+-------------------+--------------------+
 startup_bias  bandgap_core  error_amp --- gate --- pass_stage --+-- VOUT --- output_cap
 (start-up,    bandgap_amp   ^ (-)  ^ (+)          (PMOS, pull-  |            (200 pF)
  bias, run)   --- VREF ---> soft-start            up, discharge)|
      |            |                fb <------- divider ---------+
      |            +----> power_good <-- pgtap --/
      | run                   | cmp (VDD_AO)
 VDD_AO: rotlyn_seq (1 MHz) --+-- kit buffers -- level_shifter x3 -- en_bias, en_amp, en_pass
                              +-- discharge, PG
```

| pin | direction | domain | function |
|---|---|---|---|
| VIN | supply | 2.0 to 3.3 V | input supply of every analog block |
| VOUT | output | 1.2 V | regulated output, 0 to 10 mA |
| VSS | ground | | common ground |
| VDD_AO | supply | 1.08 to 1.32 V | always-on supply of the sequencer, buffers and shifters |
| EN | input | VDD_AO | asynchronous enable; low is full power-down |
| CLK | input | VDD_AO | 1 MHz sequencer clock |
| RST_N | input | VDD_AO | asynchronous reset, active low |
| PG | output | VDD_AO | power good |

Leaf cells are xschem schematics in `xschem/`, the analog top is
`spice/rotlyn_analog.spice`, the sequencer is `rtl/rotlyn_seq.sv`, and the benches
are plain ngspice decks in `benches/`. The design notes are in `doc/notes.rst` and
the design review in `doc/design_review.rst`.

## Results

From `build/signoff/rotlyn/spec/table.md` of the CI run of commit 8b0e1c3 (`bash .ci/run` on a clean clone, 2026-12-24, 862 s), which ended in SIGNOFF OPEN. Every figure is from the schematics (no layout is extracted yet, and the model is not built). Rows marked not measured are listed with their reasons in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| VOUT at the typical corner | at least 1.17, at most 1.23 | 1.202 | V | tt | 1.202 | 1.202 | met on the schematic |
| VOUT, 1.2 V +-2.5% untrimmed, VIN 2.0 to 3.3 V, 0.1 to 10 mA, no mismatch | at least 1.17, at most 1.23 | 1.2069 | V | slow iload=100u vdd=3.3 | 1.1963 | 1.2069 | met on the schematic |
| VOUT sigma from mismatch (3 sigma at most 30 mV), typical corner | at most 0.01 | 0.0040815 | V | tt, sigma of 30 samples | 0.0040815 | 0.0040815 | met on the schematic |
| VOUT mean +-3 sigma within 1.2 V +-5% total, typical corner | at least 1.14, at most 1.26 | 1.2123 | V | tt, 3sigma of 30 samples | 1.1878 | 1.2123 | met on the schematic |
| regulation loop phase margin, 0 to 10 mA | at least 45 |  | deg |  |  |  | not measured |
| bandgap amplifier loop phase margin | at least 45 | 58.124 | deg | slow | 58.124 | 70.304 | met on the schematic |
| bandgap enable to VREF within 1% of its final value | at most 6 | 3.556 | us | slow | 3 | 3.556 | met on the schematic |
| VOUT undershoot, load step 1 to 10 mA with 1 us edges | at most 200 | 34.369 | mV | fast | 28.87 | 34.369 | met on the schematic |
| enable to VOUT within 2% of final with power-good high | at most 25 | 19.996 | us | slow iload=0 | 18.995 | 19.996 | met on the schematic |
| VOUT peak during wake-up | at most 1.3 | 1.2059 | V | slow iload=0 | 1.1971 | 1.2059 | met on the schematic |
| ground current at no load | at most 110 | 74.429 | uA | tt | 74.429 | 74.429 | met on the schematic |
| VIN current in full power-down | at most 1 | 0.085835 | uA | fast | 0.085835 | 0.085835 | met on the schematic |
| Verilog-A model undershoot against the transistors, same corner | at most 15 |  | % |  |  |  | not measured |
| self-checking d_cosim bench around the model, failed checks | at most 0 |  |  |  |  |  | not measured |
| Icarus reset test, unknown or wrong outputs | at most 0 |  |  |  |  |  | not measured |
| setup slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| hold slack at the slow and fast corners | at least 0 |  | ns |  |  |  | not measured |
| detailed-route violations of the sequencer | at most 0 |  |  |  |  |  | not measured |
| PSRR at 10 kHz, 10 mA | at least 45 | 42.715 | dB | tt iload=10m | 42.715 | 42.715 | missed on the schematic (stretch) |
| VREF temperature coefficient, -20 to 85 C, box method | at most 40 | 5.9892 | ppm/C | tt | 5.9892 | 5.9892 | met on the schematic (stretch) |
| bandgap start-up over 30 mismatch seeds, every sample | at most 6 | 3.578 | us | slow sample 12 | 2.954 | 3.578 | met on the schematic |
| bandgap start-up with the soft-start switch closing at release | at most 6 | 5.171 | us | slow pass=1 | 3.671 | 5.171 | met on the schematic |
| level-shifter outputs while VIN ramps with VDD_AO absent | at most 0.2 | 0.035298 | V | slow ramp=10u | 0.0095935 | 0.035298 | met on the schematic |
| VOUT while VIN ramps with VDD_AO absent | at most 0.1 | 0.0036949 | V | fast ramp=10u | 9.8715e-05 | 0.0036949 | met on the schematic |
| VIN current after the ramp with VDD_AO absent | at most 1 | 0.033946 | uA | fast ramp=10u | 0.0011988 | 0.033946 | met on the schematic |
| VOUT peak when VIN arrives last with every enable high | at most 1.3 | 1.2059 | V | slow | 1.1972 | 1.2059 | met on the schematic |
| VOUT after VIN arrives last with every enable high | at least 1.17, at most 1.23 | 1.2059 | V | slow | 1.1972 | 1.2059 | met on the schematic |
| level shifter flips high at the corner's VDD_AO | at most 100 | 33.838 | ns | slow vdd=2.0 | 14.411 | 33.838 | met on the schematic |
| level shifter flips low at the corner's VDD_AO | at most 100 | 3.553 | ns | slow vdd=3.3 | 0.644 | 3.553 | met on the schematic |
| comparator low time during the 1 to 10 mA step | at most 3 | 0 | us | tt | 0 | 0 | met on the schematic |
| regulation loop gain margin, 0 to 10 mA | at least 6 |  | dB |  |  |  | not measured |
| bandgap loop gain margin | at least 6 | 11.65 | dB | slow | 11.65 | 13.981 | met on the schematic |
| source-drain voltage of the bandgap amplifier's tail, at least its saturation voltage | at least 0.25 | 0.41161 | V | slow | 0.41161 | 1.6755 | met on the schematic |
| source-drain voltage of the bandgap mirror, at least its saturation voltage | at least 0.3 | 0.78122 | V | slow | 0.78122 | 1.0241 | met on the schematic |
| sigma of VREF of the bandgap alone | at most 0.005 | 0.0034874 | V | tt, sigma of 30 samples | 0.0034874 | 0.0034874 | met on the schematic (stretch) |
| sigma of the bandgap amplifier's offset at the branch nodes | at most 0.3 | 0.26559 | mV | tt, sigma of 30 samples | 0.26559 | 0.26559 | met on the schematic (stretch) |
| sigma of the bandgap mirror's ratio error | at most 0.3 | 0.15573 | % | tt, sigma of 30 samples | 0.15573 | 0.15573 | met on the schematic (stretch) |
| sequencer RTL cases in Icarus, among them EN falling while CLK is stopped | at most 0 | 0 |  | tt | 0 | 0 | met |

The two loop rows are measured at tt and slow in the same run, and only the fast corner
is missing:

| corner | load | phase margin (deg) | gain margin (dB) |
|---|---|---|---|
| tt | 0 / 0.1 / 1 / 10 mA | 70.9 / 78.5 / 80.9 / 81.0 | 8.87 / 9.52 / 15.7 / 31.3 |
| slow | 0 / 0.1 / 1 / 10 mA | 72.8 / 79.7 / 81.9 / 81.9 | 8.42 / 8.86 / 15.0 / 30.4 |
| fast | every load | not measured: the operating point lands in a second state of the reference | |

## Area

The bandgap core is drawn (`layout/bandgap_core.tcl`, picture in `doc/bandgap_core.png`)
and covers 65,653 um2, as reported by `signoff run signoff/bandgap_core.toml`. It holds
the 324 npn13G2 units with a ring of 76 dummies, the four rppd unit rows with their end
dummies and the six mirror and cascode devices. The other blocks are not drawn yet, so
the macro's area below is an estimate from their device areas, with 30% added for
wiring and spacing on every undrawn block except the capacitor array.

| block | basis | estimate (um2) |
|---|---|---|
| bandgap_core | drawn | 65,653 |
| output_cap | 24 cap_cmim of 75 um x 75 um at a 77 um pitch | 142,300 |
| bandgap_amp | 300u/5u input pair, two 1000 um rppd folding resistors, R3 | 18,000 |
| error_amp | two 58 um cap_cmim, four 642 um rppd, the rest of the amplifier | 15,000 |
| startup_bias | rppd R1 to R4 (3,200 um of 0.5 um strip), 400 um long pull-ups | 8,000 |
| pass_stage | 1.2 mm hv PMOS in 120 fingers, discharge, rppd divider | 5,000 |
| power_good, level shifters, sequencer | comparator, three shifters, about 200 standard cells | 6,000 |
| total | | about 260,000 (0.26 mm2, about 510 um x 510 um) |

## Setting up and running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus
Verilog, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off
command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole regulator at the typical corner (DC, load step and wake-up):

    make typical

Run the tests, as CI does (netlists, the sequencer build, pytest and `signoff run` on
every configuration in `signoff/`):

    bash .ci/run

| make target | what it does | state |
|---|---|---|
| `make typical` | whole LDO in ngspice: DC, load step, wake-up | built |
| `make corners` | PVT corners and fixed-seed mismatch | built (the loop bench cannot run at fast yet) |
| `make layout` | Magic Tcl draws the bandgap core, then DRC and LVS through signoff | built |
| `make extract` | whole-regulator dc with the extracted core at tt, slow and fast | built |
| `make crossings` | the shortest benches at five crossed corners, outside CI | built |
| `make model` | Verilog-A model via OpenVAF, fitted from block runs | not built yet, exits non-zero |
| `make wake` | sequencer bench, Icarus reset test, OpenROAD flow | not built yet, exits non-zero after the RTL cases (`make seq-rtl`) |
| `make datasheet` | datasheet and its plots | not built yet, exits non-zero |
