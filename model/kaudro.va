// Kaudro behavioural model: the loop's stages, the supply's paths and a large-signal pass device
`include "constants.vams"
`include "disciplines.vams"

module kaudro(vin, vout, vref, gnd);
    inout vin, vout, vref, gnd;
    electrical vin, vout, vref, gnd;
    electrical fb, in1, out1, out2, gate, n3;
    // the supply paths' lags: VIN through a first-order low-pass each
    electrical l1a, l1b, l1c, l2a, l2b, l2c, l3a, l3b, l3c;

    // operating point that the card was fitted at. Stages 1 to 3 and the supply paths keep this
    // point's gains in a load step; the bias, clamps, discharge and start-up are not modelled.
    parameter real iload = 30e-3 from [0:inf);
    parameter real vfit = 3.3 from (0:inf);
    parameter real vg0 = 2.4;

    // stage 1 and the Miller capacitor
    parameter real gm1 = 15e-6 from (0:inf);
    parameter real tau1 = 0 from [0:inf);
    parameter real itail = 3e-6 from (0:inf);
    parameter real ro1 = 27e6 from (0:inf);
    parameter real c1 = 0.7e-12 from [0:inf);
    parameter real cin1 = 0.2e-12 from [0:inf);
    parameter real cm = 62e-12 from (0:inf);
    parameter real nwhite = 0 from [0:inf);
    parameter real nflicker = 0 from [0:inf);

    // stage 2
    parameter real gm2 = 4e-6;
    parameter real ro2 = 1e6 from (0:inf);
    parameter real c2 = 10e-15 from [0:inf);

    // stage 3 and its load
    parameter real gm3 = 4e-3;
    parameter real i3 = 0;
    parameter real r1 = 40e3 from (0:inf);
    parameter real r2 = 1.8e3 from (0:inf);
    parameter real w3 = 0.02 from [0:inf);
    parameter real g0 = 0;
    parameter real cg0 = 0;

    // supply paths into out1 (1), out2 (2) and the gate (3): y = g + s c + h_a hp_a + h_b hp_b + h_c hp_c,
    // where hp = s tau / (1 + s tau)
    parameter real gs1 = 0, cs1 = 0, hs1a = 0, hs1b = 0, hs1c = 0;
    parameter real ts1a = 0 from [0:inf), ts1b = 0 from [0:inf), ts1c = 0 from [0:inf);
    parameter real gs2 = 0, cs2 = 0, hs2a = 0, hs2b = 0, hs2c = 0;
    parameter real ts2a = 0 from [0:inf), ts2b = 0 from [0:inf), ts2c = 0 from [0:inf);
    parameter real gs3 = 0, cs3 = 0, hs3a = 0, hs3b = 0, hs3c = 0;
    parameter real ts3a = 0 from [0:inf), ts3b = 0 from [0:inf), ts3c = 0 from [0:inf);

    // pass device: saturation current, knee and output conductance
    parameter real ispec = 1.3e-3 from (0:inf);
    parameter real vt0 = 0.59;
    parameter real nslope = 1.35 from (0:inf);
    parameter real sigma = 0.003;
    parameter real a0 = 1.0 from (0:inf);
    parameter real a1 = 0.6 from [0:inf);
    parameter real mknee = 1.9 from (0:inf);
    parameter real lambda = 0.004;
    parameter real cgs0 = 9e-12 from [0:inf);
    parameter real cgs1 = 0 from [0:inf);
    parameter real cgd0 = 1.7e-12 from [0:inf);
    parameter real cgd1 = 0 from [0:inf);
    parameter real icap = 1e-3 from (0:inf);
    parameter real cdb = 10e-12 from [0:inf);

    // divider
    parameter real rtop = 20e3 from (0:inf);
    parameter real rbot = 10e3 from (0:inf);
    parameter real ctop = 1.2e-12 from [0:inf);
    parameter real cbot = 2.4e-12 from [0:inf);
    parameter real cpo = 0 from [0:inf);

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 40)
                softplus = x;
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    // drain current of the pass device, or of MP3 scaled by w3
    analog function real law;
        input vsg, vsd, ut, ispec, vt0, nslope, sigma, a0, a1, mknee, lambda;
        real vsg, vsd, ut, ispec, vt0, nslope, sigma, a0, a1, mknee, lambda;
        real q, u, knee;
        begin
            q = softplus((vsg - vt0 + sigma * vsd) / (2 * nslope * ut));
            u = vsd / (ut * (a0 + a1 * q));
            knee = u / pow(1 + pow(sqrt(u * u + 1e-6), mknee), 1 / mknee);
            law = ispec * q * q * knee * (1 + lambda * vsd);
        end
    endfunction

    real ut, ipass, cgs, cgd;

    analog begin
        ut = $vt;

        // gate capacitances at the card's pass current, the load and the divider's
        ipass = iload + 1.2 / (rtop + rbot);
        cgs = cgs0 + cgs1 * ipass / (ipass + icap);
        cgd = cgd0 + cgd1 * ipass / (ipass + icap);

        // supply paths: each lag node follows VIN through its time constant (1 S against tau F).
        // Every term is a contribution of its own: OpenVAF dropped the lag terms of one long sum
        // into the gate, and tests/test_fit.py checks the compiled model against its equations.
        I(l1a, gnd) <+ V(l1a, vin) + ts1a * ddt(V(l1a, gnd));
        I(l1b, gnd) <+ V(l1b, vin) + ts1b * ddt(V(l1b, gnd));
        I(l1c, gnd) <+ V(l1c, vin) + ts1c * ddt(V(l1c, gnd));
        I(l2a, gnd) <+ V(l2a, vin) + ts2a * ddt(V(l2a, gnd));
        I(l2b, gnd) <+ V(l2b, vin) + ts2b * ddt(V(l2b, gnd));
        I(l2c, gnd) <+ V(l2c, vin) + ts2c * ddt(V(l2c, gnd));
        I(l3a, gnd) <+ V(l3a, vin) + ts3a * ddt(V(l3a, gnd));
        I(l3b, gnd) <+ V(l3b, vin) + ts3b * ddt(V(l3b, gnd));
        I(l3c, gnd) <+ V(l3c, vin) + ts3c * ddt(V(l3c, gnd));
        I(out1, gnd) <+ -gs1 * (V(vin, gnd) - vfit);
        I(out1, gnd) <+ -cs1 * ddt(V(vin, gnd));
        I(out1, gnd) <+ -hs1a * V(vin, l1a);
        I(out1, gnd) <+ -hs1b * V(vin, l1b);
        I(out1, gnd) <+ -hs1c * V(vin, l1c);
        I(out2, gnd) <+ -gs2 * (V(vin, gnd) - vfit);
        I(out2, gnd) <+ -cs2 * ddt(V(vin, gnd));
        I(out2, gnd) <+ -hs2a * V(vin, l2a);
        I(out2, gnd) <+ -hs2b * V(vin, l2b);
        I(out2, gnd) <+ -hs2c * V(vin, l2c);
        I(gate, gnd) <+ -gs3 * (V(vin, gnd) - vfit);
        I(gate, gnd) <+ -cs3 * ddt(V(vin, gnd));
        I(gate, gnd) <+ -hs3a * V(vin, l3a);
        I(gate, gnd) <+ -hs3b * V(vin, l3b);
        I(gate, gnd) <+ -hs3c * V(vin, l3c);

        // stage 1, slewing at its tail current; in1 is its input past the pair's own pole
        I(in1, gnd) <+ V(in1, gnd) - V(fb, vref) + tau1 * ddt(V(in1, gnd));
        I(out1, gnd) <+ -itail * tanh(gm1 * V(in1, gnd) / itail) + V(out1) / ro1 + c1 * ddt(V(out1));
        I(out1, gnd) <+ white_noise(gm1 * gm1 * nwhite, "stage1_white");
        I(out1, gnd) <+ flicker_noise(gm1 * gm1 * nflicker, 1, "stage1_flicker");
        I(fb, gnd) <+ cin1 * ddt(V(fb));
        I(out1, vout) <+ cm * ddt(V(out1, vout));

        // stage 2
        I(out2, gnd) <+ gm2 * V(out1) + V(out2) / ro2 + c2 * ddt(V(out2));

        // stage 3: the mirror sinks from the gate against R1 and MP3 with R2
        I(gate, gnd) <+ i3 + gm3 * V(out2) + g0 * (V(gate, gnd) - vg0) + cg0 * ddt(V(gate, gnd));
        I(vin, gate) <+ V(vin, gate) / r1;
        I(vin, n3) <+ w3 * law(V(vin, gate), V(vin, n3), ut, ispec, vt0, nslope, sigma, a0, a1, mknee, lambda);
        I(n3, gate) <+ V(n3, gate) / r2;

        // pass device
        I(vin, vout) <+ law(V(vin, gate), V(vin, vout), ut, ispec, vt0, nslope, sigma, a0, a1, mknee, lambda);
        I(vin, gate) <+ cgs * ddt(V(vin, gate));
        I(gate, vout) <+ cgd * ddt(V(gate, vout));
        I(vin, vout) <+ cdb * ddt(V(vin, vout));

        // divider
        I(vout, fb) <+ V(vout, fb) / rtop + ctop * ddt(V(vout, fb));
        I(fb, gnd) <+ V(fb, gnd) / rbot + cbot * ddt(V(fb, gnd));
        I(vout, fb) <+ white_noise(4 * `P_K * $temperature / rtop, "rtop");
        I(fb, gnd) <+ white_noise(4 * `P_K * $temperature / rbot, "rbot");
        I(vout, gnd) <+ cpo * ddt(V(vout, gnd));
    end
endmodule
