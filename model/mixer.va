// passive double-balanced mixer: four switch conductances between the rf and if pins,
// their capacitances, and the replica bias as its resistor chain and diode-connected fingers

`include "constants.vams"
`include "disciplines.vams"

module passive_mixer(rfp, rfn, lop, lon, ifp, ifn, bias, vdd, vss);
    inout rfp, rfn, lop, lon, ifp, ifn, bias, vdd, vss;
    electrical rfp, rfn, lop, lon, ifp, ifn, bias, vdd, vss;

    // switch law of one drawn switch (all its fingers)
    parameter real vth = 0.4 from (0:1.5);
    parameter real beta = 10e-3 from (0:inf);
    parameter real slope = 1.3 from [1:4];
    parameter real body = 1.1 from [1:4];
    parameter real theta = 0.0 from [0:inf);
    parameter real temp_volt = 0.025852 from (0:inf);

    // capacitances: gate to the rf and the if end of one switch, and each pin to vss
    parameter real c_gate_rf = 5e-15 from [0:inf);
    parameter real c_gate_if = 5e-15 from [0:inf);
    parameter real c_rf = 20e-15 from [0:inf);
    parameter real c_if = 20e-15 from [0:inf);
    parameter real c_lo = 0.0 from [0:inf);

    // replica bias: chain from vdd to bias, and the law of its fingers from bias to vss
    parameter real r_chain = 18e3 from (0:inf);
    parameter real replica_vth = 0.4 from (0:1.5);
    parameter real replica_beta = 30e-3 from (0:inf);
    parameter real replica_slope = 1.2 from [1:4];

    analog function real sheet;
        input gate, channel, vth, slope, body, temp_volt;
        real gate, channel, vth, slope, body, temp_volt, x;
        begin
            x = (gate - vth - body * channel) / (2 * slope * temp_volt);
            if (x > 40)
                sheet = 2 * slope * temp_volt * x;
            else
                sheet = 2 * slope * temp_volt * ln(1 + exp(x));
        end
    endfunction

    analog function real channel_current;
        input gate, drain, source, vth, beta, slope, body, theta, temp_volt;
        real gate, drain, source, vth, beta, slope, body, theta, temp_volt, q_drain, q_source;
        begin
            q_drain = sheet(gate, drain, vth, slope, body, temp_volt);
            q_source = sheet(gate, source, vth, slope, body, temp_volt);
            channel_current = beta / (2 * body) * (q_source * q_source - q_drain * q_drain)
                              / (1 + theta * (q_source + q_drain) / 2);
        end
    endfunction

    analog begin
        // m1 lop rfp-ifp, m2 lon rfp-ifn, m3 lon rfn-ifp, m4 lop rfn-ifn
        I(rfp, ifp) <+ channel_current(V(lop, vss), V(rfp, vss), V(ifp, vss), vth, beta, slope, body, theta, temp_volt);
        I(rfp, ifn) <+ channel_current(V(lon, vss), V(rfp, vss), V(ifn, vss), vth, beta, slope, body, theta, temp_volt);
        I(rfn, ifp) <+ channel_current(V(lon, vss), V(rfn, vss), V(ifp, vss), vth, beta, slope, body, theta, temp_volt);
        I(rfn, ifn) <+ channel_current(V(lop, vss), V(rfn, vss), V(ifn, vss), vth, beta, slope, body, theta, temp_volt);

        I(lop, rfp) <+ c_gate_rf * ddt(V(lop, rfp));
        I(lop, ifp) <+ c_gate_if * ddt(V(lop, ifp));
        I(lon, rfp) <+ c_gate_rf * ddt(V(lon, rfp));
        I(lon, ifn) <+ c_gate_if * ddt(V(lon, ifn));
        I(lon, rfn) <+ c_gate_rf * ddt(V(lon, rfn));
        I(lon, ifp) <+ c_gate_if * ddt(V(lon, ifp));
        I(lop, rfn) <+ c_gate_rf * ddt(V(lop, rfn));
        I(lop, ifn) <+ c_gate_if * ddt(V(lop, ifn));

        I(rfp, vss) <+ c_rf * ddt(V(rfp, vss));
        I(rfn, vss) <+ c_rf * ddt(V(rfn, vss));
        I(ifp, vss) <+ c_if * ddt(V(ifp, vss));
        I(ifn, vss) <+ c_if * ddt(V(ifn, vss));
        I(lop, vss) <+ c_lo * ddt(V(lop, vss));
        I(lon, vss) <+ c_lo * ddt(V(lon, vss));

        // the replica's theta is held at zero and its body factor is the switch's, because the
        // supply sweep that fits the replica determines neither
        I(vdd, bias) <+ V(vdd, bias) / r_chain;
        I(bias, vss) <+ channel_current(V(bias, vss), V(bias, vss), 0.0, replica_vth, replica_beta,
                                        replica_slope, body, 0.0, temp_volt);
    end
endmodule
