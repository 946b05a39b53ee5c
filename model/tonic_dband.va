// tonic_dband: behavioural model of the four-stage 130 to 150 GHz LNA

`include "constants.vams"
`include "disciplines.vams"

module tonic_dband(rfin, rfout, gnd);
    inout rfin, rfout, gnd;
    electrical rfin, rfout, gnd;

    // Each tank node stands for the next stage's base voltage at 140 GHz, and each
    // flux node holds the tank's inductor state, scaled by its resonant frequency so
    // that it swings as far as the tank.
    electrical base2, base3, base4;
    electrical flux_in, flux2, flux3, flux4, flux_out;

    // input and output ports: parallel tanks, Y = g (1 + jq (f/f0 - f0/f))
    parameter real g_in = 20m from (0:inf);
    parameter real f_in = 140G from (0:inf);
    parameter real q_in = 1 from (0:inf);
    parameter real g_out = 20m from (0:inf);
    parameter real f_out = 140G from (0:inf);
    parameter real q_out = 1 from (0:inf);

    // interstage tanks: voltage gain a at resonance f with quality factor q
    parameter real a1 = 1 from (0:inf);
    parameter real f1 = 140G from (0:inf);
    parameter real q1 = 1 from (0:inf);
    parameter real a2 = 1 from (0:inf);
    parameter real f2 = 140G from (0:inf);
    parameter real q2 = 1 from (0:inf);
    parameter real a3 = 1 from (0:inf);
    parameter real f3 = 140G from (0:inf);
    parameter real q3 = 1 from (0:inf);

    // stage 1's base voltage for a volt on RFIN, and stage 4's transconductance
    parameter real a_in = 1 from (0:inf);
    parameter real gm4 = 0.1 from (0:inf);

    // stage laws: a soft Rapp law (soft, p_soft) for the gradual compression, then
    // a hard one (vsat, p) for the clipping, both in volts of base amplitude
    parameter real soft1 = 1 from (0:inf);
    parameter real p_soft1 = 1 from (0.5:inf);
    parameter real vsat1 = 0.3 from (0:inf);
    parameter real p1 = 2 from (0.5:inf);
    parameter real soft2 = 1 from (0:inf);
    parameter real p_soft2 = 1 from (0.5:inf);
    parameter real vsat2 = 0.3 from (0:inf);
    parameter real p2 = 2 from (0.5:inf);
    parameter real soft3 = 1 from (0:inf);
    parameter real p_soft3 = 1 from (0.5:inf);
    parameter real vsat3 = 0.3 from (0:inf);
    parameter real p3 = 2 from (0.5:inf);
    parameter real soft4 = 1 from (0:inf);
    parameter real p_soft4 = 1 from (0.5:inf);
    parameter real vsat4 = 0.3 from (0:inf);
    parameter real p4 = 2 from (0.5:inf);

    // Rapp's law: slope 1 at the origin, flat at vsat beyond the knee. The power of
    // abs(x) keeps the slope finite at zero for any p above 0.5.
    analog function real saturate;
        input x, vsat, p;
        real x, vsat, p;
        begin
            saturate = x / pow(1 + pow(abs(x) / vsat, 2 * p), 0.5 / p);
        end
    endfunction

    analog function real stage;
        input x, soft, p_soft, vsat, p;
        real x, soft, p_soft, vsat, p;
        begin
            stage = saturate(saturate(x, soft, p_soft), vsat, p);
        end
    endfunction

    real w_in, w_out, w1, w2, w3;

    analog begin
        w_in = `M_TWO_PI * f_in;
        w_out = `M_TWO_PI * f_out;
        w1 = `M_TWO_PI * f1;
        w2 = `M_TWO_PI * f2;
        w3 = `M_TWO_PI * f3;

        // input port
        I(rfin, gnd) <+ g_in * (V(rfin, gnd) + q_in / w_in * ddt(V(rfin, gnd)) + q_in * V(flux_in, gnd));
        I(flux_in, gnd) <+ ddt(V(flux_in, gnd)) / w_in - V(rfin, gnd);

        // stage 1 into the tank at stage 2's base
        I(base2, gnd) <+ V(base2, gnd) + q1 / w1 * ddt(V(base2, gnd)) + q1 * V(flux2, gnd)
            - a1 * stage(a_in * V(rfin, gnd), soft1, p_soft1, vsat1, p1);
        I(flux2, gnd) <+ ddt(V(flux2, gnd)) / w1 - V(base2, gnd);

        // stage 2 into the tank at stage 3's base
        I(base3, gnd) <+ V(base3, gnd) + q2 / w2 * ddt(V(base3, gnd)) + q2 * V(flux3, gnd)
            - a2 * stage(V(base2, gnd), soft2, p_soft2, vsat2, p2);
        I(flux3, gnd) <+ ddt(V(flux3, gnd)) / w2 - V(base3, gnd);

        // stage 3 into the tank at stage 4's base
        I(base4, gnd) <+ V(base4, gnd) + q3 / w3 * ddt(V(base4, gnd)) + q3 * V(flux4, gnd)
            - a3 * stage(V(base3, gnd), soft3, p_soft3, vsat3, p3);
        I(flux4, gnd) <+ ddt(V(flux4, gnd)) / w3 - V(base4, gnd);

        // stage 4 into the output port
        I(rfout, gnd) <+ g_out * (V(rfout, gnd) + q_out / w_out * ddt(V(rfout, gnd)) + q_out * V(flux_out, gnd))
            - gm4 * stage(V(base4, gnd), soft4, p_soft4, vsat4, p4);
        I(flux_out, gnd) <+ ddt(V(flux_out, gnd)) / w_out - V(rfout, gnd);
    end
endmodule
