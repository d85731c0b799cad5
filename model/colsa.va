// COLSA current-sense amplifier: behavioural model of the macro at its pins.
//
// The output is the reference plus the gain times the input difference and the input offset,
// with one dominant pole and soft limits at both rails. G50 selects the second gain, with its own
// pole and common-mode slope. The offset is each pair's own offset
// with its DAC's correction, weighted by the share of the tail that the pair carries, plus the
// network's common-mode slope. The model is continuous-time only: it holds no event, delay or
// transition (OpenVAF compiles them wrongly).

`include "disciplines.vams"
`include "constants.vams"

module colsa(INP, INN, REF, OUT, G50, TP5, TP4, TP3, TP2, TP1, TP0, TN5, TN4, TN3, TN2, TN1, TN0, VDD, VSS);
    inout INP, INN, REF, OUT, G50, TP5, TP4, TP3, TP2, TP1, TP0, TN5, TN4, TN3, TN2, TN1, TN0, VDD, VSS;
    electrical INP, INN, REF, OUT, G50, TP5, TP4, TP3, TP2, TP1, TP0, TN5, TN4, TN3, TN2, TN1, TN0, VDD, VSS;
    electrical LAG;

    // NETWORK
    parameter real gain = 20.0 from (0:inf);             // differential gain with G50 low, V/V
    parameter real cm_slope = 0.0;                       // input-referred offset per volt of common mode against REF (ratio mismatch), V/V
    parameter real gain_50 = 50.0 from (0:inf);          // differential gain with G50 high, V/V
    parameter real cm_slope_50 = 0.0;                    // cm_slope with G50 high, V/V

    // INPUT PAIRS, each offset input-referred at code 32 of its own DAC
    parameter real vos_p = 0.0;                          // P pair, V
    parameter real vos_n = 0.0;                          // N pair, V

    // DAC SEGMENTS: the offset that each bit removes when set, V. The defaults are binary from 0.11 mV.
    parameter real p_w0 = 0.11e-3, p_w1 = 0.22e-3, p_w2 = 0.44e-3, p_w3 = 0.88e-3, p_w4 = 1.76e-3, p_w5 = 3.52e-3;
    parameter real n_w0 = 0.11e-3, n_w1 = 0.22e-3, n_w2 = 0.44e-3, n_w3 = 0.88e-3, n_w4 = 1.76e-3, n_w5 = 3.52e-3;

    // HANDOVER: the N pair's share of the tail is a logistic weight in the op amp's input common
    // mode, centred where the current switch passes half the tail.
    parameter real ho_centre = 1.9;                      // V above VSS
    parameter real ho_width = 0.05 from (0:inf);         // V, logistic scale

    // PAIR OFFSETS OVER COMMON MODE: each pair's own offset runs on a line through vos_p or vos_n at
    // its trim point, bends towards the rail that takes its headroom, and hands over on a logistic
    // of its own, a few tens of mV off the DACs' share. The defaults keep the offsets flat and hand
    // them over with the DACs.
    parameter real p_point = 0.2 from (0:inf);           // P trim point, V above VSS
    parameter real n_point = 0.2 from (0:inf);           // N trim point, V below VDD
    parameter real p_cm_slope = 0.0;                     // P pair's offset per volt of pin common mode, V/V
    parameter real n_cm_slope = 0.0;                     // N pair's offset per volt of pin common mode, V/V
    parameter real p_rail = 0.0;                         // P pair's offset off its line at VSS, V
    parameter real n_rail = 0.0;                         // N pair's offset off its line at VDD, V
    parameter real p_rail_scale = 0.1 from (0:inf);      // V, exponential scale of the bend from VSS
    parameter real n_rail_scale = 0.1 from (0:inf);      // V, exponential scale of the bend from VDD
    parameter real ho_vos_centre = ho_centre;            // V above VSS, hand-over of the pairs' own offsets
    parameter real ho_vos_width = ho_width from (0:inf); // V, its logistic scale

    // LOOP AND SWING
    parameter real f_pole = 400e3 from (0:inf);          // closed-loop bandwidth with G50 low, Hz
    parameter real f_pole_50 = 400e3 from (0:inf);       // closed-loop bandwidth with G50 high, Hz
    parameter real swing_low = 0.04 from [0:inf);        // V above VSS
    parameter real swing_high = 0.04 from [0:inf);       // V below VDD
    parameter real soft = 0.01 from (0:inf);             // V, corner of the soft limits

    real vdd, half, vd, vcm, vip, share, off_p, off_n, vos, target, low, high, limited;
    real bp0, bp1, bp2, bp3, bp4, bp5, bn0, bn1, bn2, bn3, bn4, bn5;
    real bend_p, bend_n, share_vos;
    real high_gain, active_gain, active_slope, active_pole, to_pins;

    // A code pin reads as 1 above half the supply; 10 mV wide, so a pin at a rail is a clean bit.
    `define BIT(pin) (0.5 * (1.0 + tanh((V(pin, VSS) - half) / 10e-3)))
    // Smooth maximum of a and b, rounded over soft.
    `define SMAX(a, b) (0.5 * ((a) + (b) + sqrt(((a) - (b)) * ((a) - (b)) + 4.0 * soft * soft)))
    `define SMIN(a, b) (0.5 * ((a) + (b) - sqrt(((a) - (b)) * ((a) - (b)) + 4.0 * soft * soft)))

    analog begin
        vdd = V(VDD, VSS);
        half = 0.5 * vdd;
        bp0 = `BIT(TP0); bp1 = `BIT(TP1); bp2 = `BIT(TP2); bp3 = `BIT(TP3); bp4 = `BIT(TP4); bp5 = `BIT(TP5);
        bn0 = `BIT(TN0); bn1 = `BIT(TN1); bn2 = `BIT(TN2); bn3 = `BIT(TN3); bn4 = `BIT(TN4); bn5 = `BIT(TN5);

        // Gain setting. The pair and DAC offsets are the op amp's, referred to the pins at the
        // gain of 20, and reach the pins as (1 + 1/G) of the op amp's offset at either gain.
        high_gain = `BIT(G50);
        active_gain = gain + (gain_50 - gain) * high_gain;
        active_slope = cm_slope + (cm_slope_50 - cm_slope) * high_gain;
        active_pole = f_pole + (f_pole_50 - f_pole) * high_gain;
        to_pins = (1.0 + 1.0 / active_gain) / (1.0 + 1.0 / gain);

        // Each DAC's correction against code 32; raising a code lowers the offset.
        off_p = vos_p - (p_w0 * bp0 + p_w1 * bp1 + p_w2 * bp2 + p_w3 * bp3 + p_w4 * bp4 + p_w5 * (bp5 - 1.0));
        off_n = vos_n - (n_w0 * bn0 + n_w1 * bn1 + n_w2 * bn2 + n_w3 * bn3 + n_w4 * bn4 + n_w5 * (bn5 - 1.0));

        // The op amp's non-inverting input sits on the divider from INP to REF.
        vd = V(INP, VSS) - V(INN, VSS);
        vcm = 0.5 * (V(INP, VSS) + V(INN, VSS));
        vip = (active_gain * V(INP, VSS) + V(REF, VSS)) / (active_gain + 1.0);
        share = 1.0 / (1.0 + exp(-(vip - ho_centre) / ho_width));

        // Each pair's offset off its trim point's value: none at the trim point, p_rail or n_rail more at the rail.
        bend_p = p_cm_slope * (vcm - p_point)
            + p_rail * (exp(-vcm / p_rail_scale) - exp(-p_point / p_rail_scale)) / (1.0 - exp(-p_point / p_rail_scale));
        bend_n = n_cm_slope * (vcm - (vdd - n_point))
            + n_rail * (exp((vcm - vdd) / n_rail_scale) - exp(-n_point / n_rail_scale)) / (1.0 - exp(-n_point / n_rail_scale));

        // The DAC corrections hand over on share, the pairs' own offsets on share_vos.
        share_vos = 1.0 / (1.0 + exp(-(vip - ho_vos_centre) / ho_vos_width));
        vos = to_pins * ((1.0 - share) * off_p + share * off_n + (share_vos - share) * (vos_n - vos_p)
            + (1.0 - share_vos) * bend_p + share_vos * bend_n) + active_slope * (vcm - V(REF, VSS));

        target = V(REF, VSS) + active_gain * (vd + vos);
        low = swing_low;
        high = vdd - swing_high;
        limited = `SMIN(`SMAX(target, low), high);

        // One dominant pole: LAG follows the limited target with the loop's time constant.
        I(LAG, VSS) <+ V(LAG, VSS) - limited;
        I(LAG, VSS) <+ ddt(V(LAG, VSS)) / (`M_TWO_PI * active_pole);
        V(OUT, VSS) <+ V(LAG, VSS);
    end
endmodule
