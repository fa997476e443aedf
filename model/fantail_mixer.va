// ---------------------------------------------------------------------------
// fantail_mixer.va  Behavioural model of the Fantail mixer
// ---------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module fantail_mixer(rf_p, rf_n, lo_p, lo_n, if_p, if_n, vcm, vgate, ibias,
                     trim5, trim4, trim3, trim2, trim1, trim0, trim_sign, enable, vdd, vss);
    inout rf_p, rf_n, lo_p, lo_n, if_p, if_n, vcm, vgate, ibias;
    inout trim5, trim4, trim3, trim2, trim1, trim0, trim_sign, enable, vdd, vss;
    electrical rf_p, rf_n, lo_p, lo_n, if_p, if_n, vcm, vgate, ibias;
    electrical trim5, trim4, trim3, trim2, trim1, trim0, trim_sign, enable, vdd, vss;
    electrical base;
    branch (if_p, vss) out_p;
    branch (if_n, vss) out_n;

    // ------------------------------------------------------------- parameters
    // conversion
    parameter real a1     = 40      from (0:inf);      // IF volts per volt of commutated RF
    parameter real g1     = 0;                         // gain change, first order in d (1/V)
    parameter real g2     = 0;                         // gain change, second order in d (1/V^2)
    parameter real a3     = 0;                         // third-order term (1/V^2)
    parameter real f_pole = 10e6    from (0:inf);      // IF pole (Hz)
    parameter real v_clip = 1.0     from (0:inf);      // differential output swing (V)
    parameter real k_lo   = 20      from (0:inf);      // switching sharpness (1/V)

    // offset parabola in the gate shift d
    parameter real c0     = 0;                         // V
    parameter real c1     = 0;                         // V/V
    parameter real c2     = 0;                         // V/V^2
    parameter real d_zero = 0;                         // gate shift at code 0 (V)
    parameter real d_code = 2e-3;                      // gate shift a code (V)

    // input noise, referred to the RF pins
    parameter real vn_white = 5e-9  from [0:inf);      // V/sqrt(Hz)
    parameter real f_corner = 0     from [0:inf);      // 1/f corner (Hz)
    parameter real conv     = 0.6366 from (0:inf);     // commutation factor of the nominal LO

    // ports
    parameter real r_in   = 50      from (0:inf);      // differential RF input (ohm)
    parameter real r_lo   = 1e6     from (0:inf);      // differential LO input (ohm)
    parameter real r_bias = 70e3    from (0:inf);      // ibias pin to vss (ohm)
    parameter real i_dd   = 1.7e-3  from [0:inf);      // supply current (A)

    // power-down
    parameter real i_off  = 1e-6;                      // supply current (A)
    parameter real v_off  = 0;                         // IF level, each side to vss (V)
    parameter real r_off  = 750     from (0:inf);      // IF pull-down, each side (ohm)

    real v_rf, m, u, d, gain, y, y_knee, u_knee, y_out, code, half, on, level;

    analog begin
        // ------------------------------------------------------------- trim code
        half = V(vdd, vss) / 2;
        code = 32 * (V(trim5, vss) > half) + 16 * (V(trim4, vss) > half)
             +  8 * (V(trim3, vss) > half) +  4 * (V(trim2, vss) > half)
             +  2 * (V(trim1, vss) > half) +      (V(trim0, vss) > half);
        if (V(trim_sign, vss) > half)
            code = -code;
        d = d_zero + d_code * code;

        // ------------------------------------------------------------- enable
        // A smooth step from 40% to 60% of the supply keeps Newton steady
        // through an enable edge; at either rail it is exactly 0 or 1. It is
        // clamped with min and max because OpenVAF left the operating point
        // at NaN when the step was split into if branches.
        level = (V(enable, vss) - 0.4 * V(vdd, vss)) / (0.2 * V(vdd, vss));
        level = min(max(level, 0), 1);
        on = level * level * (3 - 2 * level);

        // ------------------------------------------------------------- commutation and IF pole
        v_rf = V(rf_p, rf_n);
        m = v_rf * tanh(k_lo * V(lo_p, lo_n));

        // u + du/dt / (2 pi f_pole) = m, with the input noise entering as
        // its commutated equivalent
        I(base) <+ V(base) - m + ddt(V(base)) / (`M_TWO_PI * f_pole);
        I(base) <+ white_noise(pow(conv * vn_white, 2), "white");
        I(base) <+ flicker_noise(pow(conv * vn_white, 2) * f_corner, 1, "flicker");
        u = V(base);

        // ------------------------------------------------------------- gain, third order, offset
        gain = a1 * (1 + g1 * d + g2 * d * d);
        y = gain * u + a3 * u * u * u;

        // A compressive cubic turns over at u_knee, so it is held there.
        if (a3 < 0) begin
            u_knee = sqrt(gain / (-3 * a3));
            if (u > u_knee)
                y = 2 * gain * u_knee / 3;
            else if (u < -u_knee)
                y = -2 * gain * u_knee / 3;
        end
        y = y + c0 + c1 * d + c2 * d * d;

        // Soft clip with a twelfth-order knee: a softer knee adds its own
        // third harmonic below clipping, on top of a3's.
        y_knee = (y / v_clip) * (y / v_clip);
        y_knee = y_knee * y_knee * y_knee;
        y_out = y / pow(1 + y_knee * y_knee, 1.0 / 12);

        // ------------------------------------------------------------- ports
        // Each output stays a voltage branch to vss in both states, with
        // r_off written through its own current, so the operating output
        // is the ideal source it always was and no switch branch is needed.
        V(out_p) <+ on * (V(vcm, vss) + y_out / 2) + (1 - on) * (v_off + r_off * I(out_p));
        V(out_n) <+ on * (V(vcm, vss) - y_out / 2) + (1 - on) * (v_off + r_off * I(out_n));
        I(rf_p, rf_n) <+ v_rf / r_in;
        I(lo_p, lo_n) <+ V(lo_p, lo_n) / r_lo;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
        I(vdd, vss) <+ on * i_dd + (1 - on) * i_off;
    end
endmodule
