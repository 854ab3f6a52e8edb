bg_start: en_bias to VREF within 1% in the whole regulator, VREF loaded by soft-start and power-good
.include spice/rotlyn_analog.spice
.include benches/enables.inc
* en_amp and en_pass stay low, with the soft-start switch open, unless pass = 1
* raises them with en_bias, so that the switch closes onto VREF at release
.param pass=0

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u tamp={1-pass} tpass={1-pass}
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
* gmin=1e-11 (10 pS across each junction, 10 pA at 1 V): with the default 1e-12, mismatch
* seed 12 at slow stopped at the enable edge with "timestep too small" in Q2 unit x412
* cshunt=1e-17 (10 aF on every node, against tens of fF on the core's nodes): with gmin alone,
* seed 10 at slow stopped the same way at 1.0057 us while the enable buffers switched, with
* every core node still within 2.2 mV of ground; the device-internal nodes that carry no
* capacitance of their own then get some, and the same sample runs to its end
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 gmin=1e-11 cshunt=1e-17
.save v(xdut.xtop.vref)
* VREF comes within 0.1 mV of its 20 us value by 11 us at every corner, and a 20 ns cap
* moves the settle time by at most 0.02 us against 5 ns, at less than half the cost
.tran 20n 14u

.control
run
let vref = v(xdut.xtop.vref)
set wr_singlescale
set wr_vecnames
wrdata bg_start.dat vref
.endc
.end
