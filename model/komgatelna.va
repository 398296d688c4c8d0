`include "constants.vams"
`include "disciplines.vams"

// smooth 0 to 1 step, 96% of it within two widths either side of the centre
`define step(x, width) (0.5 * (1.0 + tanh((x) / (width))))

module komgatelna_model(rf_in, rf_out, sw_en, rep_en, strobe, code0, code1, code2, code3,
                        guard, pass, vdd, vss);
    inout rf_in, rf_out, sw_en, rep_en, strobe, code0, code1, code2, code3, guard, pass, vdd, vss;
    electrical rf_in, rf_out, sw_en, rep_en, strobe, code0, code1, code2, code3, guard, pass, vdd, vss;
    electrical lg_mid, pad, gate1, drain, filter, gate2, source;
    electrical age, error, strobe_age, held;

    branch (rf_in, lg_mid) lg_branch;

    // Defaults are the tt fit of model/fit.py on the extracted core (make model-sweep at 69e5731).
    // model_card.sp of each corner's run overrides them all.

    // INPUT NETWORK
    parameter real lg = 8.9e-09 from (0:inf);          // Lg model, Q resistance in series
    parameter real q_lg = 10 from (0:inf);
    parameter real f_q = 2.44e9 from (0:inf);          // frequency at which Lg has its Q
    parameter real c_in = 1.12e-12 from (0:inf);       // Cin with its wiring
    parameter real c_pad = 3.006e-15 from [0:inf);     // pad wiring to ground

    // LNA: M1 AND ITS LOAD
    parameter real gm = 0.04569 from (0:inf);
    parameter real a3 = -0.6784 from (-inf:inf);       // M1's cubic term, i = gm (v + a3 v^3)
    parameter real gds = 0.001823 from [0:inf);
    parameter real c_gs = 2.883e-13 from [0:inf);      // gate1 to ground: M1, switches, wiring
    parameter real c_gd = 4.908e-14 from [0:inf);      // M1's Cgd
    parameter real c_f = 5.05e-14 from [0:inf);        // Cf with its fringe
    parameter real c_d = 1.164e-13 from [0:inf);       // drain to ground: M1, RL, header, wiring
    parameter real r_l = 138 from (0:inf);             // RL and header
    parameter real r_b1 = 2.674e+04 from (0:inf);
    parameter real g_on1 = 8.076e-3 from [0:inf);      // closed bypass switch, gate1 to its line
    parameter real r_cmp = 1634 from (0:inf);          // comparator input filter on the drain
    parameter real c_cmp = 7.307e-13 from (0:inf);

    // BUFFER
    parameter real c_c2 = 6.888e-13 from (0:inf);      // Cc2 with its wiring
    parameter real c_g2 = 1.373e-13 from [0:inf);      // gate2 input capacitance, loaded
    parameter real r_b2 = 4.641e+04 from (0:inf);
    parameter real g_on2 = 1.846e-3 from [0:inf);      // closed bypass switch, gate2 to its line
    parameter real a_f = 0.7738 from (0:inf);          // follower gain, open output
    parameter real r_out = 36.01 from (0:inf);         // follower output resistance
    parameter real c_out = 0 from [0:inf);

    // STEADY STATE
    parameter real vb1 = 0.791 from (0:inf);           // final LNA gate bias
    parameter real vd = 1.263 from (0:inf);            // final drain
    parameter real vout = 0.37 from [0:inf);           // final output
    parameter real delta = 0.06174 from (0:inf);       // replica level above the final drain

    // SETTLING
    // The boost brings the gates near their bias only after t_lag, then the gate error falls with
    // tau_fast while the switches stay closed (the trise width w plus the bypass hold), and with
    // tau_slow once they open. The drain error at the strobe (t_strobe, 15 ns after sw_en) is
    // gm_rl vb1 exp(-(w + hold - t_lag)/tau_fast - (t_strobe - w - hold)/tau_slow), so
    // calibration passes from w_need = t_lag + (ln(gm_rl vb1 / delta) - (t_strobe - t_lag)
    // / tau_slow) / (1 / tau_fast - 1 / tau_slow) - hold. The needed code is the least code whose
    // width w_min + w_code / (16 - code) reaches w_need; above the code 15 width none passes.
    // This holds while w + hold exceeds t_lag and the drain error is well inside the headroom.
    // With t_lag = 0 the error falls from sw_en.
    parameter real gm_rl = 5.037 from (0:inf);         // drain error over gate error
    parameter real w_min = 1.033e-10 from [0:inf);     // trise width law against code
    parameter real w_code = 2.327e-08 from [0:inf);
    parameter real guard_scale = 0.32 from (0:inf);     // unit current with the guard over without
    parameter real guard_units = 6 from [0:inf);        // unit fingers that the guard adds
    parameter real hold = 4.696e-09 from [0:inf);      // bypass after trise falls
    parameter real tau_fast = 5.302e-10 from (0:inf); // while the switches are closed, after t_lag
    parameter real t_lag = 5.568e-09 from [0:inf);     // boost charging the gates
    parameter real tau_slow = 5.661e-08 from (0:inf); // drain error after the switches open
    parameter real t_track = 0.3e-9 from (0:inf);      // comparator decision after the strobe edge
    parameter real r_pass = 100 from (0:inf);

    real supply, threshold, on, rep_on, strobe_on, guard_on, code, width, closed, boosted, rate;
    real gate_error, drain_error, headroom, decide, track, rq, vg;

    analog begin
        supply = V(vdd, vss);
        threshold = 0.5 * supply;
        on = `step(V(sw_en, vss) - threshold, 0.05);
        rep_on = `step(V(rep_en, vss) - threshold, 0.05);
        strobe_on = `step(V(strobe, vss) - threshold, 0.05);
        guard_on = `step(V(guard, vss) - threshold, 0.05);
        code = `step(V(code0, vss) - threshold, 0.05) + 2 * `step(V(code1, vss) - threshold, 0.05)
             + 4 * `step(V(code2, vss) - threshold, 0.05) + 8 * `step(V(code3, vss) - threshold, 0.05);

        // INPUT NETWORK
        rq = 2 * `M_PI * f_q * lg / q_lg;
        V(lg_branch) <+ lg * ddt(I(lg_branch));
        I(lg_mid, pad) <+ V(lg_mid, pad) / rq;
        I(pad, vss) <+ c_pad * ddt(V(pad, vss));
        I(pad, gate1) <+ c_in * ddt(V(pad, gate1));

        // LNA
        // gate1, drain and gate2 carry the signal only; the bias and its settling are states below
        vg = V(gate1, vss);
        I(gate1, vss) <+ V(gate1, vss) / r_b1 + c_gs * ddt(V(gate1, vss));
        I(gate1, drain) <+ (c_gd + c_f) * ddt(V(gate1, drain));
        I(drain, vss) <+ on * gm * (vg + a3 * vg * vg * vg);
        I(drain, vss) <+ (gds + 1 / r_l) * V(drain, vss) + c_d * ddt(V(drain, vss));
        I(drain, filter) <+ V(drain, filter) / r_cmp;
        I(filter, vss) <+ c_cmp * ddt(V(filter, vss));

        // BUFFER
        I(drain, gate2) <+ c_c2 * ddt(V(drain, gate2));
        I(gate2, vss) <+ V(gate2, vss) / r_b2 + c_g2 * ddt(V(gate2, vss));

        // WAKE-UP CLOCK, IN NS
        // runs while sw_en is high and falls back to zero within a few ns after it. The small
        // leak gives it an operating point with sw_en high (10 us, long settled).
        I(age, vss) <+ 1e-9 * ddt(V(age, vss)) - on + (1 - on + 1e-4) * V(age, vss);

        // TRISE FROM THE DAC LAW, THEN THE BYPASS HOLD
        // the DAC conducts 16 - code units, and guard_scale (16 - code + guard_units) with the guard
        width = w_min + w_code / ((16 - code) * (1 - guard_on)
                + guard_scale * (16 - code + guard_units) * guard_on);
        closed = on * `step((width + hold) * 1e9 - V(age, vss), 0.05);

        // the closed switches tie the gates to their lines, which shunts the signal
        I(gate1, vss) <+ closed * g_on1 * V(gate1, vss);
        I(gate2, vss) <+ closed * g_on2 * V(gate2, vss);

        // GATE ERROR
        // normalised to the full bias, 1 when off: held through the boost lag, fast while the
        // switches are closed, slow after them, and back to 1 at the slow rate while sw_en is low
        if (t_lag > 0)
            boosted = `step(V(age, vss) - t_lag * 1e9, 0.05);
        else
            boosted = 1;
        rate = closed * boosted / tau_fast + (1 - closed) / tau_slow;
        I(error, vss) <+ 1e-9 * ddt(V(error, vss)) + 1e-9 * (on * rate * V(error, vss)
                         - (1 - on) * (1 - V(error, vss)) / tau_slow);
        gate_error = vb1 * V(error, vss);
        headroom = max(supply - vd, 1e-3);
        drain_error = headroom * tanh(gm_rl * gate_error / headroom);

        // OUTPUT
        V(source, vss) <+ a_f * V(gate2, vss) + on * (vout + a_f * drain_error);
        I(source, rf_out) <+ V(source, rf_out) / r_out;
        I(rf_out, vss) <+ c_out * ddt(V(rf_out, vss));

        // COMPARATOR, HELD ON STROBE
        // tracks the decision for t_track after strobe rises, then holds it until the next strobe
        I(strobe_age, vss) <+ 1e-9 * ddt(V(strobe_age, vss)) - strobe_on
                              + (1 - strobe_on + 1e-4) * V(strobe_age, vss);
        track = strobe_on * `step(t_track * 1e9 - V(strobe_age, vss), 0.02);
        decide = rep_on * on * `step(delta - drain_error, 1e-3);
        I(held, vss) <+ 1e-12 * ddt(V(held, vss)) + 1e-12 * V(held, vss)
                        + 0.1 * track * (V(held, vss) - decide);
        I(pass, vss) <+ (V(pass, vss) - supply * `step(V(held, vss) - 0.5, 0.05)) / r_pass;
    end
endmodule
