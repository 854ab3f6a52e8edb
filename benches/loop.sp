loop: regulation loop gain by Tian's method, opened between the divider tap and the error amplifier
.include spice/rotlyn_analog.spice
.param iload=0 vac=1 iac=0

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

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp fb fb_ea rotlyn_core
rload vout 0 {iload > 0 ? 1.2 / iload : 1e12}

* probe: v(fb_ea) = v(fb) + vprobe, current injected into fb
vprobe fb_ea fb dc 0 ac {vac}
iprobe 0 fb dc 0 ac {iac}

* a first guess for the solver, the reference's branch nodes and mirror gate among it;
* the checks below prove where it landed. The op at ff, -20 C and 10 mA failed with the
* gate guessed at VIN - 1.3 V, and the one at ss with bcs passives at VIN - 1.12 V.
* The start-up is guessed released (run high, det and kick low), the state proved below.
* The bias lines, the amplifiers' inner nodes and the start-up's released nodes, read from
* the running operating points at tt, slow and fast with -20 C (those near VIN as offsets
* from it): without them the op at ff, -20 C, 3.3 V and 10 mA failed gmin stepping,
* source stepping and the transient op (make crossings on commit c2ef676)
.nodeset v(vout)=1.2 v(fb)=0.6 v(fb_ea)=0.6 v(xdut.vref)=0.6 v(xdut.na)=0.66 v(xdut.nb)=0.66
+ v(xdut.gate)={vdd-1.2} v(xdut.run)={vdd} v(xdut.xstartup.det)=0 v(xdut.xstartup.kick)=0
+ v(xdut.ib_bga)={vdd-1.05} v(xdut.ib_ea)={vdd-0.95} v(xdut.ib_pg)={vdd-0.92}
+ v(xdut.vcasp)={vdd-1.67} v(xdut.xcore.nq2)=0.6 v(xdut.xcore.d1)={vdd-0.84}
+ v(xdut.xcore.d2)={vdd-0.84} v(xdut.xcore.d3)={vdd-0.84}
+ v(xdut.xbgamp.fa)=0.3 v(xdut.xbgamp.fb)=0.3 v(xdut.xbgamp.ns)=0.7 v(xdut.xbgamp.tail)=1.35
+ v(xdut.xbgamp.p7)={vdd-1.1} v(xdut.xbgamp.nax)=0.66
+ v(xdut.xea.fold_left)=0.35 v(xdut.xea.fold_right)=0.35 v(xdut.xea.mirror)=0.85
+ v(xdut.xea.ncasc)=1.1 v(xdut.xea.tail)=1.3 v(xdut.xea.pbias)={vdd-0.95}
+ v(xdut.xea.pcasc)={vdd-1.12} v(xdut.xea.top_left)={vdd-0.25} v(xdut.xea.top_right)={vdd-0.25}
+ v(xdut.xstartup.delay)={vdd} v(xdut.xstartup.detn)={vdd} v(xdut.xstartup.k1)={vdd}
+ v(xdut.xstartup.n0)=0.8 v(xdut.xstartup.s)=1.2

* the whole regulator's operating point converges only with a shunt on every node;
* 1 Tohm draws at most 3.3 pA.
* klu: with the sparse solver the op at ff, -20 C and 10 mA failed gmin stepping, source
* stepping and the transient op; KLU found it at once (the deck run directly by ngspice)
.options rshunt=1e12 klu

.control
op
let vref_op = v(xdut.vref)
let vout_op = v(vout)
let run_op = v(xdut.run)
let proven = 0
let proven = abs(vref_op - 0.6) lt 0.03 & abs(vout_op - 1.2) lt 0.06 & run_op gt 0.8 * v(vin)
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
