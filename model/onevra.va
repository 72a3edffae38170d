// one half of onevra, externally linear from the x current to the output current

`include "constants.vams"
`include "disciplines.vams"

module onevra_half(in, bias, out);
    inout in, bias, out;
    electrical in, bias, out;

    // q holds the log of the q_i current, x1 to x3 the state currents in units of iref
    electrical q, x1, x2, x3;

    // time constants
    parameter real c1 = 22.5e-12 from (0:inf);
    parameter real c2 = 45e-12 from (0:inf);
    parameter real c3 = 22.5e-12 from (0:inf);
    parameter real nvt = 26.3e-3 from (0:inf);
    parameter real itune = 3.75e-6 from (0:inf);
    // i_g of the section 2 follower over i_tune, and the gains of the term mirrors that
    // push the feedback of sections 2 and 3 back into sections 1 and 2
    parameter real k = 1.0 from (0:inf);
    parameter real m1 = 1.0 from (0:inf);
    parameter real m2 = 1.0 from (0:inf);

    // lift over bias, and q_o over the last state (twice the units of q_ef1, times its i_g over i_tune)
    parameter real lambda = 1.0 from [0:inf);
    parameter real gout = 2.0 from (0:inf);

    // input compressor: the capacitance that the x node loop charges
    parameter real cx = 0.5e-12 from (0:inf);
    parameter real iref = 1e-6 from (0:inf);
    parameter real rpin = 1.0 from (0:inf);

    // noise densities in a2/hz: short-circuit current of each state node,
    // the x node current and the output current
    parameter real sn1 = 0 from [0:inf);
    parameter real sn2 = 0 from [0:inf);
    parameter real sn3 = 0 from [0:inf);
    parameter real snin = 0 from [0:inf);
    parameter real snout = 0 from [0:inf);

    real u, iq, tau1, tau2, tau3;

    analog begin
        tau1 = c1 * nvt / itune;
        tau2 = c2 * nvt / itune;
        tau3 = c3 * nvt / itune;

        // the current into each pin through rpin to ground
        I(in) <+ V(in) / rpin;
        I(bias) <+ V(bias) / rpin;
        u = ((1 + lambda) * V(bias) + V(in)) / rpin;

        // q_i: cx dvbe/dt = u - iq, iq = iref exp(vbe / nvt)
        iq = iref * limexp(V(q) / nvt);
        I(q) <+ ddt(cx * V(q)) - (u - iq);
        I(q) <+ white_noise(snin, "input");

        // leapfrog, sections 1 and 3 lossy, section 2 lossless
        I(x1) <+ ddt(tau1 * V(x1)) - (iq / iref - m1 * k * V(x2) - V(x1));
        I(x2) <+ ddt(tau2 * V(x2)) - (V(x1) - m2 * V(x3));
        I(x3) <+ ddt(tau3 * V(x3)) - (k * V(x2) - V(x3));

        // each state's noise scales with the state itself
        I(x1) <+ white_noise(V(x1) * V(x1) * sn1 / (itune * itune), "state1");
        I(x2) <+ white_noise(V(x2) * V(x2) * sn2 / (itune * itune), "state2");
        I(x3) <+ white_noise(V(x3) * V(x3) * sn3 / (itune * itune), "state3");

        // q_o sinks gout times the last state
        I(out) <+ gout * iref * V(x3);
        I(out) <+ white_noise(snout, "output");
    end
endmodule
