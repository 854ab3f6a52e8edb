* rotlyn analog top

* fb and fb_ea are one net in the macro; they are separate ports here so that the
* loop bench can open the regulation loop between the divider tap and the amplifier
.subckt rotlyn_core vin vss vdd_ao vout en_bias en_amp en_pass discharge cmp fb fb_ea

* enables into the vin domain
xshift_bias vin vdd_ao vss en_bias vin bias_on bias_on_b level_shifter
xshift_amp vin vdd_ao vss en_amp vin amp_on amp_on_b level_shifter
xshift_pass vin vdd_ao vss en_pass run pass_on pass_on_b level_shifter

* reference
xstartup vin vss bias_on bias_on_b gate vcasp ib_bga ib_ea ib_pg run startup_bias
xcore vin vss gate vcasp na nb vref bandgap_core
xbgamp vin vss na nb gate ib_bga bias_on bias_on_b bandgap_amp

* regulation loop
xea vin vss fb_ea vref vout pgate ib_ea amp_on amp_on_b pass_on pass_on_b error_amp
xpass vin vss pgate vout fb pgtap pass_on pass_on_b discharge pass_stage
xcout vout vss output_cap

* power good
xpg vin vss vdd_ao pgtap vref ib_pg amp_on amp_on_b cmp power_good
.ends rotlyn_core

.subckt rotlyn_analog vin vss vdd_ao vout en_bias en_amp en_pass discharge cmp
xtop vin vss vdd_ao vout en_bias en_amp en_pass discharge cmp fb fb rotlyn_core
.ends rotlyn_analog
