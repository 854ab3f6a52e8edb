bg_mismatch: VREF of the bandgap alone, with the amplifier offset and the mirror ratio as terms
vvin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.02u {vdd})
venb en_b_src 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
ren en_src en 2k
renb en_b_src en_b 2k

xcore vin 0 gate vcasp na nb vref bandgap_core
xamp vin 0 na nb gate ib_bga en en_b bandgap_amp
xbias vin 0 en en_b gate vcasp ib_bga ib_ea ib_pg run startup_bias
xcref vref 0 cap_cmim w=18.3u l=18.3u
xlea ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=8u
xlpg ib_pg ib_pg vin vin sg13_hv_pmos w=4u l=8u

* taken at the end of a start-up from the enable edge, because a plain operating
* point can land in the zero-current state for some samples
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16

.control
* the mirror's branch currents from its fingers in the extraction of the drawn core:
* layout/sim_netlist.py names them by what they connect, M1 (drain d1) XM1_1 and XM1_2,
* M2 (d2) XM2_*, M3 (d3, feeding R4) XM3_*, two 10 um fingers each. The extraction
* orients the fingers both ways, so each current is taken by its size
save v(vref) v(na) v(nb) v(run) v(vin)
save @n.xcore.xm1_1.nsg13_hv_pmos[ids] @n.xcore.xm1_2.nsg13_hv_pmos[ids]
save @n.xcore.xm2_1.nsg13_hv_pmos[ids] @n.xcore.xm2_2.nsg13_hv_pmos[ids]
save @n.xcore.xm3_1.nsg13_hv_pmos[ids] @n.xcore.xm3_2.nsg13_hv_pmos[ids]
tran 20n 15u
let last = length(v(vref)) - 1
let i_a = abs(@n.xcore.xm1_1.nsg13_hv_pmos[ids][last]) + abs(@n.xcore.xm1_2.nsg13_hv_pmos[ids][last])
let i_b = abs(@n.xcore.xm2_1.nsg13_hv_pmos[ids][last]) + abs(@n.xcore.xm2_2.nsg13_hv_pmos[ids][last])
let i_r = abs(@n.xcore.xm3_1.nsg13_hv_pmos[ids][last]) + abs(@n.xcore.xm3_2.nsg13_hv_pmos[ids][last])
let vr = v(vref)[last]
let vos = (v(na)[last] - v(nb)[last]) * 1e3
let mirror = (2 * i_r / (i_a + i_b) - 1) * 100
meas tran vref_early avg v(vref) from=13u to=14u
let started = 0
let started = v(run)[last] gt 0.5 * v(vin)[last] & abs(vr - 0.6) lt 0.05 & i_a gt 1u & abs(vr - vref_early) lt 1e-4
if started
  echo "vref_v = $&vr"
  echo "vos_mv = $&vos"
  echo "mirror_pct = $&mirror"
else
  echo "error: the bandgap did not start and settle"
end
.endc
.end
