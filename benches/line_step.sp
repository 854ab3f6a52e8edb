line_step: VIN 2.0 to 3.3 V and back with 1 us edges after a full power-up
.include spice/rotlyn_analog.spice
.include benches/enables.inc
.param iload=10m

* the steps span the whole input range at every corner, whatever the corner's own VIN.
* The run needs only the settled state before them, so the enables rise together at 1 us
* (dc, step and wake keep the sequencer's order). VOUT has then settled within 0.5 mV by
* 12.4 us and is back within 0.3 mV at most 3.8 us after an edge at every corner, so VIN
* steps at 16 us and each level is held 5 us
vvin vin_src 0 pwl(0 0 0.2u 2.0 16u 2.0 17u 3.3 22u 3.3 23u 2.0)
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u tamp=0 tpass=0
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
rload vout 0 {1.2 / iload}

* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
* gmin=1e-11 (10 pS across each junction, 10 pA at 1 V): with the default 1e-12, mismatch
* seed 12 at slow stopped at the enable edge with "timestep too small" in Q2 unit x412
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 gmin=1e-11
.save v(vout) v(cmp)
* a cap of 20, 30, 40 or 50 ns stopped the run at tt 0.14 to 0.16 us into the up-step
* with "timestep too small" in Q2 unit x412, so the cap stays at 10 ns
.tran 10n 28u

.control
run
let vout = v(vout)
let cmp = v(cmp)
set wr_singlescale
set wr_vecnames
wrdata line_step.dat vout cmp
.endc
.end
