// bpa_pa: birange-pa with its application board, seen at the board's 50 ohm RFIN and RFOUT planes

`include "constants.vams"
`include "disciplines.vams"

// Defaults are the tt fit of the model bench (model/params_tt.json). Currents are in A, powers
// in W and times in s.
module bpa_pa(rfin, rfout, vddpa, vdd18, en, mode, vdet, vdetr, vss);
    inout rfin, rfout, vddpa, vdd18, en, mode, vdet, vdetr, vss;
    electrical rfin, rfout, vddpa, vdd18, en, mode, vdet, vdetr, vss;
    electrical band, band_int, en_state, mode_state, pout_mw, reading;

    // input resonator
    parameter real f0 = 1.8236e+09 from (0:inf);
    parameter real qb = 3.5012 from (0:inf);

    // saturation law, full mode and back-off
    parameter real g_full = 4.9789 from [0:inf);
    parameter real vsat_full = 2.2753 from (0:inf);
    parameter real p_full = 2.6722 from (0:inf);
    parameter real g_back = 1.6403 from [0:inf);
    parameter real vsat_back = 0.79218 from (0:inf);
    parameter real p_back = 2.9793 from (0:inf);

    // EN and MODE pins, fixed at the bias settling time and not fitted
    parameter real vth = 0.9;
    parameter real vslope = 0.03 from (0:inf);
    parameter real tau_en = 30e-9 from (0:inf);
    parameter real tau_mode = 30e-9 from (0:inf);

    // output power envelope, fixed
    parameter real tau_p = 3e-9 from (0:inf);

    // VDDPA current law
    parameter real iq_full = 0.014207;
    parameter real a1_full = 0.073889;
    parameter real a2_full = 0.23963;
    parameter real iq_back = 0.0038168;
    parameter real a1_back = 0.15633;
    parameter real a2_back = 5.1256e-14;
    parameter real ipa_off = 0.00023405;

    // VDD18 current
    parameter real i18_full = 0.00058825;
    parameter real i18_back = 0.0003026;
    parameter real i18_off = 0.00020822;

    // detector law, lag and pins
    parameter real vdet0 = -6.88e-09;
    parameter real kdet = 2.3686 from (0:inf);
    parameter real pknee = 0.0012361 from (0:inf);
    parameter real qdet = 0.43047 from (0:inf);
    parameter real tau_det = 7.5121e-09 from (0:inf);
    parameter real vdetr0 = 0.96988;
    parameter real rdet = 1e6 from (0:inf);

    real w0, e, m, g, vsat, p, x, z, y, pout, sqrt_pout, ipa, i18;

    analog begin
        w0 = `M_TWO_PI * f0;

        // 50 ohm input
        I(rfin, vss) <+ V(rfin, vss) / 50.0;

        // resonator driven by the available EMF, 2 V(rfin)
        I(band_int) <+ ddt(V(band_int)) / w0 - V(band);
        I(band) <+ ddt(V(band)) / w0 - ((2.0 * V(rfin, vss) - V(band)) / qb - V(band_int));
        x = V(band);

        // EN and MODE states
        I(en_state) <+ ddt(tau_en * V(en_state)) + V(en_state) - 1.0 / (1.0 + limexp(-(V(en, vss) - vth) / vslope));
        I(mode_state) <+ ddt(tau_mode * V(mode_state)) + V(mode_state)
            - 1.0 / (1.0 + limexp(-(V(mode, vss) - vth) / vslope));
        e = V(en_state);
        m = V(mode_state);

        // blend the modes
        g = g_back + m * (g_full - g_back);
        vsat = vsat_back + m * (vsat_full - vsat_back);
        p = p_back + m * (p_full - p_back);

        // Rapp saturation. The 1e-18 keeps the derivative finite at zero input for p < 1.
        z = g * x / vsat;
        y = e * g * x / pow(1.0 + pow(z * z + 1e-18, p), 0.5 / p);

        // 2y behind 50 ohm, so a 50 ohm load sees y
        I(rfout, vss) <+ (V(rfout, vss) - 2.0 * y) / 50.0;

        // output power envelope, held in mW on its node
        I(pout_mw) <+ ddt(tau_p * V(pout_mw)) + V(pout_mw) - 1e3 * y * y / 50.0;
        pout = max(V(pout_mw), 0.0) * 1e-3;
        sqrt_pout = sqrt(pout + 1e-15);

        // supply currents
        ipa = iq_back + m * (iq_full - iq_back) + (a1_back + m * (a1_full - a1_back)) * sqrt_pout
            + (a2_back + m * (a2_full - a2_back)) * pout;
        i18 = i18_back + m * (i18_full - i18_back);
        I(vddpa, vss) <+ e * ipa + (1.0 - e) * ipa_off;
        I(vdd18, vss) <+ e * i18 + (1.0 - e) * i18_off;

        // detector reading with its lag
        I(reading) <+ ddt(tau_det * V(reading)) + V(reading)
            - (vdet0 + kdet * (pow(pout + pknee, qdet) - pow(pknee, qdet)));

        // VDETR at its level and VDET above it, each through the pin resistor
        I(vdetr, vss) <+ (V(vdetr, vss) - vdetr0) / rdet;
        I(vdet, vss) <+ (V(vdet, vss) - vdetr0 - V(reading)) / rdet;
    end
endmodule
