quiescent: VIN current enabled at no load, then in full power-down
.include spice/rotlyn_analog.spice
.include benches/enables.inc

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u toff=40u
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save i(vvin) v(vout)
.tran 100n 100u

.control
run
meas tran i_on avg i(vvin) from=32u to=38u
meas tran v_on avg v(vout) from=32u to=38u
meas tran i_off avg i(vvin) from=90u to=100u
meas tran v_off max v(vout) from=90u to=100u
let running = 0
let running = abs(v_on - 1.2) lt 0.06
if running
  let iq = -1e6 * i_on
  let ipd = -1e6 * i_off
  echo "iq_ua = $&iq"
  echo "ipd_ua = $&ipd"
else
  echo "error: regulator not running when its ground current is taken"
end
.endc
.end
