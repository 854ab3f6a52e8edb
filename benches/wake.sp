wake: EN to VOUT within 2% with PG high, and again after EN low for 3 us, sequencer RTL in d_cosim
.include spice/rotlyn_analog.spice
.param iload=0

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1

* clock, reset and enable from the chip
* EN rises at 5 us, falls at 32 us once the first wake-up has settled, and rises
* again 3 us later. Each window after a rising edge outlasts the specification's 25 us
* wake-up limit, so that a wake-up that never arrives reads as a miss.
* The clock drives its bridge straight from the source. A kit buffer there drove
* nothing else, and its output edge took about 120 time steps at every clock edge,
* two thirds of the run.
vclk clk 0 pulse(0 {vdd_ao} 0 5n 5n 495n 1u)
vrst rst_src 0 pwl(0 0 1u 0 1.02u {vdd_ao})
ven en_src 0 pwl(0 0 5u 0 5.02u {vdd_ao} 32u {vdd_ao} 32.02u 0 35u 0 35.02u {vdd_ao})
rrst rst_src rst_in 1k
ren en_src en_in 1k
xrst rst_n rst_in vdd_ao 0 sg13g2_buf_1
xen en en_in vdd_ao 0 sg13g2_buf_1

* sequencer; one threshold, because adc_bridge gives an unknown between two,
* which Icarus counts as a second clock edge
.model to_logic adc_bridge(in_low={0.5*vdd_ao} in_high={0.5*vdd_ao})
.model to_level dac_bridge(out_low=0 out_high={vdd_ao} t_rise=1n t_fall=1n)
.model seq d_cosim simulation="ivlng" sim_args=["$ROOT/build/rotlyn_seq.vvp"]
abridge_in [clk rst_n en cmp] [clk_d rst_n_d en_d cmp_d] to_logic
aseq [clk_d rst_n_d en_d cmp_d] [en_bias_d en_amp_d en_pass_d discharge_d pg_d] seq
abridge_out [en_bias_d en_amp_d en_pass_d discharge_d pg_d] [en_bias_l en_amp_l en_pass_l discharge_l pg_l] to_level
xb1 en_bias en_bias_l vdd_ao 0 sg13g2_buf_1
xb2 en_amp en_amp_l vdd_ao 0 sg13g2_buf_1
xb3 en_pass en_pass_l vdd_ao 0 sg13g2_buf_1
xb4 discharge discharge_l vdd_ao 0 sg13g2_buf_1
xb5 pg pg_l vdd_ao 0 sg13g2_buf_1

xdut vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_analog
rload vout 0 {iload > 0 ? 1.2 / iload : 1e12}

* 1 Tohm on every node lets the power-down operating point converge (at most 3.3 pA each),
* and chgtol=1e-16 carries every mismatch sample through the en_amp edge
* klu: with the extracted core's coupling capacitances the default solver is about 2.8x slower
.options klu method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16
.save v(vout) v(pg)
.tran 100n 62u

.control
run
let vout = v(vout)
let pg = v(pg)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vout pg
.endc
.end
