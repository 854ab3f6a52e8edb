bg_tc: VREF over -20 to 85 C, box method
vvin vin 0 {vdd}
ven en_src 0 {vdd}
venb en_b_src 0 0
ren en_src en 2k
renb en_b_src en_b 2k

xcore vin 0 gate vcasp na nb vref bandgap_core
xamp vin 0 na nb gate ib_bga en en_b bandgap_amp
xbias vin 0 en en_b gate vcasp ib_bga ib_ea ib_pg run startup_bias
xcref vref 0 cap_cmim w=18.3u l=18.3u
xlea ib_ea ib_ea vin vin sg13_hv_pmos w=4u l=8u
xlpg ib_pg ib_pg vin vin sg13_hv_pmos w=4u l=8u

* the sweep starts at 85 C, where the started operating point is easiest to find,
* and each step starts from the last; gmin stepping would walk into the off state
.nodeset v(gate)={vdd-1.2} v(vcasp)={vdd-1.65} v(vref)=0.6 v(na)=0.6 v(nb)=0.6 v(xbias.s)=1.2 v(xbias.det)=0 v(run)={vdd}
.options gminsteps=0

.control
save v(vref) v(run) v(vin)
dc temp 85 -20 -5
set wr_singlescale
set wr_vecnames
wrdata bg_tc.dat v(vref)
let vmax = maximum(v(vref))
let vmin = minimum(v(vref))
let vmean = mean(v(vref))
let runs = minimum(v(run)) gt 0.5*minimum(v(vin))
meas dc vref_27 find v(vref) at=27
let tc = (vmax - vmin)/(vmean*105)*1e6
if runs & (vmin gt 0.55)
  echo "tc_ppm = $&tc"
  echo "vref_v = $&vref_27"
end
.endc
.end
