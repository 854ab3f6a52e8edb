bg_loop: bandgap amplifier loop gain by Tian's method, break between the amplifier output and the mirror gate
.param enable=0
.param guess_gate={vdd} guess_vcasp={vdd} guess_ib_bga={vdd} guess_ib_ea={vdd} guess_ib_pg={vdd} guess_run=0
.param guess_vref=0 guess_na=0 guess_nb=0 guess_nq2=0 guess_d1=0 guess_d2=0 guess_d3=0
.param guess_tail=0 guess_fa=0 guess_fb=0 guess_p7={vdd} guess_ns=0 guess_nax=0
.param guess_ua=0 guess_ub=0 guess_sa=0 guess_sb=0

vvin vin 0 {vdd}
ven en_src 0 dc {enable*vdd} pwl(0 0 1u 0 1.02u {vdd})
venb en_b_src 0 dc {vdd-enable*vdd} pwl(0 {vdd} 1u {vdd} 1.02u 0)
ren en_src en 2k
renb en_b_src en_b 2k

xcore vin 0 gate vcasp na nb vref bandgap_core
xamp vin 0 na nb amp_out ib_bga en en_b bandgap_amp
xbias vin 0 en en_b gate vcasp ib_bga ib_ea ib_pg run startup_bias

* break point: voltage probe in series, current probe into the amplifier side
vprobe gate amp_out dc 0 ac 0
iprobe 0 amp_out dc 0 ac 0

* loads: regulator side of VREF, bias receivers
xcref vref 0 cap_cmim w=18.3u l=18.3u
xlea ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=8u
xlpg ib_pg ib_pg vin vin sg13_hv_pmos w=4u l=8u

* node sets hold the power-down state for the start-up run and are then moved to where
* the start-up settled. The start-up's inner nodes are left free, so that its netlist can change
.nodeset v(gate)={guess_gate} v(amp_out)={guess_gate} v(vcasp)={guess_vcasp} v(run)={guess_run}
.nodeset v(ib_bga)={guess_ib_bga} v(ib_ea)={guess_ib_ea} v(ib_pg)={guess_ib_pg}
.nodeset v(vref)={guess_vref} v(na)={guess_na} v(nb)={guess_nb}
.nodeset v(xcore.nq2)={guess_nq2} v(xcore.d1)={guess_d1} v(xcore.d2)={guess_d2} v(xcore.d3)={guess_d3}
.nodeset v(xamp.tail)={guess_tail} v(xamp.fa)={guess_fa} v(xamp.fb)={guess_fb} v(xamp.p7)={guess_p7}
.nodeset v(xamp.ns)={guess_ns} v(xamp.nax)={guess_nax} v(xamp.ua)={guess_ua} v(xamp.ub)={guess_ub}
.nodeset v(xamp.sa)={guess_sa} v(xamp.sb)={guess_sb}

* rshunt gives the nodes between two off devices a DC path (3 pA a node at 3.3 V),
* without which the power-down operating point fails at some cold mismatch samples
* chgtol=1e-16 carries the npn units through the enable edge at tt and slow
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 keepopinfo klu

.control
save v(vin) v(gate) v(amp_out) v(vcasp) v(run) v(ib_bga) v(ib_ea) v(ib_pg) v(vref) v(na) v(nb)
save v(xcore.nq2) v(xcore.d1) v(xcore.d2) v(xcore.d3)
save v(xamp.tail) v(xamp.fa) v(xamp.fb) v(xamp.p7) v(xamp.ns) v(xamp.nax)
save v(xamp.ua) v(xamp.ub) v(xamp.sa) v(xamp.sb) vprobe#branch

* start-up from the enable edge
tran 20n 15u
let n_end = length(time) - 1
let vin_dc = v(vin)[n_end]
let vref_end = v(vref)[n_end]
let gate_end = v(gate)[n_end]
let late = time ge (time[n_end] - 3u)
let vref_drift = vecmax(abs(v(vref) - vref_end) * late)
let gate_drift = vecmax(abs(v(gate) - gate_end) * late)
let started = (abs(vref_end - 0.6) lt 0.03) & (v(run)[n_end] gt 0.5*vin_dc)
let settled = (vref_drift lt 0.5m) & (gate_drift lt 2m)

* the same circuit enabled at DC, its node sets at the settled start-up
alterparam enable = 1
foreach node gate vcasp run ib_bga ib_ea ib_pg vref na nb
  let settled_value = v($node)[n_end]
  alterparam guess_$node = $&settled_value
end
foreach node nq2 d1 d2 d3
  let settled_value = v(xcore.$node)[n_end]
  alterparam guess_$node = $&settled_value
end
foreach node tail fa fb p7 ns nax ua ub sa sb
  let settled_value = v(xamp.$node)[n_end]
  alterparam guess_$node = $&settled_value
end
reset

* each ac solves its own operating point, and a failed one silently becomes a transient
* one (at slow it once fell into the zero-current state), so keepopinfo keeps both as
* op1 and op2 for the check
alter vprobe acmag = 1
ac dec 50 1 1g
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 50 1 1g

let proof = 0
let voltage_op = (abs(op1.v(vref) - tran1.vref_end) lt 1m) & (abs(op1.v(gate) - tran1.gate_end) lt 5m) & (op1.v(run) gt 0.5*tran1.vin_dc)
let current_op = (abs(op2.v(vref) - tran1.vref_end) lt 1m) & (abs(op2.v(gate) - tran1.gate_end) lt 5m) & (op2.v(run) gt 0.5*tran1.vin_dc)
let proof = tran1.started & tran1.settled & voltage_op & current_op
let vref_voltage_op = op1.v(vref)
let vref_current_op = op2.v(vref)
echo "proof: vref $&tran1.vref_end V after start-up, $&vref_voltage_op and $&vref_current_op V at the two operating points"
if proof
  * the tighter of the first stage's tail and the second stage's two tails
  let first_vsd = op1.v(vin) - op1.v(xamp.tail)
  let second_vsd = op1.v(vin) - op1.v(xamp.sa)
  if op1.v(xamp.sb) gt op1.v(xamp.sa)
    let second_vsd = op1.v(vin) - op1.v(xamp.sb)
  end
  echo "tails: first stage $&first_vsd V, second stage $&second_vsd V"
  let tail_vsd = first_vsd
  if second_vsd lt first_vsd
    let tail_vsd = second_vsd
  end
  let mirror_vsd = op1.v(vin) - op1.v(xcore.d1)
  echo "tail_vsd_v = $&tail_vsd"
  echo "mirror_vsd_v = $&mirror_vsd"
  let vx1 = ac1.v(amp_out)
  let vy1 = ac1.v(gate)
  let iv2 = ac2.vprobe#branch
  set wr_singlescale
  set wr_vecnames
  wrdata loop.dat vx1 vy1 iv2
else
  echo "error: the bandgap did not start and settle, or an operating point is not the started one"
end
.endc
.end
