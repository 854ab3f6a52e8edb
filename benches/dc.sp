dc: VOUT after a full power-up at the corner's VIN and load
.include spice/rotlyn_analog.spice
.include benches/enables.inc
.param iload=1m

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
* resistive load, so that it draws no current while the regulator is off
rload vout 0 {iload > 0 ? 1.2 / iload : 1e12}

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(vout)
* the cap only sets the step on the flat stretches, because each enable edge still cuts
* it to a tenth of the 20 ns edge
.tran 100n 40u

.control
run
meas tran v_early avg v(vout) from=30u to=35u
meas tran v_late avg v(vout) from=35u to=40u
let settled = 0
let settled = abs(v_late - v_early) lt 0.5e-3
if settled
  echo "vout_v = $&v_late"
else
  echo "error: vout still moving at the end of the run"
end
.endc
.end
