`include "disciplines.vams"

module rotlyn(vin, vss, vdd_ao, vout, en_bias, en_amp, en_pass, discharge, cmp);
    inout vin, vss, vdd_ao, vout, en_bias, en_amp, en_pass, discharge, cmp;
    electrical vin, vss, vdd_ao, vout, en_bias, en_amp, en_pass, discharge, cmp;

    // internal states, each on a 1 ohm node so that V() is the state itself
    electrical ref1, ref2, vref, soft, mirror, casc, gate, pg_state;

    // reference and soft-start
    parameter real vref0 = 0.6 from (0:inf);
    parameter real tau_ref = 0.5e-6 from (0:inf);
    parameter real run_fraction = 0.95 from (0:1);
    parameter real tau_soft = 1.1e-6 from (0:inf);

    // error amplifier
    parameter real gm = 80e-6 from (0:inf);
    parameter real v_offset = 0.0;
    parameter real gm_fast = 0.75 from [0:1];
    parameter real tau_mirror = 2e-6 from (0:inf);
    parameter real i_source_max = 5e-6 from (0:inf);
    parameter real i_sink_max = 5e-6 from (0:inf);
    parameter real ro = 50e6 from (0:inf);
    parameter real c_ea = 0.2e-12 from [0:inf);
    parameter real cc = 10e-12 from [0:inf);
    parameter real r_casc = 100e3 from (0:inf);
    parameter real v_top = 0.3 from [0:inf);
    parameter real v_bottom = 0.3 from [0:inf);

    // pass device and its gate
    parameter real k_pass = 0.2 from (0:inf);
    parameter real vth_pass = 0.6 from (-inf:inf);
    parameter real v_smooth = 0.04 from (0:inf);
    parameter real lambda_pass = 0.1 from [0:inf);
    parameter real c_gs = 2e-12 from [0:inf);
    parameter real c_gd = 0.5e-12 from [0:inf);
    parameter real r_pullup = 10e3 from (0:inf);

    // divider, output and discharge
    parameter real r_div = 40e3 from (0:inf);
    parameter real beta_fb = 0.5 from (0:1);
    parameter real beta_pg = 0.5375 from (0:1);
    parameter real c_out = 200e-12 from (0:inf);
    parameter real r_discharge = 2e3 from (0:inf);

    // power-good comparator
    parameter real pg_center = 0.0;
    parameter real pg_width = 4e-3 from (0:inf);
    parameter real tau_pg = 0.2e-6 from (0:inf);

    // not fitted: the comparator drives one logic gate and the enables come from kit buffers,
    // so the output resistance and the switch sharpness set no figure that the fit compares
    parameter real r_cmp = 5e3 from (0:inf);
    parameter real v_edge = 0.02 from (0:inf);

    real vdd_half, bias_on, amp_on, pass_on, discharge_on, run;
    real v_fb, v_pg, v_diff, demand, i_ea;
    real vsg, vsd, forward, reverse, i_pass;
    real pg_input, pg_target, cmp_level;

    analog function real logistic;
        input x;
        real x;
        begin
            logistic = 0.5 * (1 + tanh(0.5 * x));
        end
    endfunction

    analog function real softplus;
        input x, scale;
        real x, scale;
        begin
            if (x > 30 * scale)
                softplus = x;
            else
                softplus = scale * ln(1 + exp(x / scale));
        end
    endfunction

    analog begin
        // enables
        vdd_half = 0.5 * V(vdd_ao, vss);
        bias_on = logistic((V(en_bias, vss) - vdd_half) / v_edge);
        amp_on = logistic((V(en_amp, vss) - vdd_half) / v_edge);
        discharge_on = logistic((V(discharge, vss) - vdd_half) / v_edge);

        // reference, three equal lags from en_bias
        I(ref1) <+ V(ref1) - vref0 * bias_on;
        I(ref1) <+ ddt(tau_ref * V(ref1));
        I(ref2) <+ V(ref2) - V(ref1);
        I(ref2) <+ ddt(tau_ref * V(ref2));
        I(vref) <+ V(vref) - V(ref2);
        I(vref) <+ ddt(tau_ref * V(vref));

        // pass enable qualified by the start-up's run output
        run = logistic((V(vref) - run_fraction * vref0) / (0.002 * vref0));
        pass_on = logistic((V(en_pass, vss) - vdd_half) / v_edge) * run;

        // soft-start, shorted while the pass device is off
        I(soft) <+ (V(soft) - pass_on * V(vref)) * (pass_on + 100 * (1 - pass_on));
        I(soft) <+ ddt(tau_soft * V(soft));

        // divider taps
        v_fb = beta_fb * V(vout, vss);
        v_pg = beta_pg * V(vout, vss);

        // error amplifier, the mirror side's share arriving late
        v_diff = amp_on * (v_fb - V(soft) + v_offset);
        I(mirror) <+ V(mirror) - v_diff;
        I(mirror) <+ ddt(tau_mirror * V(mirror));
        demand = gm * (gm_fast * v_diff + (1 - gm_fast) * V(mirror));

        // output current limits and headroom at either rail
        if (demand > 0)
            i_ea = i_source_max * tanh(demand / i_source_max) * logistic((V(vin, gate) - v_top) / v_edge);
        else
            i_ea = i_sink_max * tanh(demand / i_sink_max) * logistic((V(gate, vss) - v_bottom) / v_edge);

        // fold node: the input current and cc reach the gate through the output cascode
        I(casc, vss) <+ -i_ea;
        I(casc, vss) <+ V(casc, vss) / r_casc;
        I(vout, casc) <+ ddt(cc * V(vout, casc));
        I(gate, vss) <+ -amp_on * V(casc, vss) / r_casc;
        I(gate, vss) <+ V(gate, vss) / ro;
        I(gate, vss) <+ ddt(c_ea * V(gate, vss));

        // gate pull-up while en_pass is low
        I(vin, gate) <+ (1 - pass_on) * V(vin, gate) / r_pullup;

        // pass device, smooth square law
        vsg = V(vin, gate);
        vsd = V(vin, vout);
        forward = softplus(vsg - vth_pass, v_smooth);
        reverse = softplus(vsg - vth_pass - vsd, v_smooth);
        i_pass = 0.5 * k_pass * (forward * forward - reverse * reverse) * (1 + lambda_pass * abs(vsd));
        I(vin, vout) <+ i_pass;
        I(vin, gate) <+ ddt(c_gs * V(vin, gate));
        I(gate, vout) <+ ddt(c_gd * V(gate, vout));

        // divider, output capacitor and discharge switch
        I(vout, vss) <+ V(vout, vss) / r_div;
        I(vout, vss) <+ ddt(c_out * V(vout, vss));
        I(vout, vss) <+ discharge_on * V(vout, vss) / r_discharge;

        // power-good comparator, bistable state with hysteresis
        pg_input = (v_pg - V(vref) - pg_center) / pg_width;
        pg_target = amp_on * tanh(pg_input + 2 * V(pg_state)) - (1 - amp_on);
        I(pg_state) <+ V(pg_state) - pg_target;
        I(pg_state) <+ ddt(tau_pg * V(pg_state));
        cmp_level = 0.5 * V(vdd_ao, vss) * (1 + V(pg_state));
        I(cmp, vss) <+ (V(cmp, vss) - cmp_level) / r_cmp;
    end
endmodule
