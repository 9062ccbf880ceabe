`include "disciplines.vams"
`include "constants.vams"

module ldo(vin, vss, vref, vout, sns);
    inout vin, vss, vref, vout, sns;
    electrical vin, vss, vref, vout, sns;
    electrical fb, mir, n1, mid, vg;

    // error amplifier, first stage
    parameter real input_offset = 0 from (-0.1:0.1);
    parameter real tail_current = 20e-6 from (0:inf);
    parameter real gm_pair = 150e-6 from (0:inf);
    parameter real c_fb = 0.5e-12 from [0:inf);
    parameter real mirror_gm = 40e-6 from (0:inf);
    parameter real c_mir = 0.5e-12 from [0:inf);
    parameter real n1_bias = 0.75 from (0:inf);
    parameter real r_n1 = 500e3 from (0:inf);
    parameter real c_n1 = 1e-12 from [0:inf);

    // error amplifier, second stage
    parameter real m7_current = 40e-6 from (0:inf);
    parameter real m7_conductance = 1e-6 from [0:inf);
    parameter real m7_vsd = 0.8 from (0:inf);
    parameter real gm_m6 = 250e-6 from (0:inf);
    parameter real m6_conductance = 1e-6 from [0:inf);
    parameter real vg_bias = 1.0 from (0:inf);
    parameter real c_vg = 0.3e-12 from [0:inf);
    parameter real m6_cgd = 0.15e-12 from [0:inf);
    parameter real m6_floor = 0.05 from (0:1);

    // supply injection into the amplifier
    parameter real supply_bias = 1.8 from (0:inf);
    parameter real m7_supply_conductance = 0 from (-inf:inf);
    parameter real m7_supply_capacitance = 0 from (-inf:inf);
    parameter real n1_supply_conductance = 0 from (-inf:inf);
    parameter real n1_supply_capacitance = 0 from (-inf:inf);

    // compensation
    parameter real cc = 4.5e-12 from (0:inf);
    parameter real rz = 13.7e3 from (0:inf);

    // pass device
    parameter real pass_vt0 = 0 from (-1:1);
    parameter real pass_n = 1.2 from [1:3];
    parameter real pass_beta = 1.5 from (0:inf);
    parameter real pass_gamma = 0.15 from [0:3];
    parameter real pass_phi = 0.8 from (0:inf);
    parameter real pass_dibl = 0.1 from [0:1);
    parameter real pass_theta = 5 from [0:inf);
    parameter real pass_lambda = 0.5 from [0:inf);
    parameter real pass_cgs_weak = 0.3e-12 from [0:inf);
    parameter real pass_cgs_strong = 0.45e-12 from [0:inf);
    parameter real pass_cgd_weak = 0.25e-12 from [0:inf);
    parameter real pass_cgd_strong = 0.35e-12 from [0:inf);
    parameter real pass_cgb = 0.07e-12 from [0:inf);

    // divider
    parameter real divider_ratio = 0.6 from (0:1);
    parameter real divider_resistance = 48e3 from (0:inf);

    parameter real divider_c_top = 0 from [0:inf);
    parameter real divider_c_supply = 0 from [0:inf);
    parameter real divider_c_ground = 0 from [0:inf);

    // trim, the ratio at code 16 being divider_ratio
    parameter integer trim_code = 16 from [0:31];
    parameter real trim_step = 685e-6 from [0:0.01);

    // ln(1 + exp(x)) without overflow
    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    real vd, i_diff, i1, i2, i4;
    real i_m7, i_m6_linear, i_m6;
    real ut, vgs, vds, vsb, vt, q_forward, q_reverse, i_pass;
    real ratio;

    analog begin
        ut = $vt;

        // divider, each code above 16 lowering the ratio by one step
        ratio = divider_ratio + (16 - trim_code) * trim_step;
        I(sns, fb) <+ V(sns, fb) / (divider_resistance * (1 - ratio));
        I(fb, vss) <+ V(fb, vss) / (divider_resistance * ratio);
        I(sns, fb) <+ divider_c_top * ddt(V(sns, fb));
        I(vin, fb) <+ divider_c_supply * ddt(V(vin, fb));
        I(fb, vss) <+ divider_c_ground * ddt(V(fb, vss));

        // input pair, its tail shared by tanh
        vd = V(fb, vss) - V(vref, vss) - input_offset;
        i_diff = tail_current * tanh(gm_pair * vd / tail_current);
        i1 = (tail_current - i_diff) / 2;
        i2 = (tail_current + i_diff) / 2;
        I(fb, vss) <+ c_fb * ddt(V(fb, vss));

        // mirror, its gate measured from the zero-current point of the diode line
        I(vin, mir) <+ i1;
        I(mir, vss) <+ mirror_gm * V(mir, vss) + c_mir * ddt(V(mir, vss));
        i4 = mirror_gm * V(mir, vss);

        // first-stage output
        I(vin, n1) <+ i2;
        I(n1, vss) <+ i4;
        I(n1, vss) <+ (V(n1, vss) - n1_bias) / r_n1 + c_n1 * ddt(V(n1, vss));

        // second stage
        // M6 only sinks, so its current is floored smoothly at zero and M7 alone lifts vg.
        i_m7 = m7_current + m7_conductance * (V(vin, vg) - m7_vsd);
        i_m6_linear = m7_current + gm_m6 * (V(n1, vss) - n1_bias) + m6_conductance * (V(vg, vss) - vg_bias);
        i_m6 = (i_m6_linear + sqrt(i_m6_linear * i_m6_linear + pow(m6_floor * m7_current, 2))) / 2;
        I(vin, vg) <+ i_m7;
        I(vg, vss) <+ i_m6 + c_vg * ddt(V(vg, vss));
        I(n1, vg) <+ m6_cgd * ddt(V(n1, vg));

        // supply rejection of the bias and the first stage, as currents set by vin alone
        I(vss, vg) <+ m7_supply_conductance * (V(vin, vss) - supply_bias) + m7_supply_capacitance * ddt(V(vin, vss));
        I(vss, n1) <+ n1_supply_conductance * (V(vin, vss) - supply_bias) + n1_supply_capacitance * ddt(V(vin, vss));

        // miller compensation
        I(n1, mid) <+ cc * ddt(V(n1, mid));
        I(mid, vg) <+ V(mid, vg) / rz;

        // pass device, ekv with body effect, dibl, mobility reduction and channel-length modulation
        vgs = V(vg, vout);
        vds = V(vin, vout);
        vsb = V(vout, vss);
        vt = pass_vt0 + pass_gamma * (sqrt(pass_phi + max(vsb, 0)) - sqrt(pass_phi)) - pass_dibl * vds;
        q_forward = softplus((vgs - vt) / (2 * pass_n * ut));
        q_reverse = softplus((vgs - vt - pass_n * vds) / (2 * pass_n * ut));
        i_pass = 2 * pass_n * pass_beta * ut * ut * (q_forward * q_forward - q_reverse * q_reverse)
                 * (1 + pass_lambda * vds) / (1 + pass_theta * 2 * pass_n * ut * q_forward);
        I(vin, vout) <+ i_pass;

        // gate charges, the channel's share following the forward charge
        I(vg, vout) <+ ddt(pass_cgs_weak * vgs + (pass_cgs_strong - pass_cgs_weak) * 2 * pass_n * ut * q_forward);
        I(vg, vin) <+ ddt(pass_cgd_weak * V(vg, vin) + (pass_cgd_strong - pass_cgd_weak) * 2 * pass_n * ut * q_forward);
        I(vg, vss) <+ ddt(pass_cgb * V(vg, vss));
    end
endmodule
