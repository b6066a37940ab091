// dac8 behavioural model

`include "constants.vams"
`include "disciplines.vams"

// One element: lag the input so that it crosses VDD/2 td after a step, steer by the
// lagged input, settle the steered share with tau, and sense the edge rate for the
// supply charge.
`define ELEMENT(d, lag, share, edge, current) \
    I(lag) <+ V(lag) - V(d, VSS); \
    I(lag) <+ ddt(lag_tau * V(lag)); \
    I(share) <+ V(share) - 0.5 * (1 + tanh((V(lag) - threshold) / vswitch)); \
    I(share) <+ ddt(tau * V(share)); \
    I(edge) <+ V(edge) - ddt(edge_tau * V(d, VSS)); \
    on_p = on_p + V(share); \
    steered_p = steered_p + current * V(share); \
    steered_n = steered_n + current * (1 - V(share)); \
    edge_rate = edge_rate + sqrt(V(edge) * V(edge) + edge_floor * edge_floor) - edge_floor;

module dac8(VDD, VSS, IREF, D0, D1, D2, D3, D4, D5, D6, D7, OUTP, OUTN);
    inout VDD, VSS, IREF, D0, D1, D2, D3, D4, D5, D6, D7, OUTP, OUTN;
    electrical VDD, VSS, IREF, D0, D1, D2, D3, D4, D5, D6, D7, OUTP, OUTN;
    electrical lag1, lag2, lag3, lag4, lag5, lag6, lag7, lag8;
    electrical share1, share2, share3, share4, share5, share6, share7, share8;
    electrical edge1, edge2, edge3, edge4, edge5, edge6, edge7, edge8;

    // element currents at a 0.6 V output and a 2 uA reference; element k is switched by D(k-1)
    parameter real i1 = 2.000773e-6 from (0:inf);
    parameter real i2 = 2.000903e-6 from (0:inf);
    parameter real i3 = 2.000247e-6 from (0:inf);
    parameter real i4 = 1.999624e-6 from (0:inf);
    parameter real i5 = 1.999075e-6 from (0:inf);
    parameter real i6 = 1.998800e-6 from (0:inf);
    parameter real i7 = 1.999406e-6 from (0:inf);
    parameter real i8 = 2.000093e-6 from (0:inf);

    // output conductance of one element, the chord from 0.4 V to 0.8 V
    parameter real gout = 3.742e-9 from [0:inf);
    parameter real vout_nominal = 0.6;

    // switching delay from the input crossing VDD/2, time constant of the current, output capacitance
    parameter real td = 0.6e-9 from (0:inf);
    parameter real tau = 2.5e-9 from (0:inf);
    parameter real cout = 54e-15 from [0:inf);

    // current into an output whose elements are all steered away
    parameter real ileak = 14.5e-12 from [0:inf);

    // supply current at the nominal reference, and the charge per input edge over VDD
    parameter real isupply = 3.72e-6 from [0:inf);
    parameter real cedge = 23.5e-15 from [0:inf);

    // reference input as a diode-connected NMOS through this point, above this threshold
    parameter real iref_nominal = 2e-6 from (0:inf);
    parameter real vref_nominal = 0.710 from (0:inf);
    parameter real vth_ref = 0.412 from (0:inf);

    // widths of the input threshold and of the reference knee
    parameter real vswitch = 0.01 from (0:inf);
    parameter real vknee = 0.01 from (0:inf);

    real threshold, lag_tau, edge_tau, edge_floor, overdrive, soft, nominal_soft, scale;
    real on_p, steered_p, steered_n, edge_rate;

    analog begin
        threshold = 0.5 * V(VDD, VSS);
        lag_tau = td / ln(2.0);
        edge_tau = 1e-9;
        edge_floor = 1e-6;

        // reference current and the scale it sets on every element
        overdrive = V(IREF, VSS) - vth_ref;
        soft = 0.5 * (overdrive + sqrt(overdrive * overdrive + 4 * vknee * vknee));
        nominal_soft = 0.5 * ((vref_nominal - vth_ref) + sqrt((vref_nominal - vth_ref) * (vref_nominal - vth_ref) + 4 * vknee * vknee));
        scale = (soft / nominal_soft) * (soft / nominal_soft);
        I(IREF, VSS) <+ iref_nominal * scale;

        // elements
        on_p = 0;
        steered_p = 0;
        steered_n = 0;
        edge_rate = 0;
        `ELEMENT(D0, lag1, share1, edge1, i1)
        `ELEMENT(D1, lag2, share2, edge2, i2)
        `ELEMENT(D2, lag3, share3, edge3, i3)
        `ELEMENT(D3, lag4, share4, edge4, i4)
        `ELEMENT(D4, lag5, share5, edge5, i5)
        `ELEMENT(D5, lag6, share6, edge6, i6)
        `ELEMENT(D6, lag7, share7, edge7, i7)
        `ELEMENT(D7, lag8, share8, edge8, i8)

        // outputs
        I(OUTP, VSS) <+ scale * steered_p + gout * on_p * (V(OUTP, VSS) - vout_nominal) + ileak * (8 - on_p) / 8;
        I(OUTN, VSS) <+ scale * steered_n + gout * (8 - on_p) * (V(OUTN, VSS) - vout_nominal) + ileak * on_p / 8;
        I(OUTP, VSS) <+ ddt(cout * V(OUTP, VSS));
        I(OUTN, VSS) <+ ddt(cout * V(OUTN, VSS));

        // supply
        I(VDD, VSS) <+ isupply * scale + cedge / edge_tau * edge_rate;
    end
endmodule
