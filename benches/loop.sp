loop: regulation loop gain by Tian's method, opened between the divider tap and the error amplifier
.include spice/rotlyn_analog.spice
.param iload=0 vac=1 iac=0 powerup=0 guess_vin={vdd}

* the sources hold their full values for the operating point, and ramp up from zero
* (powerup = 1) in the transient that finds the running state when the first guess misses
vvin vin_src 0 dc {(1 - powerup) * vdd} pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 dc {(1 - powerup) * vdd_ao} pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1

* enables held on, discharge off, through the kit buffers
ven en_src 0 dc {(1 - powerup) * vdd_ao} pwl(0 0 1u 0 1.02u {vdd_ao})
ren en_src en_in 1k
xb1 en_bias en_in vdd_ao 0 sg13g2_buf_1
xb2 en_amp en_in vdd_ao 0 sg13g2_buf_1
xb3 en_pass en_in vdd_ao 0 sg13g2_buf_1
vdis dis_src 0 0
rdis dis_src dis_in 1k
xb4 discharge dis_in vdd_ao 0 sg13g2_buf_1

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp fb fb_ea rotlyn_core
rload vout 0 {iload > 0 ? 1.2 / iload : 1e12}

* probe: v(fb_ea) = v(fb) + vprobe, current injected into fb
vprobe fb_ea fb dc 0 ac {vac}
iprobe 0 fb dc 0 ac {iac}

* first guess for the running state: the settled values of a power-up at slow and 10 mA
* (VIN 2.0 V, -20 C), those near VIN as offsets from it. The pass gate's guess lies below
* its settled value at every load, because 7 mV above it stopped gmin and source stepping
* at slow with 10 mA where 13 mV below did not
.param guess_vout=1.207 guess_fb=0.603 guess_vref=0.603 guess_na=0.667 guess_nb=0.667
+ guess_gate={guess_vin - 1.2} guess_run={guess_vin} guess_pgate={guess_vin - 1.3}
+ guess_xstartup_det=0 guess_xstartup_kick=0 guess_xstartup_pu={guess_vin - 0.25}
+ guess_xstartup_delay={guess_vin} guess_xstartup_detn={guess_vin}
+ guess_xstartup_k1={guess_vin} guess_xstartup_n0=0.855 guess_xstartup_s=1.202
+ guess_ib_bga={guess_vin - 1.109} guess_ib_ea={guess_vin - 1.019}
+ guess_ib_pg={guess_vin - 0.984} guess_vcasp={guess_vin - 1.68} guess_xcore_nq2=0.621
+ guess_xcore_d1={guess_vin - 0.782} guess_xcore_d2={guess_vin - 0.782}
+ guess_xcore_d3={guess_vin - 0.783} guess_xbgamp_fa=0.426 guess_xbgamp_fb=0.426
+ guess_xbgamp_ns=0.774 guess_xbgamp_tail=1.434 guess_xbgamp_p7={guess_vin - 1.295}
+ guess_xbgamp_nax=0.667 guess_xea_fold_left=0.327 guess_xea_fold_right=0.329
+ guess_xea_mirror=0.907 guess_xea_ncasc=1.144 guess_xea_tail=1.395
+ guess_xea_pbias={guess_vin - 1.015} guess_xea_pcasc={guess_vin - 1.171}
+ guess_xea_top_left={guess_vin - 0.229} guess_xea_top_right={guess_vin - 0.229}
.nodeset v(vout)={guess_vout} v(fb)={guess_fb}
+ v(xdut.vref)={guess_vref} v(xdut.na)={guess_na} v(xdut.nb)={guess_nb}
+ v(xdut.gate)={guess_gate} v(xdut.run)={guess_run} v(xdut.pgate)={guess_pgate}
+ v(xdut.xstartup.det)={guess_xstartup_det} v(xdut.xstartup.kick)={guess_xstartup_kick}
+ v(xdut.xstartup.pu)={guess_xstartup_pu} v(xdut.xstartup.delay)={guess_xstartup_delay}
+ v(xdut.xstartup.detn)={guess_xstartup_detn} v(xdut.xstartup.k1)={guess_xstartup_k1}
+ v(xdut.xstartup.n0)={guess_xstartup_n0} v(xdut.xstartup.s)={guess_xstartup_s}
+ v(xdut.ib_bga)={guess_ib_bga} v(xdut.ib_ea)={guess_ib_ea} v(xdut.ib_pg)={guess_ib_pg}
+ v(xdut.vcasp)={guess_vcasp} v(xdut.xcore.nq2)={guess_xcore_nq2}
+ v(xdut.xcore.d1)={guess_xcore_d1} v(xdut.xcore.d2)={guess_xcore_d2}
+ v(xdut.xcore.d3)={guess_xcore_d3} v(xdut.xbgamp.fa)={guess_xbgamp_fa}
+ v(xdut.xbgamp.fb)={guess_xbgamp_fb} v(xdut.xbgamp.ns)={guess_xbgamp_ns}
+ v(xdut.xbgamp.tail)={guess_xbgamp_tail} v(xdut.xbgamp.p7)={guess_xbgamp_p7}
+ v(xdut.xbgamp.nax)={guess_xbgamp_nax} v(xdut.xea.fold_left)={guess_xea_fold_left}
+ v(xdut.xea.fold_right)={guess_xea_fold_right} v(xdut.xea.mirror)={guess_xea_mirror}
+ v(xdut.xea.ncasc)={guess_xea_ncasc} v(xdut.xea.tail)={guess_xea_tail}
+ v(xdut.xea.pbias)={guess_xea_pbias} v(xdut.xea.pcasc)={guess_xea_pcasc}
+ v(xdut.xea.top_left)={guess_xea_top_left} v(xdut.xea.top_right)={guess_xea_top_right}

* the whole regulator's operating point converges only with a shunt on every node;
* 1 Tohm draws at most 3.3 pA.
* klu: with the sparse solver the op at ff, -20 C and 10 mA failed gmin stepping, source
* stepping and the transient op; KLU found it at once (the deck run directly by ngspice)
.options method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 klu

.control
save v(vout) v(fb) v(fb_ea) v(xdut.vref) v(xdut.na) v(xdut.nb) v(xdut.gate) v(xdut.run)
save v(xdut.pgate) v(xdut.xstartup.det) v(xdut.xstartup.kick) v(xdut.xstartup.pu)
save v(xdut.xstartup.delay) v(xdut.xstartup.detn) v(xdut.xstartup.k1)
save v(xdut.xstartup.n0) v(xdut.xstartup.s) v(xdut.ib_bga) v(xdut.ib_ea) v(xdut.ib_pg)
save v(xdut.vcasp) v(xdut.xcore.nq2) v(xdut.xcore.d1) v(xdut.xcore.d2) v(xdut.xcore.d3)
save v(xdut.xbgamp.fa) v(xdut.xbgamp.fb) v(xdut.xbgamp.ns) v(xdut.xbgamp.tail)
save v(xdut.xbgamp.p7) v(xdut.xbgamp.nax) v(xdut.xea.fold_left) v(xdut.xea.fold_right)
save v(xdut.xea.mirror) v(xdut.xea.ncasc) v(xdut.xea.tail) v(xdut.xea.pbias)
save v(xdut.xea.pcasc) v(xdut.xea.top_left) v(xdut.xea.top_right) v(vin) vprobe#branch
op
let vref_op = v(xdut.vref)
let vout_op = v(vout)
let run_op = v(xdut.run)
let proven = 0
let proven = abs(vref_op - 0.6) lt 0.03 & abs(vout_op - 1.2) lt 0.06 & run_op gt 0.8 * v(vin)

* second try from where a power-up at the same corner and load settled. Each change of
* the reference moved which corner and load the fixed guesses missed: ff, -20 C and
* 3.3 V (make crossings on commit c2ef676), then tt and slow at 10 mA and 1 mA after the
* det pull-up of the start-up lost its enable switch
if proven = 0
  echo "note: no running operating point from the first guess, powering up"
  alterparam powerup = 1
  reset
  tran 100n 24u
  let n_end = length(time) - 1
  let late = time ge (time[n_end] - 3u)
  let vout_drift = vecmax(abs(v(vout) - v(vout)[n_end]) * late)
  let powered = abs(v(xdut.vref)[n_end] - 0.6) lt 0.03 & abs(v(vout)[n_end] - 1.2) lt 0.06 & vout_drift lt 1e-3
  if powered = 0
    echo "error: the power-up did not settle into a running regulator"
    quit 1
  end
  foreach node vout fb
    let settled_value = v($node)[n_end]
    alterparam guess_$node = $&settled_value
  end
  foreach node vref na nb gate run pgate ib_bga ib_ea ib_pg vcasp
    let settled_value = v(xdut.$node)[n_end]
    alterparam guess_$node = $&settled_value
  end
  foreach node det kick pu delay detn k1 n0 s
    let settled_value = v(xdut.xstartup.$node)[n_end]
    alterparam guess_xstartup_$node = $&settled_value
  end
  foreach node nq2 d1 d2 d3
    let settled_value = v(xdut.xcore.$node)[n_end]
    alterparam guess_xcore_$node = $&settled_value
  end
  foreach node fa fb ns tail p7 nax
    let settled_value = v(xdut.xbgamp.$node)[n_end]
    alterparam guess_xbgamp_$node = $&settled_value
  end
  foreach node fold_left fold_right mirror ncasc tail pbias pcasc top_left top_right
    let settled_value = v(xdut.xea.$node)[n_end]
    alterparam guess_xea_$node = $&settled_value
  end
  alterparam powerup = 0
  reset
  op
  let vref_op = v(xdut.vref)
  let vout_op = v(vout)
  let run_op = v(xdut.run)
  let proven = abs(vref_op - 0.6) lt 0.03 & abs(vout_op - 1.2) lt 0.06 & run_op gt 0.8 * v(vin)
end
if proven
  echo "operating point: vref $&vref_op V, vout $&vout_op V"
  set vout_first = $&vout_op
else
  echo "error: operating point is not a running regulator"
  quit 1
end

ac dec 20 1 1g
set voltage_run = $curplot
alterparam vac = 0
alterparam iac = 1
reset
op
let again = 0
let again = abs(v(vout) - $vout_first) lt 1e-3
if again = 0
  echo "error: the current run found another operating point"
  quit 1
end
ac dec 20 1 1g
let vx1 = {$voltage_run}.v(fb)
let vy1 = {$voltage_run}.v(fb_ea)
let iv2 = i(vprobe)
set wr_singlescale
set wr_vecnames
wrdata loop.dat vx1 vy1 iv2
.endc
.end
