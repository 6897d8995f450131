// ================================================================================================
// models/iris_upmix.va -- complex-envelope model of the mixer, detector and comparators
// ================================================================================================
// Envelope convention (iris/model_params.py): the voltage across the 100 ohm load
//     v(outp) - v(outn) = Re{ A(t) exp(j w_LO t) },   A = a_re + j a_im, volts peak.
//
//     A     = M(mute) [ g_i f(x_i) + g_q f(x_q) + L ]
//     f(x)  = x + k3 x^3 + k5 x^5                               (the IF -> current nonlinearity)
//     L     = l0 + code_i' d_i + code_q' d_q                    (LO leakage at the load)
//     code' = sum_k w_k b_k                                     (each DAC's bit weights, LSB)
//     M     = 1 while unmuted, `mute` (complex) while muted.  Muting switches the LO buffers' tails
//             off, so every term of the envelope (signal and IF-referred offset alike) converts
//             with the same ratio; with the IF at zero (calibration) only L is left.
//
//     tau_det d(v_det)/dt + v_det = Re{ conj(h) A } + o          (detector, first order)
//     tau_az  d(s)/dt = az (v_det - s)                           (auto-zero: track while az is high,
//                                                                  hold while it is low)
//     v_cmp = v_det - s + c                                      (comparator input, trip offset c)
//
// The comparator's decision (v_cmp > 0) is an adc_bridge with its threshold at zero in the deck,
// sampled by the logic (rtl/iris_cal.sv) at its decision edge: a positive v_cmp means the residual
// is positive and the code steps down. Comparator noise is a seeded source in the deck (trrandom in
// series with each comparator input); this model is noiseless. Continuous time only: the logic
// inputs pass through smooth thresholds at vdd/2, no event functions.
//
// Ports
//   x_ip x_in x_qp x_qn   IF at the pads, differential volts (x_i = v(x_ip) - v(x_in))
//   bi0..bi6 bq0..bq6     code bits (two's complement, bit 6 the sign) as logic voltages, 0..vdd
//   mute az               the logic's mute and auto-zero, logic voltages
//   a_re a_im             the envelope A, volts to ground
//   det_i det_q           detector outputs v_det, volts to ground
//   cmp_i cmp_q           comparator inputs v_cmp, volts to ground

`include "constants.vams"
`include "disciplines.vams"

// logic level -> 0..1, a smooth step at vdd/2 (vsw = 10 mV: 0 and vdd read 0 and 1 to 1e-26)
`define LOGIC(v) (0.5 * (1.0 + tanh(((v) - 0.5 * vdd) / vsw)))

module iris_upmix(x_ip, x_in, x_qp, x_qn,
                  bi0, bi1, bi2, bi3, bi4, bi5, bi6,
                  bq0, bq1, bq2, bq3, bq4, bq5, bq6,
                  mute, az, a_re, a_im, det_i, det_q, cmp_i, cmp_q);
    inout x_ip, x_in, x_qp, x_qn;
    inout bi0, bi1, bi2, bi3, bi4, bi5, bi6;
    inout bq0, bq1, bq2, bq3, bq4, bq5, bq6;
    inout mute, az, a_re, a_im, det_i, det_q, cmp_i, cmp_q;
    electrical x_ip, x_in, x_qp, x_qn;
    electrical bi0, bi1, bi2, bi3, bi4, bi5, bi6;
    electrical bq0, bq1, bq2, bq3, bq4, bq5, bq6;
    electrical mute, az, a_re, a_im, det_i, det_q, cmp_i, cmp_q;
    electrical sdi, sdq;     // detector states v_det
    electrical szi, szq;     // auto-zero stores s

    // ---- signal path: core_cg (small-signal gain of each channel at IF 100 MHz) ------------------
    parameter real g_i_re = 0.0;        // I channel's complex gain, envelope V per IF V   [core_cg]
    parameter real g_i_im = 0.0;
    parameter real g_q_re = 0.0;        // Q channel's complex gain                        [core_cg]
    parameter real g_q_im = 0.0;
    // ---- nonlinearity: aux (two-tone and compression runs of the core), 1/V^2 and 1/V^4 ----------
    parameter real k3 = 0.0;            // [aux]
    parameter real k5 = 0.0;            // [aux]
    // ---- leakage at the load: top / core_offset with codes (0,0) and per LSB of each DAC ---------
    parameter real l0_re = 0.0;         // code (0,0), unmuted, envelope V                 [core_offset]
    parameter real l0_im = 0.0;
    parameter real d_i_re = 0.0;        // I DAC, envelope V per LSB                       [dac, core_offset]
    parameter real d_i_im = 0.0;
    parameter real d_q_re = 0.0;        // Q DAC, envelope V per LSB                       [dac, core_offset]
    parameter real d_q_im = 0.0;
    // DAC bit weights in LSB, b0..b6 (b6 the sign: -64 for an ideal DAC)                 [dac]
    parameter real w_i0 = 1.0;
    parameter real w_i1 = 2.0;
    parameter real w_i2 = 4.0;
    parameter real w_i3 = 8.0;
    parameter real w_i4 = 16.0;
    parameter real w_i5 = 32.0;
    parameter real w_i6 = -64.0;
    parameter real w_q0 = 1.0;
    parameter real w_q1 = 2.0;
    parameter real w_q2 = 4.0;
    parameter real w_q3 = 8.0;
    parameter real w_q4 = 16.0;
    parameter real w_q5 = 32.0;
    parameter real w_q6 = -64.0;
    // muted over unmuted envelope for the same offset (second review S1)                 [mute]
    parameter real mute_re = 0.0;
    parameter real mute_im = 0.0;
    // ---- detector: v_det = Re{conj(h) A} + o, first order with tau_det ---------------------------
    parameter real h_i_re = 0.0;        // V at the I detector output per envelope volt    [det_axis]
    parameter real h_i_im = 0.0;
    parameter real h_q_re = 0.0;        //                                                 [det_axis]
    parameter real h_q_im = 0.0;
    parameter real o_i = 0.0;           // detector output offsets, V                      [det_axis]
    parameter real o_q = 0.0;
    parameter real tau_det = 4e-9 from (0:inf);   // s                                      [detstep]
    // ---- comparators, referred to their inputs -------------------------------------------------
    parameter real c_i = 0.0;           // trip point left after auto-zero, V (second review S2) [cmp_offset]
    parameter real c_q = 0.0;
    parameter real tau_az = 0.5e-9 from (0:inf);  // the store's tracking time constant while az is high
                                                  // (the plan: 8 cycles of az hold many tau_az)
    parameter real t_hold = 1.0 from (0:inf);     // droop time constant while holding, s (none in effect)
    // ---- logic levels --------------------------------------------------------------------------
    parameter real vdd = 1.2 from (0:inf);        // logic rail; thresholds at vdd/2 (the bridges' rail)
    parameter real vsw = 0.01 from (0:inf);       // width of the smooth threshold, V

    real x_i, x_q, f_i, f_q, ci, cq, m;
    real l_re, l_im, u_re, u_im, mr, mi, ar, ai, azb;

    analog begin
        x_i = V(x_ip, x_in);
        x_q = V(x_qp, x_qn);
        f_i = x_i * (1.0 + x_i * x_i * (k3 + k5 * x_i * x_i));
        f_q = x_q * (1.0 + x_q * x_q * (k3 + k5 * x_q * x_q));

        ci = w_i0 * `LOGIC(V(bi0)) + w_i1 * `LOGIC(V(bi1)) + w_i2 * `LOGIC(V(bi2))
           + w_i3 * `LOGIC(V(bi3)) + w_i4 * `LOGIC(V(bi4)) + w_i5 * `LOGIC(V(bi5))
           + w_i6 * `LOGIC(V(bi6));
        cq = w_q0 * `LOGIC(V(bq0)) + w_q1 * `LOGIC(V(bq1)) + w_q2 * `LOGIC(V(bq2))
           + w_q3 * `LOGIC(V(bq3)) + w_q4 * `LOGIC(V(bq4)) + w_q5 * `LOGIC(V(bq5))
           + w_q6 * `LOGIC(V(bq6));

        // L = l0 + code_i' d_i + code_q' d_q
        l_re = l0_re + ci * d_i_re + cq * d_q_re;
        l_im = l0_im + ci * d_i_im + cq * d_q_im;
        // unmuted envelope: g_i f(x_i) + g_q f(x_q) + L
        u_re = g_i_re * f_i + g_q_re * f_q + l_re;
        u_im = g_i_im * f_i + g_q_im * f_q + l_im;
        // M = (1 - m) + m mute
        m  = `LOGIC(V(mute));
        mr = 1.0 - m + m * mute_re;
        mi = m * mute_im;
        ar = mr * u_re - mi * u_im;
        ai = mr * u_im + mi * u_re;
        V(a_re) <+ ar;
        V(a_im) <+ ai;

        // detectors: tau_det dv/dt + v = Re{conj(h) A} + o = h_re a_re + h_im a_im + o
        I(sdi) <+ V(sdi) - (h_i_re * ar + h_i_im * ai + o_i);
        I(sdi) <+ ddt(tau_det * V(sdi));
        I(sdq) <+ V(sdq) - (h_q_re * ar + h_q_im * ai + o_q);
        I(sdq) <+ ddt(tau_det * V(sdq));
        V(det_i) <+ V(sdi);
        V(det_q) <+ V(sdq);

        // auto-zero stores: tau_az ds/dt = az (v_det - s), a droop of t_hold while holding
        azb = `LOGIC(V(az));
        I(szi) <+ ddt(tau_az * V(szi)) + azb * (V(szi) - V(sdi)) + (tau_az / t_hold) * V(szi);
        I(szq) <+ ddt(tau_az * V(szq)) + azb * (V(szq) - V(sdq)) + (tau_az / t_hold) * V(szq);

        // comparator inputs: v_det - s + c
        V(cmp_i) <+ V(sdi) - V(szi) + c_i;
        V(cmp_q) <+ V(sdq) - V(szq) + c_q;
    end
endmodule
