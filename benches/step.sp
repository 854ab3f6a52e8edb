step: load step 1 to 10 mA with 1 us edges after a full power-up
.include spice/rotlyn_analog.spice
.include benches/enables.inc

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1
xen vdd_ao 0 en_bias en_amp en_pass discharge enables ton=1u
xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
* load current in mA at 1.2 V, scaled with vout like the core it stands for; it steps
* at 21 us, once VOUT has settled within 0.5 mV (by 17.3 us at every corner)
vstep step 0 pwl(0 1 21u 1 22u 10 31u 10 32u 1)
bload vout 0 i = 1e-3 * v(step) * v(vout) / 1.2

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(vout) v(cmp) v(vdd_ao)
.tran 10n 36u

.control
run
meas tran v_before avg v(vout) from=18u to=21u
meas tran v_low min v(vout) from=21u to=31u
meas tran cmp_before min v(cmp) from=18u to=21u
meas tran cmp_low min v(cmp) from=21u to=31u
meas tran ao_level avg v(vdd_ao) from=18u to=21u
let half = 0.5 * ao_level
let ready = 0
let ready = cmp_before gt 0.8 * ao_level
if ready
  let undershoot = 1000 * (v_before - v_low)
  echo "undershoot_mv = $&undershoot"
  let dipped = cmp_low lt half
  if dipped
    meas tran t_fall when v(cmp) = $&half fall = 1 from = 21u
    meas tran t_rise when v(cmp) = $&half rise = 1 from = 21u
    let low_time = 1e6 * (t_rise - t_fall)
    echo "pg_low_us = $&low_time"
  else
    echo "pg_low_us = 0"
  end
else
  echo "error: comparator is not high before the step"
end
.endc
.end
