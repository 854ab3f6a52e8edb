vin_last: VIN arrives last, with VDD_AO up and every enable already high
.include spice/rotlyn_analog.spice

vvin vin_src 0 pwl(0 0 1u 0 2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 {vdd_ao}
rao ao_src vdd_ao 1

* sequencer already in its on state
ven en_src 0 {vdd_ao}
ren en_src en_in 1k
xb1 en_bias en_in vdd_ao 0 sg13g2_buf_1
xb2 en_amp en_in vdd_ao 0 sg13g2_buf_1
xb3 en_pass en_in vdd_ao 0 sg13g2_buf_1
vdis dis_src 0 0
rdis dis_src dis_in 1k
xb4 discharge dis_in vdd_ao 0 sg13g2_buf_1

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
rload vout 0 1.2k

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(vout)
* VOUT has settled within 0.5 mV by about 13 us at every corner
.tran 10n 25u

.control
run
meas tran peak max v(vout)
meas tran v_early avg v(vout) from=15u to=20u
meas tran v_late avg v(vout) from=20u to=25u
let settled = 0
let settled = abs(v_late - v_early) lt 0.5e-3
if settled
  echo "vout_peak_v = $&peak"
  echo "vout_v = $&v_late"
else
  echo "error: vout still moving at the end of the run"
end
.endc
.end
