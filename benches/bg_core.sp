bg_core: VREF at the end of a start-up from en, the core with its own amplifier and start-up
.include build/netlist/startup_bias.spice
.include build/netlist/bandgap_amp.spice

vvin vin 0 {vdd}
ven en_src 0 pwl(0 0 1u 0 1.02u {vdd})
venb en_b_src 0 pwl(0 {vdd} 1u {vdd} 1.02u 0)
ren en_src en 2k
renb en_b_src en_b 2k

xcore vin 0 gate vcasp na nb vref bandgap_core
xamp vin 0 na nb gate ib_bga en en_b bandgap_amp
xbias vin 0 en en_b gate vcasp ib_bga ib_ea ib_pg run startup_bias
* the reference's loads in the regulator: its wire, and the mirror inputs of the
* error amplifier and the comparator on the bias outputs
xcref vref 0 cap_cmim w=18.3u l=18.3u
xlea ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=8u
xlpg ib_pg ib_pg vin vin sg13_hv_pmos w=4u l=8u

* taken at the end of a start-up, because a plain operating point can land in the
* zero-current state
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16

.control
save v(vref) v(run) v(vin)
tran 10n 15u
meas tran vref_early avg v(vref) from=13u to=14u
meas tran vref_late avg v(vref) from=14u to=15u
let last = length(v(vref)) - 1
let ran = 0
let ran = v(run)[last] gt 0.5 * v(vin)[last]
let settled = 0
let settled = abs(vref_late - vref_early) lt 1e-3
if ran & settled
  echo "vref_v = $&vref_late"
else
  echo "error: the reference did not start and settle (run $&ran, settled $&settled)"
end
.endc
.end
