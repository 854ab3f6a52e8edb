# rotlyn

rotlyn is a 1.2 V, 10 mA capless low-dropout regulator hard macro for the digital core
of a wearable biosignal chip on IHP SG13G2. It runs from 2.0 to 3.3 V over -20 to
85 C with 200 pF of on-chip cap_cmim at its output. Its output accuracy is set by
matching, with no trim, and a sequencer in the always-on domain brings it up from full
power-down in a fixed order.

The reference is a current-mode bandgap: a PTAT current (delta Vbe of a 36:288 unit
npn13G2 pair across R5) and a CTAT current (Vbe across R6) are summed in an hv PMOS
mirror and copied into R4, which gives VREF = 0.6 V. A two-stage amplifier holds the two
branch nodes equal: a low-gain PMOS pair with rppd loads at the branch nodes drives a
degenerated folded cascode whose output is the mirror gate. A folded-cascode error amplifier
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

From `build/signoff/rotlyn/spec/table.md` and `build/signoff/rotlyn_crossed/spec/table.md`
of the CI run of commit 6f5e278 (`bash .ci/run` on a clean clone with an empty HOME,
2026-12-26, 1478 s and 127 core-minutes of user time), printed with `python3 scripts/results_table.py build/signoff`, which
adds the View column. All three configurations ended in SIGNOFF PASS: `signoff/rotlyn.toml`
with 53 of 53 rows and its three planted faults caught, `signoff/rotlyn_crossed.toml`, and
`signoff/bandgap_core.toml` with DRC, LVS and its layout fault. The bandgap core is
simulated from its extraction in every run of the whole regulator and of the reference,
and every other block from its schematic, which is why signoff writes "met on the
schematic"; the View column says which rows those are. The model row compares the
Verilog-A model, fitted at the same corner from the bench's own block runs, with the
transistors on the load step. The datasheet, [`doc/datasheet.rst`](doc/datasheet.rst), is
generated from the same run by `make datasheet` and carries the main curves.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| VOUT at the typical corner | at least 1.17, at most 1.23 | 1.2021 | V | tt | 1.2021 | 1.2021 | met on the schematic | core extracted, rest schematic |
| VOUT, 1.2 V +-2.5% untrimmed, VIN 2.0 to 3.3 V, 0.1 to 10 mA, no mismatch | at least 1.17, at most 1.23 | 1.2069 | V | slow iload=100u vdd=3.3 | 1.1966 | 1.2069 | met on the schematic | core extracted, rest schematic |
| VOUT sigma from mismatch (3 sigma at most 30 mV), typical corner | at most 0.01 | 0.0083951 | V | tt, sigma of 30 samples | 0.0083951 | 0.0083951 | met on the schematic | core extracted, rest schematic |
| VOUT mean +-3 sigma within 1.2 V +-5% total, typical corner | at least 1.14, at most 1.26 | 1.2273 | V | tt, 3sigma of 30 samples | 1.1769 | 1.2273 | met on the schematic | core extracted, rest schematic |
| regulation loop phase margin, 0 to 10 mA | at least 45 | 68.449 | deg | fast iload=0 | 68.449 | 81.885 | met on the schematic | core extracted, rest schematic |
| bandgap amplifier loop phase margin | at least 45 | 57.746 | deg | slow | 57.746 | 68.771 | met on the schematic | core extracted, rest schematic |
| bandgap enable to VREF within 1% of its final value | at most 6 | 4.256 | us | slow | 3.208 | 4.256 | met on the schematic | core extracted, rest schematic |
| VOUT undershoot, load step 1 to 10 mA with 1 us edges | at most 200 | 34.388 | mV | fast | 28.812 | 34.388 | met on the schematic | core extracted, rest schematic |
| enable to VOUT within 2% of final with power-good high | at most 25 | 19.996 | us | slow iload=0 | 18.996 | 19.996 | met on the schematic | core extracted, rest schematic |
| VOUT peak during wake-up | at most 1.3 | 1.2067 | V | slow iload=0 | 1.1971 | 1.2067 | met on the schematic | core extracted, rest schematic |
| ground current at no load | at most 110 | 81.405 | uA | tt | 81.405 | 81.405 | met on the schematic | core extracted, rest schematic |
| VIN current in full power-down | at most 1 | 0.085863 | uA | fast | 0.085863 | 0.085863 | met on the schematic | core extracted, rest schematic |
| Verilog-A model undershoot against the transistors, same corner | at most 15 | 6.3 | % | slow | 0.79 | 6.3 | met on the schematic | model against transistors (core extracted) |
| self-checking d_cosim bench around the model, failed checks | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic | RTL around the model |
| Icarus reset test, unknown or wrong outputs | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| setup slack at the slow and fast corners | at least 0 | 98.785 | ns | tt | 98.785 | 98.785 | met | routed sequencer |
| hold slack at the slow and fast corners | at least 0 | 0.1263 | ns | tt | 0.1263 | 0.1263 | met | routed sequencer |
| detailed-route violations of the sequencer | at most 0 | 0 |  | tt | 0 | 0 | met | routed sequencer |
| PSRR at 10 kHz, 10 mA | at least 45 | 56.738 | dB | tt iload=10m | 56.738 | 56.738 | met on the schematic (stretch) | core extracted, rest schematic |
| VREF temperature coefficient, -20 to 85 C, box method | at most 40 | 6.9896 | ppm/C | tt | 6.9896 | 6.9896 | met on the schematic (stretch) | core extracted, rest schematic |
| bandgap start-up over 30 mismatch seeds, every sample | at most 6 | 4.303 | us | slow sample 12 | 3.156 | 4.303 | met on the schematic | core extracted, rest schematic |
| bandgap start-up with the soft-start switch closing at release | at most 6 | 5.61 | us | slow pass=1 | 4.484 | 5.61 | met on the schematic | core extracted, rest schematic |
| bandgap enable to VREF within 1% of its final value, slow MOS at 85 C | at most 6 | 3.943 | us | slow temp=85 | 3.943 | 3.943 | met on the schematic | core extracted, rest schematic |
| bandgap enable to VREF within 1% of its final value, fast MOS at VIN 2.0 V | at most 6 | 3.632 | us | fast vdd=2.0 | 3.632 | 3.632 | met on the schematic | core extracted, rest schematic |
| VREF at the end of the bandgap start-up run | at least 0.57, at most 0.63 | 0.60335 | V | slow | 0.59809 | 0.60335 | met on the schematic | core extracted, rest schematic |
| VREF peak during the bandgap start-up | at most 0.75 | 0.663 | V | fast | 0.6517 | 0.663 | met on the schematic | core extracted, rest schematic |
| VREF peak during the bandgap start-up, fast MOS at -20 C | at most 0.75 | 0.6405 | V | fast temp=-20 | 0.6405 | 0.6405 | met on the schematic | core extracted, rest schematic |
| VREF within 1% of 0.60 V after release from the zero-current (0) and the high-current (1) state | at least 0.594, at most 0.606 | 0.60306 | V | slow state=0 | 0.59793 | 0.60306 | met on the schematic | core extracted, rest schematic |
| VREF within 1% of 0.60 V after release from either state, fast MOS at -20 C | at least 0.594, at most 0.606 | 0.59863 | V | fast state=0 temp=-20 | 0.59863 | 0.59863 | met on the schematic | core extracted, rest schematic |
| VOUT lowest during VIN steps 2.0 to 3.3 V and back, 1 us edges | at least 1.08 | 1.1665 | V | fast iload=10m | 1.1665 | 1.1804 | met on the schematic | core extracted, rest schematic |
| VOUT highest during VIN steps 2.0 to 3.3 V and back, 1 us edges | at most 1.32 | 1.2329 | V | slow iload=100u | 1.224 | 1.2329 | met on the schematic | core extracted, rest schematic |
| comparator low time during VIN steps 2.0 to 3.3 V and back | at most 3 | 0 | us | tt iload=100u | 0 | 0 | met on the schematic | core extracted, rest schematic |
| VOUT lowest during the VIN steps over 30 mismatch seeds, every sample | at least 1.08 | 1.1631 | V | slow iload=10m sample 6 | 1.1631 | 1.1929 | met on the schematic | core extracted, rest schematic |
| VOUT highest during the VIN steps over 30 mismatch seeds, every sample | at most 1.32 | 1.2451 | V | slow iload=10m sample 17 | 1.2167 | 1.2451 | met on the schematic | core extracted, rest schematic |
| comparator low time during the VIN steps over 30 mismatch seeds, every sample | at most 3 | 0 | us | slow iload=10m sample 1 | 0 | 0 | met on the schematic | core extracted, rest schematic |
| level-shifter outputs while VIN ramps with VDD_AO absent | at most 0.2 | 0.036023 | V | slow ramp=10u | 0.0088427 | 0.036023 | met on the schematic | core extracted, rest schematic |
| VOUT while VIN ramps with VDD_AO absent | at most 0.1 | 0.0036953 | V | fast ramp=10u | 9.8812e-05 | 0.0036953 | met on the schematic | core extracted, rest schematic |
| VIN current after the ramp with VDD_AO absent | at most 1 | 0.03874 | uA | fast ramp=10u | 0.0014286 | 0.03874 | met on the schematic | core extracted, rest schematic |
| VOUT peak when VIN arrives last with every enable high | at most 1.3 | 1.2067 | V | slow | 1.1971 | 1.2067 | met on the schematic | core extracted, rest schematic |
| VOUT after VIN arrives last with every enable high | at least 1.17, at most 1.23 | 1.2067 | V | slow | 1.1971 | 1.2067 | met on the schematic | core extracted, rest schematic |
| second enable, 3 us after EN fell: EN to VOUT within 2% of final with power-good high | at most 25 | 19.996 | us | slow iload=0 | 18.996 | 19.996 | met on the schematic | core extracted, rest schematic |
| VOUT peak during the second wake-up | at most 1.3 | 1.2067 | V | slow iload=0 | 1.1971 | 1.2067 | met on the schematic | core extracted, rest schematic |
| level shifter flips high at the corner's VDD_AO | at most 100 | 33.838 | ns | slow vdd=2.0 | 14.411 | 33.838 | met on the schematic | schematic |
| level shifter flips low at the corner's VDD_AO | at most 100 | 3.553 | ns | slow vdd=3.3 | 0.644 | 3.553 | met on the schematic | schematic |
| comparator low time during the 1 to 10 mA step | at most 3 | 0 | us | tt | 0 | 0 | met on the schematic | core extracted, rest schematic |
| regulation loop gain margin, 0 to 10 mA | at least 6 | 8.379 | dB | slow iload=0 | 8.379 | 31.857 | met on the schematic | core extracted, rest schematic |
| regulation loop phase margin, fast MOS at -20 C | at least 45 | 69.482 | deg | fast iload=0 temp=-20 | 69.482 | 80.167 | met on the schematic | core extracted, rest schematic |
| regulation loop gain margin, fast MOS at -20 C | at least 6 | 8.614 | dB | fast iload=0 temp=-20 | 8.614 | 29.738 | met on the schematic | core extracted, rest schematic |
| bandgap loop gain margin | at least 6 | 11.34 | dB | slow | 11.34 | 15.259 | met on the schematic | core extracted, rest schematic |
| bandgap amplifier loop phase margin, fast MOS at -20 C | at least 45 | 56.42 | deg | fast temp=-20 | 56.42 | 56.42 | met on the schematic | core extracted, rest schematic |
| bandgap loop gain margin, fast MOS at -20 C | at least 6 | 10.929 | dB | fast temp=-20 | 10.929 | 10.929 | met on the schematic | core extracted, rest schematic |
| source-drain voltage of the bandgap amplifier's tail, at least its saturation voltage | at least 0.25 | 0.5655 | V | slow | 0.5655 | 2.2071 | met on the schematic | core extracted, rest schematic |
| source-drain voltage of the bandgap mirror, at least its saturation voltage | at least 0.3 | 0.78148 | V | slow | 0.78148 | 1.0241 | met on the schematic | core extracted, rest schematic |
| sigma of VREF of the bandgap alone | at most 0.005 | 0.0031031 | V | tt, sigma of 30 samples | 0.0031031 | 0.0031031 | met on the schematic (stretch) | core extracted, rest schematic |
| sigma of the bandgap amplifier's offset at the branch nodes | at most 0.3 | 0.3687 | mV | tt, sigma of 30 samples | 0.3687 | 0.3687 | missed on the schematic (stretch) | core extracted, rest schematic |
| sigma of the bandgap mirror's ratio error | at most 0.3 | 0.17891 | % | tt, sigma of 30 samples | 0.17891 | 0.17891 | met on the schematic (stretch) | core extracted, rest schematic |
| sequencer RTL cases in Icarus, among them EN falling while CLK is stopped | at most 0 | 0 |  | tt | 0 | 0 | met | RTL |
| LU.b and wide-line spacing breaks in the drawn bandgap core, by the project's own rule script | at most 0 | 0 |  | tt | 0 | 0 | met | drawn core |

Kept cases of the PVT crossings (`doc/crossings.rst`), from `signoff/rotlyn_crossed.toml`:

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | View |
|---|---|---|---|---|---|---|---|---|
| regulation loop phase margin, ss MOS with bcs passives and bipolars, -20 C, VIN 3.3 V | at least 45 | 70.137 | deg | ss_bcs_m20c_3v3 iload=0 | 70.137 | 80.383 | met on the schematic | core extracted, rest schematic |
| regulation loop gain margin, ss MOS with bcs passives and bipolars, -20 C, VIN 3.3 V | at least 6 | 8.589 | dB | ss_bcs_m20c_3v3 iload=0 | 8.589 | 30.028 | met on the schematic | core extracted, rest schematic |
| bandgap enable to VREF within 1% of its final value, ff MOS with wcs passives and bipolars, 85 C, VIN 2.0 V | at most 6 | 4.292 | us | ff_wcs_85c_2v0 | 4.292 | 4.292 | met on the schematic | core extracted, rest schematic |
| VREF peak during the bandgap start-up, ss MOS with bcs passives and bipolars, -20 C, VIN 3.3 V | at most 0.75 | 0.6624 | V | ss_bcs_m20c_3v3 | 0.6624 | 0.6624 | met on the schematic | core extracted, rest schematic |

One stretch row is missed: the two-stage bandgap amplifier's offset sigma (0.369 mV
against 0.3 mV). It and the other open items (the plan's VOUT sigma target and the
parts of the architecture not built yet) are listed in `signoff/pending`, which CI
prints.

## Area

The bandgap core is drawn (`layout/bandgap_core.tcl`, picture in `doc/bandgap_core.png`)
and covers 65,653 um2, as reported by `signoff run signoff/bandgap_core.toml`. It holds
the 324 npn13G2 units with a ring of 76 dummies, the four rppd unit rows with their end
dummies and the six mirror and cascode devices. The other blocks are not drawn yet. The
datasheet's Area section estimates the macro at about 263,000 um2 from the devices of
their schematics and the sequencer's routed die, and gives the macro's share of the
kit's recommended MIM total for a chip (82%).

## Setting up and running

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, ngspice 45, xschem, Icarus
Verilog, OpenVAF, Magic, netgen, Yosys, OpenROAD with the OpenROAD flow scripts under
`$FLOW_HOME`, Python 3 with NumPy, matplotlib, pytest and the KLayout module, and
`signoff`, the project's sign-off command. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off;
SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Run the whole regulator at the typical corner, VIN 2.5 V and 1 mA (DC, load step and
wake-up). It builds the netlists, the drawn and extracted core and the model
first, so it runs on a clean clone, and CI runs it there before the tests:

    make typical

`make datasheet` needs a finished sign-off run in `build/signoff`, so `make test` (or
`bash .ci/run`) comes first.

The sign-off configurations in `signoff/` share the cells, the drawn core and the
benches of `signoff/design/rotlyn.design.toml`. Run the tests, as CI does (netlists, the
sequencer build, the drawn and extracted core, pytest and `signoff run` on every
configuration in `signoff/`):

    bash .ci/run

| make target | what it does | state |
|---|---|---|
| `make typical` | whole LDO in ngspice at tt, VIN 2.5 V and 1 mA: DC, load step, wake-up and second enable | built |
| `make corners` | dc, loop, step, wake and bg_start at tt, slow and fast, then dc over 30 mismatch samples | built |
| `make layout` | Magic Tcl draws the bandgap core, then DRC and LVS through signoff | built |
| `make extract` | whole-regulator dc with the extracted core at tt, slow and fast | built |
| `make crossings` | the shortest benches at five crossed corners, outside CI | built |
| `make model` | Verilog-A model (`model/rotlyn.va`) via OpenVAF, fitted from block runs at tt, slow and fast, load step beside the transistors | built |
| `make wake` | sequencer bench around the model in d_cosim, Icarus reset test, OpenROAD flow at slow and fast | built |
| `make datasheet` | `doc/datasheet.rst` and its plots from the CI run in `build/signoff` | built |
