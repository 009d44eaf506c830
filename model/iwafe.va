// iwafe front end, behavioural: RF pin to differential IF with the LO as an input

`include "constants.vams"
`include "disciplines.vams"

module iwafe(rf, lop, lon, ifp, ifn, vss);
    inout rf, lop, lon, ifp, ifn, vss;
    electrical rf, lop, lon, ifp, ifn, vss;
    electrical rfi, coil_end, gate;
    electrical x;

    // Input: series R, L and C fitted to the input impedance over the band
    parameter real r_in = 50 from (0:inf);
    parameter real l_in = 5e-9 from (0:inf);
    parameter real c_in = 1e-12 from (0:inf);

    // White noise in series with the pin, (F - 1) 4 k T0 Rs from the front end's own estimate
    parameter real vn_in = 0 from [0:inf);

    // LNA: pin voltage to mixer input current, with its cubic term
    parameter real g_m = 0.05 from (0:inf);
    parameter real k3_lna = 0;

    // Mixer: share of the RF current that the quad steers, cubic term, switching width
    parameter real g_mix = 1 from (0:inf);
    parameter real k3_mix = 0;
    parameter real v_sw = 0.1 from (0:inf);

    // Load across the quad outputs (differential) and the followers
    parameter real r_load = 900 from (0:inf);
    parameter real c_load = 1e-12 from [0:inf);
    parameter real a_out = 0.8 from (0:inf);
    parameter real r_out = 100 from (0:inf);
    parameter real v_cm = 0.3;

    branch (coil_end, gate) coil;

    real v_rf, i_rf, i_quad, i_if, v_if;

    analog begin
        V(rf, rfi) <+ white_noise(vn_in * vn_in, "input");
        I(rfi, coil_end) <+ V(rfi, coil_end) / r_in;
        V(coil) <+ l_in * ddt(I(coil));
        I(gate, vss) <+ ddt(c_in * V(gate, vss));

        v_rf = V(rfi, vss);
        i_rf = g_m * (v_rf + k3_lna * v_rf * v_rf * v_rf);

        i_quad = g_mix * (i_rf + k3_mix * i_rf * i_rf * i_rf);
        i_if = i_quad * tanh(V(lop, lon) / v_sw);

        I(x, vss) <+ V(x, vss) / r_load + ddt(c_load * V(x, vss)) - i_if;

        v_if = a_out * V(x, vss);
        I(ifp, vss) <+ (V(ifp, vss) - v_cm - 0.5 * v_if) / r_out;
        I(ifn, vss) <+ (V(ifn, vss) - v_cm + 0.5 * v_if) / r_out;
    end
endmodule
