`include "disciplines.vams"

module mlm_mixer_model(vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, vlo);
    inout vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, vlo;
    electrical vdd, vss, rfp, rfn, lop, lon, ifp, ifn, vcm, vlo;
    electrical cp, cn;              // core outputs
    electrical gp, gn;              // follower gates

    // TRANSCONDUCTOR
    parameter real g_in = 10m from (0:inf);         // input conductance per side to VCM
    parameter real c_in = 0 from [0:inf);           // input capacitance per side to VCM
    parameter real g1 = 10m from (0:inf);           // differential, at 2.4 GHz
    parameter real g2 = 0;
    parameter real g3 = 0;
    parameter real g5 = 0;
    parameter real v_fit = 0.2 from (0:inf);        // half range of the fit, pin volts
    parameter real i_limit = 10m from (0:inf);

    // CORE
    parameter real r_lo = 100 from (0:inf);         // LO termination, across the pins, tapped at VLO
    parameter real t_max = -175;                    // transresistance at full commutation
    parameter real v_switch = 0.25 from (0:inf);
    parameter real sharpness = 4 from [1:inf);
    parameter real v_offset = 0;
    parameter real r_out = 175 from (0:inf);        // per side
    parameter real c_out = 1.3p from [0:inf);       // per side
    parameter real b3 = 0;                          // output cubic, A/V^3

    // IF BUFFER
    parameter real c_wire = 30f from [0:inf);       // bottom plate and route
    parameter real c_couple = 1.95p from (0:inf);
    parameter real r_gate = 4.2k from (0:inf);
    parameter real c_gate = 0.165p from [0:inf);
    parameter real gm_follower = 11.5m from (0:inf);
    parameter real c_follower = 0.1p from [0:inf);
    parameter real v_if = 0.5;

    // BIAS PINS
    parameter real v_cm = 0.6;
    parameter real v_lo = 0.9;
    parameter real r_pin = 10 from (0:inf);

    real v_rf, v_edge, slope, poly, i_rf, ratio, commutation, i_core;

    analog begin
        // BIAS PINS
        I(vcm, vss) <+ (V(vcm, vss) - v_cm) / r_pin;
        I(vlo, vss) <+ (V(vlo, vss) - v_lo) / r_pin;

        // INPUT
        I(rfp, vcm) <+ g_in * V(rfp, vcm) + c_in * ddt(V(rfp, vcm));
        I(rfn, vcm) <+ g_in * V(rfn, vcm) + c_in * ddt(V(rfn, vcm));

        // TRANSCONDUCTOR
        // Beyond the fitted range the polynomial is continued along its edge slope, because its
        // fifth-order term turns it round there, and the current limit then acts alone.
        v_rf = V(rfp, rfn);
        v_edge = min(max(v_rf, -v_fit), v_fit);
        slope = g1 + 2 * g2 * v_edge + 3 * g3 * pow(v_edge, 2) + 5 * g5 * pow(v_edge, 4);
        poly = g1 * v_edge + g2 * pow(v_edge, 2) + g3 * pow(v_edge, 3) + g5 * pow(v_edge, 5)
            + slope * (v_rf - v_edge);
        i_rf = poly / pow(1 + pow(poly / i_limit, 8), 0.125);

        // CORE
        I(lop, vlo) <+ 2 * V(lop, vlo) / r_lo;
        I(lon, vlo) <+ 2 * V(lon, vlo) / r_lo;
        ratio = (V(lop, lon) - v_offset) / v_switch;
        commutation = ratio / pow(1 + pow(abs(ratio), sharpness), 1 / sharpness);
        i_core = t_max * commutation * i_rf / (2 * r_out);
        I(cp, vss) <+ V(cp, vss) / r_out + c_out * ddt(V(cp, vss)) - i_core;
        I(cn, vss) <+ V(cn, vss) / r_out + c_out * ddt(V(cn, vss)) + i_core;
        I(cp, cn) <+ b3 * pow(V(cp, cn), 3);

        // IF BUFFER
        I(cp, vss) <+ c_wire * ddt(V(cp, vss));
        I(cn, vss) <+ c_wire * ddt(V(cn, vss));
        I(cp, gp) <+ c_couple * ddt(V(cp, gp));
        I(cn, gn) <+ c_couple * ddt(V(cn, gn));
        I(gp, vss) <+ V(gp, vss) / r_gate + c_gate * ddt(V(gp, vss));
        I(gn, vss) <+ V(gn, vss) / r_gate + c_gate * ddt(V(gn, vss));
        I(ifp, vss) <+ gm_follower * (V(ifp, vss) - V(gp, vss) - v_if) + c_follower * ddt(V(ifp, vss));
        I(ifn, vss) <+ gm_follower * (V(ifn, vss) - V(gn, vss) - v_if) + c_follower * ddt(V(ifn, vss));
    end
endmodule
