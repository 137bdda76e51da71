// two-pole amplifier with a slew-limited input stage, after the slew-rate paper's model
// (Puncochar, "Slew Rate and a Step Response of the Noninverting Structure with an
// Operational Amplifier", Sections 1 and 2)

`include "constants.vams"
`include "disciplines.vams"

module altref_amp_model(inp, inn, out, en, vdd, vss);
    inout inp, inn, out, en, vdd, vss;
    electrical inp, inn, out, en, vdd, vss;
    electrical uc, ua;

    // input stage
    // The defaults are the model bench's figures at tt with every analog block extracted
    // (signoff sim of the model bench at tt, commit bfcfba2), rounded. The model bench sets
    // these five and vhold at each corner, and only the sequencer bench uses the defaults.
    parameter real im = 9.44e-6 from (0:inf);       // current limit I_M
    parameter real s = 75.8e-6 from (0:inf);        // transconductance S
    parameter real a0 = 1734 from (1:inf);          // open-loop gain A0
    parameter real ck = 2.19e-12 from (0:inf);      // integrating capacitance C_K

    // second pole and follower
    parameter real tau2 = 6.16e-9 from [0:inf);
    parameter real rout = 10 from (0:inf);

    // enable and power-down discharge
    parameter real ven = 0.5 from (0:1);            // threshold as a share of vdd
    parameter real ven_width = 0.05 from (0:inf);
    parameter real rdis = 450 from (0:inf);
    parameter real vhold = 0 from [0:inf);          // output and C_K held here while disabled

    real ud, e, ri, g2;

    analog begin
        // the enables must stay continuous: OpenVAF compiles transition and cross wrongly
        e = 0.5 * (1 + tanh((V(en, vss) - ven * V(vdd, vss)) / ven_width));

        ud = V(inp, inn);
        ri = a0 / s;

        // first pole: i_d = I_M tanh(S u_d / I_M) into C_K with R_i beside it
        I(uc, vss) <+ -e * im * tanh(s * ud / im);
        I(uc, vss) <+ V(uc, vss) / ri + ck * ddt(V(uc, vss));
        I(uc, vss) <+ (1 - e) * (V(uc, vss) - vhold) / rdis;

        // second pole: R-C of time constant tau2, driven without loading C_K
        g2 = 1e-3;
        I(ua, vss) <+ g2 * (V(ua, vss) - V(uc, vss)) + g2 * tau2 * ddt(V(ua, vss));

        // follower, held at vhold while disabled
        I(out, vss) <+ e * (V(out, vss) - V(ua, vss)) / rout;
        I(out, vss) <+ (1 - e) * (V(out, vss) - vhold) / rdis;
    end
endmodule
