// apf behavioural model

`include "disciplines.vams"
`include "constants.vams"

module apf_va(IN, OUT, VDD, VSS);
    inout IN, OUT, VDD, VSS;
    electrical IN, OUT, VDD, VSS;
    electrical vb, w0, w3, d1;

    // input node and the input pair
    parameter real g_in = 140e-6 from (0:inf);
    parameter real c_in = 0.2e-12 from [0:inf);
    parameter real v_in = 0.94;
    parameter real g_pair0 = 70e-6 from [0:inf);
    parameter real g_pair1 = 70e-6 from [0:inf);

    // wideband path through the mirrors on d0 and d3
    parameter real a_wide = 1.0 from [0:inf);
    parameter real f_d0 = 40e6 from (0:inf);
    parameter real f_d3 = 40e6 from (0:inf);
    parameter real t_m3 = 0 from [0:inf);
    parameter real t_m7 = 0 from [0:inf);

    // low-pass path on the capacitor node d1
    parameter real g_d1 = 71e-6 from (0:inf);
    parameter real c_d1 = 22e-12 from (0:inf);
    parameter real gm_out = 142e-6 from (0:inf);
    parameter real c_out = 0 from [0:inf);

    // VB, fed through R2 and coupled from IN through the tail's gate-drain capacitance
    parameter real r_vb = 1e6 from (0:inf);
    parameter real c_vb = 2.7e-12 from (0:inf);
    parameter real c_couple = 0 from [0:inf);
    parameter real gm_tail = 80e-6 from [0:inf);
    parameter real c_tail = 0 from [0:inf);
    parameter real gm_copy = 40e-6 from [0:inf);
    parameter real c_copy = 0 from [0:inf);

    // output, supply and noise
    parameter real g_out = 1e-9 from [0:inf);
    parameter real v_out = 1.65;
    parameter real i_supply = 53e-6 from [0:inf);
    parameter real noise_white = 0 from [0:inf);
    parameter real noise_flicker = 0 from [0:inf);
    parameter real noise_lowpass = 0 from [0:inf);

    real v_signal, i_wide, i_low, i_copy;

    analog begin
        v_signal = V(IN, VSS) - v_in;

        // input admittance, with the tail's current from the coupled VB
        I(IN, VSS) <+ g_in * v_signal + ddt(c_in * V(IN, VSS));
        I(IN, VSS) <+ gm_tail * V(vb, VSS) - ddt(c_tail * V(vb, VSS));

        // VB divides the coupled IN against R2, C2 and the gates, and loads IN no further
        I(vb, VSS) <+ V(vb, VSS) / r_vb + ddt(c_vb * V(vb, VSS));
        I(vb, VSS) <+ ddt(c_couple * (V(vb, VSS) - V(IN, VSS)));

        // wideband path, two mirror poles on nodes scaled to the input voltage, each copy lagging its gate
        I(w0, VSS) <+ g_in * (V(w0, VSS) - v_signal) + ddt(g_in / (`M_TWO_PI * f_d0) * V(w0, VSS));
        I(w3, VSS) <+ g_in * (V(w3, VSS) - V(w0, VSS)) + ddt(g_in / (`M_TWO_PI * f_d3) * V(w3, VSS))
            + ddt(g_in * t_m3 * V(w0, VSS));
        i_wide = a_wide * g_pair0 * (V(w3, VSS) - ddt(t_m7 * V(w3, VSS)));

        // low-pass path on the capacitor node
        I(d1, VSS) <+ g_d1 * V(d1, VSS) + ddt(c_d1 * V(d1, VSS)) - g_pair1 * v_signal;
        i_low = gm_out * V(d1, VSS) - ddt(c_out * V(d1, VSS));

        // output current, drawn out of OUT, with M5's copy of VB
        i_copy = gm_copy * V(vb, VSS) - ddt(c_copy * V(vb, VSS));
        I(OUT, VSS) <+ -(i_wide - i_low - i_copy) + g_out * (V(OUT, VSS) - v_out);
        I(OUT, VSS) <+ white_noise(noise_white, "output") + flicker_noise(noise_flicker, 1.0, "output_flicker");

        // noise of the capacitor node, shaped by its pole on the way to OUT
        I(d1, VSS) <+ white_noise(noise_lowpass * (g_d1 / gm_out) * (g_d1 / gm_out), "lowpass");

        // supply current
        I(VDD, VSS) <+ i_supply;
    end
endmodule
