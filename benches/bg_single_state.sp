bg_single_state: the reference released from its high-current and its zero-current state, every enable held on
.include spice/rotlyn_analog.spice
.param state=0 iload=1m

vvin vin_src 0 {vdd}
rvin vin_src vin 0.1
vao ao_src 0 {vdd_ao}
rao ao_src vdd_ao 1

* enables held on, discharge off, through the kit buffers
ven en_src 0 {vdd_ao}
ren en_src en_in 1k
xb1 en_bias en_in vdd_ao 0 sg13g2_buf_1
xb2 en_amp en_in vdd_ao 0 sg13g2_buf_1
xb3 en_pass en_in vdd_ao 0 sg13g2_buf_1
vdis dis_src 0 0
rdis dis_src dis_in 1k
xb4 discharge dis_in vdd_ao 0 sg13g2_buf_1

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
rload vout 0 {1.2 / iload}

* the operating point is solved with the mirror gate held, then let go at t = 0:
* state 1 holds it at ground (every branch at its highest current, vref near vin),
* state 0 at vin (no current anywhere in the reference)
.ic v(xdut.xtop.gate)={state > 0.5 ? 0 : vdd}

* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(xdut.xtop.vref)
.tran 20n 30u

.control
run
meas tran vref_held find v(xdut.xtop.vref) at=0
meas tran vref_end avg v(xdut.xtop.vref) from=28u to=30u
let high = vref_held gt 1.2
let zero = vref_held lt 0.05
let state = 0
if high
  let state = 1
end
let proven = 0
let proven = high | zero
if proven
  echo "held state $&state, vref $&vref_held V at release"
  echo "vref_v = $&vref_end"
else
  echo "error: vref at release is $&vref_held V, neither the high-current nor the zero-current state"
end
.endc
.end
