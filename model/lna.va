// Behavioural model of the glass-ear LNA after Shaeffer and Lee, fitted per corner to the transistors.

`include "constants.vams"
`include "disciplines.vams"

module glass_ear_lna(rfin, out, en, vss);
    inout rfin, out, en, vss;
    electrical rfin, out, en, vss;
    electrical s, d;

    // INPUT
    parameter real cg0 = 0 from [0:inf);          // F
    parameter real ct = 1e-12 from (0:inf);       // F
    parameter real ls = 1.6e-9 from [0:inf);      // H
    parameter real rls = 2 from [0:inf);          // ohm

    // INPUT DEVICE
    parameter real gm = 30e-3 from [0:inf);       // S
    parameter real sid = 0 from [0:inf);          // A^2/Hz

    // TANK
    parameter real ld = 13e-9 from (0:inf);       // H
    parameter real rld = 16 from [0:inf);         // ohm
    parameter real rq = 1.5e3 from (0:inf);       // ohm
    parameter real cd = 0.5e-12 from [0:inf);     // F

    // FOLLOWER
    parameter real af = 0.8;                      // V/V
    parameter real ro = 60 from (0:inf);          // ohm
    parameter real co = 0 from [0:inf);           // F
    parameter real vout = 0.9;                    // V
    parameter real c3r = 0;                       // 1/V^2 of the drain's swing
    parameter real c3i = 0;                       // 1/V^2 of the drain's swing
    parameter real f0 = 1.57542e9 from (0:inf);   // Hz

    // ENABLE
    parameter real en_mid = 0.9;                  // V
    parameter real en_width = 25e-3 from (0:inf); // V

    branch (rfin, s) gs;
    branch (s, vss) deg;
    branch (d, s) channel;
    branch (d, vss) coil, shunt;
    branch (out, vss) load;

    real on, vgs, vd, q, envelope, kt4;

    analog begin
        kt4 = 4 * `P_K * $temperature;
        vgs = V(gs);

        // ENABLE
        // The tanh is exactly 1 in double above 1.37 V and exactly 0 below 0.42 V, so with EN
        // at any corner's VDD the model is the ungated one, and with EN low it has no gain.
        on = 0.5 * (1 + tanh((V(en, vss) - en_mid) / en_width));

        // INPUT, Zin = s Ls + 1/(s Ct) + omega_T Ls with omega_T = gm/Ct
        I(rfin, vss) <+ cg0 * ddt(V(rfin, vss));
        I(gs) <+ ct * ddt(vgs);
        V(deg) <+ rls * I(deg) + ls * ddt(I(deg));
        V(deg) <+ white_noise(kt4 * rls, "rls");

        // DRAIN CURRENT, Gm = gm vgs/V(rfin) = omega_T/(s Zin) with cg0 = 0
        I(channel) <+ on * gm * vgs;
        I(channel) <+ white_noise(on * sid, "sid");

        // TANK
        V(coil) <+ rld * I(coil) + ld * ddt(I(coil));
        V(coil) <+ white_noise(kt4 * rld, "rld");
        I(shunt) <+ V(shunt) / rq + cd * ddt(V(shunt));
        I(shunt) <+ white_noise(kt4 / rq, "rq");

        // FOLLOWER
        // Band-pass cubic vd (1 + c3 |z|^2) of the drain's envelope z = vd + j q, where q is vd
        // a quarter period late at f0. It sits after the Ls loop, because a derivative of vgs
        // fed back through Ls made the model jump to a large swing. Off f0 the quadrature
        // scales with f/f0, which moves the IM3 lines of tones 5 MHz apart by about 0.05 dB.
        // Positive c3i advances the phase.
        vd = V(d, vss);
        q = -ddt(vd) / (`M_TWO_PI * f0);
        envelope = vd * vd + q * q;
        I(load) <+ (V(load) - vout - on * af * (vd + envelope * (c3r * vd - c3i * q))) / ro + co * ddt(V(load));
    end
endmodule
