// Wader-Quad envelope model: two LC oscillators locked in quadrature by
// phase-shifted coupling pairs. The state is each tank's voltage phasor in a
// frame turning at f_ref, so a run of microseconds takes a few hundred steps.
// Each tank follows
//   dV/dt = j(w0 - w_ref) V + (Geff(|V|) - G) V / 2C + s m Geff(|V_o|) e^(j phi) V_o / 2C
// with s = +1 for I (driven by Q) and -1 for Q (driven by I inverted), which is
// Adler's equation for two mutually injected tanks with the amplitude kept.
// Geff(A) = ga tanh(ga A / imax) / (ga A / imax), and w0 = 1 / sqrt(L C(A)),
// where the core's capacitance moves with its swing. The phase trim's rise of
// a pair's coupling current moves that pair's m and phi, each linearly.

`include "disciplines.vams"
`include "constants.vams"

module wq_osc(en, vtune, ai, aq, qerr, freq);
    inout en, vtune, ai, aq, qerr, freq;
    electrical en, vtune, ai, aq, qerr, freq;
    electrical xi, yi, xq, yq, bias;

    // Defaults are the model bench's parameters at the typical corner.

    // tank capacitance, differential, at code 3 and vtune 0.6 V, in operation
    parameter real c_i = 1.618p from (0:inf);
    parameter real c_q = 1.617p from (0:inf);
    parameter real c_lsb = 43.4f;
    parameter real cv1 = 276f;
    parameter real cv2 = 419f;
    parameter real cv3 = -11.1f;
    parameter real l_tank = 2.512n from (0:inf);
    parameter integer code = 3 from [0:7];

    // Swing-dependent capacitance: c_i and c_q hold at a_ref, with the slope
    // cs there, quadratic in the amplitude.
    parameter real a_ref_i = 0.888 from (0:inf);
    parameter real a_ref_q = 0.876 from (0:inf);
    parameter real cs_i = 40.3f;
    parameter real cs_q = 39.1f;

    // tank loss, small-signal active conductance and its current limit
    parameter real g_i = 2.768m from (0:inf);
    parameter real g_q = 2.768m from (0:inf);
    parameter real ga_i = 4.730m from (0:inf);
    parameter real ga_q = 4.730m from (0:inf);
    parameter real imax_i = 2.043m from (0:inf);
    parameter real imax_q = 2.052m from (0:inf);

    // coupling strength and phase lead, degrees
    parameter real m_i = 0.542 from (0:inf);
    parameter real m_q = 0.534 from (0:inf);
    parameter real phi_i = 26.3;
    parameter real phi_q = 25.1;

    // imposed capacitance rise of each tank, relative
    parameter real imb_i = 0.0;
    parameter real imb_q = 0.0;

    // Phase trim: the rise of each coupling pair's current over its code-0
    // value, which the model bench reads from the trim DAC's dc sweep. The
    // pair's m and its phase lead (degrees) follow the rise with these slopes.
    parameter real couple_rise_i = 0.0 from (-1:inf);
    parameter real couple_rise_q = 0.0 from (-1:inf);
    parameter real couple_m_slope = 0.80;
    parameter real couple_phi_slope = 15.8;

    // bias enable and start-up
    parameter real en_th = 0.6;
    // about 9 ns to 95%, as the bias line settles in the wake bench
    parameter real tau_bias = 3n from (0:inf);
    parameter real a_seed = 1m from (0:inf);
    parameter real f_ref = 2.4436G from (0:inf);

    real w_ref, d, c_shift, ci, cq, wi, wq, cphi_i, sphi_i, cphi_q, sphi_q, mi, mq;
    real b, gm_scale, on, ami, amq, gi_eff, gq_eff, gio_eff, gqo_eff;
    real vxi, vyi, vxq, vyq;
    real dxi, dyi, dxq, dyq, seed;
    real phase, error, fi;

    // tanh(u)/u, the describing function's shape
    analog function real tanhc;
        input u;
        real u;
        begin
            if (u < 1e-4)
                tanhc = 1.0 - u * u / 3.0;
            else
                tanhc = tanh(u) / u;
        end
    endfunction

    analog begin
        w_ref = 2.0 * `M_PI * f_ref;

        // coupling of each pair, with its trim
        mi = m_i * (1.0 + couple_m_slope * couple_rise_i);
        mq = m_q * (1.0 + couple_m_slope * couple_rise_q);
        cphi_i = cos((phi_i + couple_phi_slope * couple_rise_i) * `M_PI / 180.0);
        sphi_i = sin((phi_i + couple_phi_slope * couple_rise_i) * `M_PI / 180.0);
        cphi_q = cos((phi_q + couple_phi_slope * couple_rise_q) * `M_PI / 180.0);
        sphi_q = sin((phi_q + couple_phi_slope * couple_rise_q) * `M_PI / 180.0);

        // bias: tail current fraction, first order after en
        on = 0.5 * (1.0 + tanh((V(en) - en_th) / 0.02));
        I(bias) <+ tau_bias * ddt(V(bias)) + V(bias) - on;
        b = 0.5 * (V(bias) + sqrt(V(bias) * V(bias) + 1e-8));
        gm_scale = sqrt(b + 1e-6);

        vxi = V(xi);
        vyi = V(yi);
        vxq = V(xq);
        vyq = V(yq);
        ami = sqrt(vxi * vxi + vyi * vyi + 1e-18);
        amq = sqrt(vxq * vxq + vyq * vyq + 1e-18);

        // tank capacitance over code, vtune and swing
        d = V(vtune) - 0.6;
        c_shift = c_lsb * (code - 3) + cv1 * d + cv2 * d * d + cv3 * d * d * d;
        ci = (c_i + c_shift + cs_i * (ami * ami - a_ref_i * a_ref_i) / (2.0 * a_ref_i)) * (1.0 + imb_i);
        cq = (c_q + c_shift + cs_q * (amq * amq - a_ref_q * a_ref_q) / (2.0 * a_ref_q)) * (1.0 + imb_q);
        wi = 1.0 / sqrt(l_tank * ci);
        wq = 1.0 / sqrt(l_tank * cq);

        // Active conductance: gm goes as the gm_scale of the tail current, the
        // limit as the current itself.
        gi_eff = ga_i * gm_scale * tanhc(ga_i * gm_scale * ami / (imax_i * b + 1e-12));
        gq_eff = ga_q * gm_scale * tanhc(ga_q * gm_scale * amq / (imax_q * b + 1e-12));
        // each half's coupling pair, driven by the other tank
        gio_eff = ga_i * gm_scale * tanhc(ga_i * gm_scale * amq / (imax_i * b + 1e-12));
        gqo_eff = ga_q * gm_scale * tanhc(ga_q * gm_scale * ami / (imax_q * b + 1e-12));

        // A seed of a_seed on I while the bias is off stands for the benches'
        // 1 mV kick, so the tanks never sit at exactly zero.
        seed = (1.0 - b) * a_seed * g_i / (2.0 * ci);

        dxi = -(wi - w_ref) * vyi + (gi_eff - g_i) * vxi / (2.0 * ci)
            + mi * gio_eff * (vxq * cphi_i - vyq * sphi_i) / (2.0 * ci) + seed;
        dyi = (wi - w_ref) * vxi + (gi_eff - g_i) * vyi / (2.0 * ci)
            + mi * gio_eff * (vxq * sphi_i + vyq * cphi_i) / (2.0 * ci);
        dxq = -(wq - w_ref) * vyq + (gq_eff - g_q) * vxq / (2.0 * cq)
            - mq * gqo_eff * (vxi * cphi_q - vyi * sphi_q) / (2.0 * cq);
        dyq = (wq - w_ref) * vxq + (gq_eff - g_q) * vyq / (2.0 * cq)
            - mq * gqo_eff * (vxi * sphi_q + vyi * cphi_q) / (2.0 * cq);

        // states in volts, rates scaled to volts a nanosecond
        I(xi) <+ 1e-9 * ddt(V(xi)) - 1e-9 * dxi;
        I(yi) <+ 1e-9 * ddt(V(yi)) - 1e-9 * dyi;
        I(xq) <+ 1e-9 * ddt(V(xq)) - 1e-9 * dxq;
        I(yq) <+ 1e-9 * ddt(V(yq)) - 1e-9 * dyq;

        // I leads Q by 90 degrees plus the error
        phase = atan2(vyi * vxq - vxi * vyq, vxi * vxq + vyi * vyq) * 180.0 / `M_PI;
        error = phase - 90.0;
        if (error < -180.0)
            error = error + 360.0;

        fi = (w_ref + (vxi * dyi - vyi * dxi) / (ami * ami)) / (2.0 * `M_PI);

        V(ai) <+ ami;
        V(aq) <+ amq;
        V(qerr) <+ error;
        V(freq) <+ fi * 1e-9;
    end
endmodule
