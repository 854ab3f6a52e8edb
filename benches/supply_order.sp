supply_order: VIN ramps to 3.3 V while VDD_AO is absent
.include spice/rotlyn_analog.spice
.param ramp=10u

vvin vin_src 0 pwl(0 0 1u 0 {1u+ramp} 3.3)
rvin vin_src vin 0.1
vao ao_src 0 0
rao ao_src vdd_ao 1

* sequencer side unpowered: its buffers sit on the absent vdd_ao
vlogic logic_src 0 0
rlogic logic_src logic_in 1k
xb1 en_bias logic_in vdd_ao 0 sg13g2_buf_1
xb2 en_amp logic_in vdd_ao 0 sg13g2_buf_1
xb3 en_pass logic_in vdd_ao 0 sg13g2_buf_1
xb4 discharge logic_in vdd_ao 0 sg13g2_buf_1

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(xdut.xtop.bias_on) v(xdut.xtop.amp_on) v(xdut.xtop.pass_on) v(vout) i(vvin)
.tran {ramp/1000} {1.2*ramp+20u}

.control
run
let stop = time[length(time) - 1]
let window = stop - 5u
meas tran bias_max max v(xdut.xtop.bias_on)
meas tran amp_max max v(xdut.xtop.amp_on)
meas tran pass_max max v(xdut.xtop.pass_on)
meas tran vout_max max v(vout)
meas tran i_end avg i(vvin) from=$&window to=$&stop
let en_max = max(bias_max, max(amp_max, pass_max))
let ivin = -1e6 * i_end
echo "en_max_v = $&en_max"
echo "vout_max_v = $&vout_max"
echo "ivin_ua = $&ivin"
.endc
.end
