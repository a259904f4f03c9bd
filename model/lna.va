`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfin, rfout, vss);
    inout rfin, rfout, vss;
    electrical rfin, rfout, vss;
    electrical pad, gate, drain, correlation;
    branch (pad, gate) input_series;
    branch (drain, vss) load_inductor;

    // INPUT
    // Input, transconductance and output are fitted to S11, S21 and S22 over 1.9 to 2.4 GHz behind the board.
    parameter real c_pad = 150f from (0:inf);      // pad, bias and Miller shunt at rfin
    parameter real r_in = 70 from (0:inf);         // gate resistance and the real part that Ls makes
    parameter real l_in = 3n from (0:inf);
    parameter real c_in = 320f from (0:inf);       // its voltage controls the output current

    // TRANSCONDUCTANCE
    parameter real gm = 25m from (0:inf);
    parameter real tau = 0;                        // first-order phase of gm
    parameter real a3 = 0;                         // 1/V^2, from the cubic of the transistors' power sweep
    parameter real soft = 0 from [0:0.5];          // exponent of the saturating form, 0 for the plain cubic
    parameter real i_limit = 1 from (0:inf);       // A, from the transistors' input P1dB

    // OUTPUT
    parameter real r_out = 400 from (0:inf);
    parameter real l_out = 5n from (0:inf);
    parameter real r_l = 1 from [0:inf);           // series loss of l_out
    parameter real c_out = 200f from (0:inf);
    parameter real c_series = 1.2p from (0:inf);   // output tap
    parameter real c_shunt = 1.5p from (0:inf);

    // NOISE AT RFIN
    // From Fmin, Rn and Yopt of the pad shunt and the bare core at rfin.
    // in = (g_cor + j b_cor) en + iu, with b_cor given at f_noise; every density is at 290 K.
    parameter real rn = 10 from (0:inf);           // ohm
    parameter real gu = 1m from [0:inf);           // S
    parameter real g_cor = 0;                      // S
    parameter real b_cor = 0;                      // S
    parameter real f_noise = 2.14G from (0:inf);

    real kt0, v, v_peak, shaped, current;

    analog begin
        kt0 = 4 * `P_K * 290;

        // NOISE SOURCES
        // A unit noise voltage on a 1 S node drives the series voltage and its correlated share of the
        // shunt current, so both come from one process.
        I(correlation, vss) <+ V(correlation, vss);
        I(correlation, vss) <+ white_noise(1, "correlation");
        V(rfin, pad) <+ sqrt(kt0 * rn) * V(correlation, vss);
        I(rfin, vss) <+ sqrt(kt0 * rn) * (g_cor * V(correlation, vss)
                                          + b_cor / (`M_TWO_PI * f_noise) * ddt(V(correlation, vss)));
        I(rfin, vss) <+ white_noise(kt0 * gu, "uncorrelated");

        // INPUT IMPEDANCE
        I(pad, vss) <+ c_pad * ddt(V(pad, vss));
        V(input_series) <+ r_in * I(input_series) + l_in * ddt(I(input_series));
        I(gate, vss) <+ c_in * ddt(V(gate, vss));

        // TRANSCONDUCTANCE
        // Where the transistors compress later than their cubic, v / (1 - a3 v^2 / soft)^soft keeps the cubic's
        // a3 and saturates more slowly. Otherwise the cubic is held at its peak beyond it, so a compressing
        // device never folds back.
        v = V(gate, vss);
        if (a3 < 0 && soft > 0)
            shaped = v / pow(1 - a3 * v * v / soft, soft);
        else if (a3 < 0) begin
            v_peak = sqrt(-1 / (3 * a3));
            if (v > v_peak)
                shaped = 2 * v_peak / 3;
            else if (v < -v_peak)
                shaped = -2 * v_peak / 3;
            else
                shaped = v + a3 * v * v * v;
        end else
            shaped = v + a3 * v * v * v;

        // The limiter's first term past the linear one is of fifth order, so IIP3 stays that of the cubic.
        current = gm * shaped / i_limit;
        current = i_limit * current / pow(1 + pow(current, 4), 0.25);
        I(drain, vss) <+ current + gm * tau * ddt(v);

        // OUTPUT IMPEDANCE
        I(drain, vss) <+ V(drain, vss) / r_out + c_out * ddt(V(drain, vss));
        V(load_inductor) <+ r_l * I(load_inductor) + l_out * ddt(I(load_inductor));
        I(drain, rfout) <+ c_series * ddt(V(drain, rfout));
        I(rfout, vss) <+ c_shunt * ddt(V(rfout, vss));
    end
endmodule
