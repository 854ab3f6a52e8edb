seq_bench: sequencer RTL in d_cosim around the fitted Verilog-A model of the regulator
* template: model/seq_bench.py fills the @NAME@ fields and runs one copy per schedule
.include @HEADER@
.include @CARD@

* supplies ramp up first, so that the run starts from a zero operating point
vvin vin_src 0 pwl(0 0 0.2u {vdd})
rvin vin_src vin 0.1
vao ao_src 0 pwl(0 0 0.2u {vdd_ao})
rao ao_src vdd_ao 1

* clock, reset, enable and the comparator hold from the chip, buffered on vdd_ao
vclk clk_src 0 pwl(@CLK@)
vrst rst_src 0 pwl(@RST_N@)
ven en_src 0 pwl(@EN@)
vhold hold_src 0 pwl(@HOLD@)
rclk clk_src clk_in 1k
rrst rst_src rst_in 1k
ren en_src en_in 1k
rhold hold_src hold 1k
xclk clk clk_in vdd_ao 0 sg13g2_buf_1
xrst rst_n rst_in vdd_ao 0 sg13g2_buf_1
xen en en_in vdd_ao 0 sg13g2_buf_1

* the hold pulls the comparator low at the sequencer for the PG filter and time-out cases
xhold cmp_seq cmp hold vdd_ao 0 sg13g2_and2_1

* sequencer; one threshold, because adc_bridge gives an unknown between two,
* which Icarus counts as a second clock edge
.model to_logic adc_bridge(in_low={0.5*vdd_ao} in_high={0.5*vdd_ao})
.model to_level dac_bridge(out_low=0 out_high={vdd_ao} t_rise=1n t_fall=1n)
.model seq d_cosim simulation="ivlng" sim_args=["@VVP@"]
abridge_in [clk rst_n en cmp_seq] [clk_d rst_n_d en_d cmp_d] to_logic
aseq [clk_d rst_n_d en_d cmp_d] [en_bias_d en_amp_d en_pass_d discharge_d pg_d] seq
abridge_out [en_bias_d en_amp_d en_pass_d discharge_d pg_d] [en_bias_l en_amp_l en_pass_l discharge_l pg_l] to_level
xb1 en_bias en_bias_l vdd_ao 0 sg13g2_buf_1
xb2 en_amp en_amp_l vdd_ao 0 sg13g2_buf_1
xb3 en_pass en_pass_l vdd_ao 0 sg13g2_buf_1
xb4 discharge discharge_l vdd_ao 0 sg13g2_buf_1
xb5 pg pg_l vdd_ao 0 sg13g2_buf_1

nreg vin 0 vdd_ao vout en_bias en_amp en_pass discharge cmp rotlyn_fit

.options method=gear reltol=1e-4 rshunt=1e12
.save v(clk) v(rst_n) v(en) v(cmp) v(cmp_seq) v(en_bias) v(en_amp) v(en_pass) v(discharge) v(pg) v(vout)
.tran 10n @TSTOP@ 0 50n

.control
run
let clk = v(clk)
let rst_n = v(rst_n)
let en = v(en)
let cmp = v(cmp)
let cmp_seq = v(cmp_seq)
let en_bias = v(en_bias)
let en_amp = v(en_amp)
let en_pass = v(en_pass)
let discharge = v(discharge)
let pg = v(pg)
let vout = v(vout)
set wr_singlescale
set wr_vecnames
wrdata @DATA@ clk rst_n en cmp cmp_seq en_bias en_amp en_pass discharge pg vout
@EXTRA@
.endc
.end
