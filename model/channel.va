// Behavioural model of the two-range channel: charge amplifier, CR-RC2 shaper, differential buffer
`include "disciplines.vams"
`include "constants.vams"

module channel_model(in, tp, outp, outn);
    inout in, tp;
    output outp, outn;
    electrical in, tp, outp, outn;

    // stage outputs as nodes of unit conductance; each *_rate node is tau times the derivative of its partner
    electrical csa, cr, cr_amp, cr_amp_rate, lp, lp_rate, lp_amp, diff, diff_rate;

    // pins held static in the channel
    parameter integer range_high = 0 from [0:1];
    parameter integer cal_on = 0 from [0:1];

    // charge amplifier
    parameter real a0 = 1e4 from (1:inf);
    parameter real f_unity = 300e6 from (0:inf);
    parameter real cf_low = 2e-12 from (0:inf);
    parameter real rf_low = 106e6 from (0:inf);
    parameter real cf_high = 8e-12 from (0:inf);
    parameter real rf_high = 26.5e6 from (0:inf);
    parameter real c_inject = 1e-12 from [0:inf);

    // shaper stage 1: CR, then its amplifier's closed loop
    parameter real gain_cr = 14;
    parameter real tau_cr = 0.389e-6 from (0:inf);
    parameter real tau_cr_amp = 15e-9 from (0:inf);
    parameter real q_cr_amp = 0.5 from (0:inf);

    // shaper stage 2: two poles, then its amplifier's pole
    parameter real gain_lp = 2.7;
    parameter real tau_lp = 0.389e-6 from (0:inf);
    parameter real q_lp = 0.5 from (0:inf);
    parameter real tau_lp_amp = 3e-9 from (0:inf);

    // buffer, differential gain and two poles
    parameter real gain_buffer = 2;
    parameter real tau_buffer = 50e-9 from (0:inf);
    parameter real q_buffer = 0.35 from (0:inf);
    parameter real out_cm = 1.5;

    real cf, rf, tau_amp;

    analog begin
        cf = range_high ? cf_high : cf_low;
        rf = range_high ? rf_high : rf_low;
        tau_amp = a0 / (2 * `M_PI * f_unity);

        // input node, with the test pulse through c_inject
        I(in) <+ cf * ddt(V(in) - V(csa)) + (V(in) - V(csa)) / rf;
        I(in) <+ -cal_on * c_inject * ddt(V(tp));
        I(tp) <+ cal_on * c_inject * ddt(V(tp) - V(in));

        // charge amplifier: tau_amp d(csa)/dt + csa = -a0 in
        I(csa) <+ V(csa) + tau_amp * ddt(V(csa)) + a0 * V(in);

        // CR stage: tau_cr d(cr)/dt + cr = -gain_cr tau_cr d(csa)/dt
        I(cr) <+ V(cr) + tau_cr * ddt(V(cr)) + gain_cr * tau_cr * ddt(V(csa));
        I(cr_amp) <+ tau_cr_amp * ddt(V(cr_amp)) - V(cr_amp_rate);
        I(cr_amp_rate) <+ tau_cr_amp * ddt(V(cr_amp_rate)) + V(cr_amp) + V(cr_amp_rate) / q_cr_amp - V(cr);

        // two-pole stage: tau_lp^2 lp'' + (tau_lp / q_lp) lp' + lp = -gain_lp cr_amp
        I(lp) <+ tau_lp * ddt(V(lp)) - V(lp_rate);
        I(lp_rate) <+ tau_lp * ddt(V(lp_rate)) + V(lp) + V(lp_rate) / q_lp + gain_lp * V(cr_amp);
        I(lp_amp) <+ V(lp_amp) + tau_lp_amp * ddt(V(lp_amp)) - V(lp);

        // buffer: tau_buffer^2 diff'' + (tau_buffer / q_buffer) diff' + diff = gain_buffer lp_amp
        I(diff) <+ tau_buffer * ddt(V(diff)) - V(diff_rate);
        I(diff_rate) <+ tau_buffer * ddt(V(diff_rate)) + V(diff) + V(diff_rate) / q_buffer - gain_buffer * V(lp_amp);
        V(outp) <+ out_cm + V(diff) / 2;
        V(outn) <+ out_cm - V(diff) / 2;
    end
endmodule
