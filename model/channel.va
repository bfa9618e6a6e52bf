// Behavioural model of the two-range channel: charge amplifier, pole-zero-cancelled CR-RC2 shaper, differential buffer
`include "disciplines.vams"
`include "constants.vams"

module channel_model(in, tp, outp, outn);
    inout in, tp;
    output outp, outn;
    electrical in, tp, outp, outn;

    // stage outputs as nodes of unit conductance; each *_rate node is tau times the derivative of its partner
    electrical csa, csa_out, cr_state, cr_rate, cr_accel, cr, cr_amp, cr_amp_rate, lp, lp_rate, lp_amp, diff, diff_rate;

    // pins held static in the channel; the peaking time is 0.5 us x (1 + pk0 + 2 pk1)
    parameter integer range_high = 0 from [0:1];
    parameter integer cal_on = 0 from [0:1];
    parameter integer pk0 = 1 from [0:1];
    parameter integer pk1 = 0 from [0:1];

    // charge amplifier
    parameter real a0 = 1e4 from (1:inf);
    parameter real f_unity = 300e6 from (0:inf);
    parameter real cf_low = 2e-12 from (0:inf);
    parameter real rf_low = 106e6 from (0:inf);
    parameter real cf_high = 8e-12 from (0:inf);
    parameter real rf_high = 26.5e6 from (0:inf);
    parameter real c_inject = 1e-12 from [0:inf);

    // share of the loaded core's step that settles with tau_settle, in each range
    parameter real settle_low = 0 from [0:1];
    parameter real tau_settle_low = 50e-9 from (0:inf);
    parameter real settle_high = 0 from [0:1];
    parameter real tau_settle_high = 50e-9 from (0:inf);

    // shaper stage 1: the network's gain k cf / Ca' in each range, then Ra Ca', Ra's lag and the amplifier per setting
    parameter real gain_cr_low = 17.7;
    parameter real gain_cr_high = 17.7;
    parameter real tau_cr_050 = 0.13e-6 from (0:inf);
    parameter real tau_cr_100 = 0.39e-6 from (0:inf);
    parameter real tau_cr_150 = 0.65e-6 from (0:inf);
    parameter real tau_cr_200 = 0.91e-6 from (0:inf);
    parameter real tau_ra_050 = 0 from [0:inf);
    parameter real tau_ra_100 = 0 from [0:inf);
    parameter real tau_ra_150 = 0 from [0:inf);
    parameter real tau_ra_200 = 0 from [0:inf);
    parameter real tau_cr_amp_050 = 15e-9 from (0:inf);
    parameter real tau_cr_amp_100 = 15e-9 from (0:inf);
    parameter real tau_cr_amp_150 = 15e-9 from (0:inf);
    parameter real tau_cr_amp_200 = 15e-9 from (0:inf);
    parameter real q_cr_amp_050 = 0.4 from (0:inf);
    parameter real q_cr_amp_100 = 0.4 from (0:inf);
    parameter real q_cr_amp_150 = 0.4 from (0:inf);
    parameter real q_cr_amp_200 = 0.4 from (0:inf);

    // shaper stage 2: two poles, then its amplifier's pole, per setting
    parameter real gain_lp = 2.06;
    parameter real tau_lp_050 = 0.13e-6 from (0:inf);
    parameter real tau_lp_100 = 0.39e-6 from (0:inf);
    parameter real tau_lp_150 = 0.65e-6 from (0:inf);
    parameter real tau_lp_200 = 0.91e-6 from (0:inf);
    parameter real q_lp_050 = 0.5 from (0:inf);
    parameter real q_lp_100 = 0.5 from (0:inf);
    parameter real q_lp_150 = 0.5 from (0:inf);
    parameter real q_lp_200 = 0.5 from (0:inf);
    parameter real tau_lp_amp_050 = 3e-9 from (0:inf);
    parameter real tau_lp_amp_100 = 3e-9 from (0:inf);
    parameter real tau_lp_amp_150 = 3e-9 from (0:inf);
    parameter real tau_lp_amp_200 = 3e-9 from (0:inf);

    // buffer, differential gain and two poles, with the shunt capacitors in and at 0.5 us out
    parameter real gain_buffer = 2;
    parameter real tau_buffer = 50e-9 from (0:inf);
    parameter real q_buffer = 0.35 from (0:inf);
    parameter real tau_buffer_050 = 30e-9 from (0:inf);
    parameter real q_buffer_050 = 0.58 from (0:inf);
    parameter real out_cm = 1.5;

    integer setting;
    real cf, rf, settle, tau_settle, tau_amp, gain_cr, tau_cr, ratio, tau_cr_amp, q_cr_amp, tau_lp, q_lp, tau_lp_amp, buffer_tau, buffer_q;

    analog begin
        cf = range_high ? cf_high : cf_low;
        rf = range_high ? rf_high : rf_low;
        settle = range_high ? settle_high : settle_low;
        tau_settle = range_high ? tau_settle_high : tau_settle_low;
        gain_cr = range_high ? gain_cr_high : gain_cr_low;
        tau_amp = a0 / (2 * `M_PI * f_unity);

        // peaking setting
        setting = pk0 + 2 * pk1;
        if (setting == 0) begin
            tau_cr = tau_cr_050;
            ratio = tau_ra_050 / tau_cr_050;
            tau_cr_amp = tau_cr_amp_050;
            q_cr_amp = q_cr_amp_050;
            tau_lp = tau_lp_050;
            q_lp = q_lp_050;
            tau_lp_amp = tau_lp_amp_050;
        end else if (setting == 1) begin
            tau_cr = tau_cr_100;
            ratio = tau_ra_100 / tau_cr_100;
            tau_cr_amp = tau_cr_amp_100;
            q_cr_amp = q_cr_amp_100;
            tau_lp = tau_lp_100;
            q_lp = q_lp_100;
            tau_lp_amp = tau_lp_amp_100;
        end else if (setting == 2) begin
            tau_cr = tau_cr_150;
            ratio = tau_ra_150 / tau_cr_150;
            tau_cr_amp = tau_cr_amp_150;
            q_cr_amp = q_cr_amp_150;
            tau_lp = tau_lp_150;
            q_lp = q_lp_150;
            tau_lp_amp = tau_lp_amp_150;
        end else begin
            tau_cr = tau_cr_200;
            ratio = tau_ra_200 / tau_cr_200;
            tau_cr_amp = tau_cr_amp_200;
            q_cr_amp = q_cr_amp_200;
            tau_lp = tau_lp_200;
            q_lp = q_lp_200;
            tau_lp_amp = tau_lp_amp_200;
        end
        buffer_tau = setting == 0 ? tau_buffer_050 : tau_buffer;
        buffer_q = setting == 0 ? q_buffer_050 : q_buffer;

        // input node, with the test pulse through c_inject
        I(in) <+ cf * ddt(V(in) - V(csa)) + (V(in) - V(csa)) / rf;
        I(in) <+ -cal_on * c_inject * ddt(V(tp));
        I(tp) <+ cal_on * c_inject * ddt(V(tp) - V(in));

        // charge amplifier: tau_amp d(csa)/dt + csa = -a0 in
        I(csa) <+ V(csa) + tau_amp * ddt(V(csa)) + a0 * V(in);

        // settling of the loaded output: csa_out = (1 + s (1 - settle) tau_settle) / (1 + s tau_settle) csa
        I(csa_out) <+ V(csa_out) + tau_settle * ddt(V(csa_out)) - V(csa) - (1 - settle) * tau_settle * ddt(V(csa));

        // Stage 1 takes the network's current k (cf d/dt + 1/rf) csa_out, so its zero sits on the core's own
        // feedback pole and the tail cancels, as the replica does on chip. Only gain_cr = k cf / Ca' is fitted,
        // because the shaper's AC reads it well, while the network's zero near 550 Hz lies in an rhigh line
        // that no lumped fit reads.
        // Ra lags by lag = 1 + s tau_ra + 0.3 (s tau_ra)^2 from its body capacitance, so
        // cr = -gain_cr (s tau_cr + tau_cr / (rf cf)) lag / (1 + s tau_cr lag) csa_out, written below in states
        // with ratio = tau_ra / tau_cr.
        I(cr_state) <+ V(cr_state) + V(cr_rate) + ratio * V(cr_accel) + 0.3 * ratio * ratio * tau_cr * ddt(V(cr_accel))
                       - gain_cr * tau_cr * (ddt(V(csa_out)) + V(csa_out) / (rf * cf));
        I(cr_rate) <+ V(cr_rate) - tau_cr * ddt(V(cr_state));
        I(cr_accel) <+ V(cr_accel) - tau_cr * ddt(V(cr_rate));
        I(cr) <+ V(cr) + V(cr_state) + ratio * V(cr_rate) + 0.3 * ratio * ratio * V(cr_accel);

        // stage 1's amplifier, closed loop
        I(cr_amp) <+ tau_cr_amp * ddt(V(cr_amp)) - V(cr_amp_rate);
        I(cr_amp_rate) <+ tau_cr_amp * ddt(V(cr_amp_rate)) + V(cr_amp) + V(cr_amp_rate) / q_cr_amp - V(cr);

        // two-pole stage: tau_lp^2 lp'' + (tau_lp / q_lp) lp' + lp = -gain_lp cr_amp
        I(lp) <+ tau_lp * ddt(V(lp)) - V(lp_rate);
        I(lp_rate) <+ tau_lp * ddt(V(lp_rate)) + V(lp) + V(lp_rate) / q_lp + gain_lp * V(cr_amp);
        I(lp_amp) <+ V(lp_amp) + tau_lp_amp * ddt(V(lp_amp)) - V(lp);

        // buffer: buffer_tau^2 diff'' + (buffer_tau / buffer_q) diff' + diff = gain_buffer lp_amp
        I(diff) <+ buffer_tau * ddt(V(diff)) - V(diff_rate);
        I(diff_rate) <+ buffer_tau * ddt(V(diff_rate)) + V(diff) + V(diff_rate) / buffer_q - gain_buffer * V(lp_amp);
        V(outp) <+ out_cm + V(diff) / 2;
        V(outn) <+ out_cm - V(diff) / 2;
    end
endmodule
