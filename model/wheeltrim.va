// wheeltrim: behavioural model of the gm-C biquad and its constant-Gm tuning
`include "constants.vams"
`include "disciplines.vams"

module wheeltrim_model(inp, inn, outp, outn, vcm);
    inout inp, inn, outp, outn, vcm;
    electrical inp, inn, outp, outn, vcm;
    electrical n1p, n1n;
    electrical x1, x2, x3, x4;
    electrical gnd;
    ground gnd;

    // trim code and the DAC's tap law
    (* type="instance" *) parameter real code = 16 from [0:31];
    parameter real kmid = 0.5 from (0:1);
    parameter real kstep = 1.0215 from (1:2);
    (* type="instance" *) parameter real kerr = 0;

    // tuning loop, taken from the design
    parameter real vref = 1.0 from (0:inf);
    parameter real rref = 100e3 from (0:inf);
    parameter real width_ratio = 4 from (0:inf);

    // One card covers every code. Each term that moves with Vprog is a cubic in d = vprog - vmid,
    // p(vprog) = p + p_1 d + p_2 d^2 + p_3 d^3, with p its value at vmid.
    parameter real vmid = 0.335 from (0:inf);
    // The fits hold from vprog_min to vprog_max. The equations do not use them, the testbenches check them.
    parameter real vprog_min = 0 from [0:inf);
    parameter real vprog_max = 1 from [0:inf);

    // transconductor, from block simulations: Gm, differential current over differential input, and
    // its shape over the swing
    parameter real gm = 8.3e-5 from (0:inf);
    parameter real gm_1 = 2.5e-4 from (0:inf);
    parameter real gm_2 = 0;
    parameter real gm_3 = 0;
    parameter real a3 = 0;
    parameter real a3_1 = 0;
    parameter real a3_2 = 0;
    parameter real a3_3 = 0;
    parameter real a5 = 0;
    parameter real a5_1 = 0;
    parameter real a5_2 = 0;
    parameter real a5_3 = 0;
    parameter real a7 = 0;
    parameter real a7_1 = 0;
    parameter real a7_2 = 0;
    parameter real a7_3 = 0;

    // admittances a side at 2 MHz
    parameter real tau = 0 from [0:inf);
    parameter real tau_1 = 0;
    parameter real tau_2 = 0;
    parameter real tau_3 = 0;
    parameter real go = 0 from [0:inf);
    parameter real go_1 = 0;
    parameter real go_2 = 0;
    parameter real go_3 = 0;
    parameter real cin = 0 from [0:inf);
    parameter real cin_1 = 0;
    parameter real cin_2 = 0;
    parameter real cin_3 = 0;
    parameter real cout = 0 from [0:inf);
    parameter real cout_1 = 0;
    parameter real cout_2 = 0;
    parameter real cout_3 = 0;

    // node capacitance a side: integrators, then the rest of each node's load
    parameter real c1 = 8.9e-12 from (0:inf);
    parameter real c2 = 3.3e-12 from (0:inf);
    parameter real cload1 = 0 from [0:inf);
    parameter real cload1_1 = 0;
    parameter real cload1_2 = 0;
    parameter real cload1_3 = 0;
    parameter real cload2 = 0 from [0:inf);
    parameter real cload2_1 = 0;
    parameter real cload2_2 = 0;
    parameter real cload2_3 = 0;

    // one part's mismatch
    (* type="instance" *) parameter real vos_rep = 0;
    (* type="instance" *) parameter real vos1 = 0;
    (* type="instance" *) parameter real vos2 = 0;
    (* type="instance" *) parameter real vos3 = 0;
    (* type="instance" *) parameter real vos4 = 0;
    (* type="instance" *) parameter real dbeta_rep = 0;
    (* type="instance" *) parameter real dbeta1 = 0;
    (* type="instance" *) parameter real dbeta2 = 0;
    (* type="instance" *) parameter real dbeta3 = 0;
    (* type="instance" *) parameter real dbeta4 = 0;
    (* type="instance" *) parameter real dc1 = 0;
    (* type="instance" *) parameter real dc2 = 0;
    (* type="instance" *) parameter real dc1_common = 0;
    (* type="instance" *) parameter real dc2_common = 0;
    (* type="instance" *) parameter real drref = 0;
    (* type="instance" *) parameter real dsense = 0;

    real k, vtest, target, vprog, d, law, slope, replica, b3, b5, b7;
    real gm1, gm2, gm3, gm4, lag, gout, cgate, cdrain, load1, load2;
    integer step;

    analog function real shape;
        input v, b3, b5, b7;
        real v, b3, b5, b7;
        shape = v*(1 - b3*v*v - b5*pow(v, 4) - b7*pow(v, 6));
    endfunction

    analog function real cubic;
        input d, p0, p1, p2, p3;
        real d, p0, p1, p2, p3;
        cubic = p0 + d*(p1 + d*(p2 + d*p3));
    endfunction

    analog begin
        // the replica's differential current at k*vref equals vref/rref, in error by dsense
        k = kmid*pow(kstep, 15.5 - code)*(1 + kerr);
        vtest = k*vref;
        target = width_ratio*vref*(1 + dsense)/(rref*(1 + drref));

        // Vprog of the loop by Newton's method from vmid. The step leaves out how the shape terms
        // move with Vprog, so it needs a few more steps. Eight settle every sign-off corner's card,
        // and 40 are taken.
        vprog = vmid;
        for (step = 0; step < 40; step = step + 1) begin
            d = vprog - vmid;
            law = cubic(d, gm, gm_1, gm_2, gm_3);
            slope = gm_1 + d*(2*gm_2 + 3*gm_3*d);
            b3 = cubic(d, a3, a3_1, a3_2, a3_3);
            b5 = cubic(d, a5, a5_1, a5_2, a5_3);
            b7 = cubic(d, a7, a7_1, a7_2, a7_3);
            replica = (1 + dbeta_rep)*(law + slope*vos_rep)*shape(vtest, b3, b5, b7);
            vprog = vprog - (replica - target)/((1 + dbeta_rep)*slope*shape(vtest, b3, b5, b7));
        end
        d = vprog - vmid;
        law = cubic(d, gm, gm_1, gm_2, gm_3);
        slope = gm_1 + d*(2*gm_2 + 3*gm_3*d);
        b3 = cubic(d, a3, a3_1, a3_2, a3_3);
        b5 = cubic(d, a5, a5_1, a5_2, a5_3);
        b7 = cubic(d, a7, a7_1, a7_2, a7_3);

        // each cell's offset in Vprog moves it along the law
        gm1 = (1 + dbeta1)*(law + slope*vos1);
        gm2 = (1 + dbeta2)*(law + slope*vos2);
        gm3 = (1 + dbeta3)*(law + slope*vos3);
        gm4 = (1 + dbeta4)*(law + slope*vos4);

        lag = cubic(d, tau, tau_1, tau_2, tau_3);
        gout = cubic(d, go, go_1, go_2, go_3);
        cgate = cubic(d, cin, cin_1, cin_2, cin_3);
        cdrain = cubic(d, cout, cout_1, cout_2, cout_3);
        load1 = cubic(d, cload1, cload1_1, cload1_2, cload1_3);
        load2 = cubic(d, cload2, cload2_1, cload2_2, cload2_3);

        // excess phase of each cell, a lag of tau on its input
        I(x1) <+ V(x1) - shape(V(inp, inn), b3, b5, b7);
        I(x1) <+ ddt(lag*V(x1));
        I(x2) <+ V(x2) - shape(V(outn, outp), b3, b5, b7);
        I(x2) <+ ddt(lag*V(x2));
        I(x3) <+ V(x3) - shape(V(n1p, n1n), b3, b5, b7);
        I(x3) <+ ddt(lag*V(x3));
        I(x4) <+ V(x4) - shape(V(outn, outp), b3, b5, b7);
        I(x4) <+ ddt(lag*V(x4));

        // first integrator: G1 forward, G2 crossed feedback
        I(n1p, vcm) <+ -0.5*(gm1*V(x1) + gm2*V(x2));
        I(n1n, vcm) <+ 0.5*(gm1*V(x1) + gm2*V(x2));
        I(n1p, vcm) <+ 2*gout*V(n1p, vcm);
        I(n1n, vcm) <+ 2*gout*V(n1n, vcm);
        I(n1p, gnd) <+ ddt((c1*(1 + dc1_common + dc1) + 2*cdrain + cgate + load1)*V(n1p, gnd));
        I(n1n, gnd) <+ ddt((c1*(1 + dc1_common - dc1) + 2*cdrain + cgate + load1)*V(n1n, gnd));

        // second integrator, damped by G4
        I(outp, vcm) <+ -0.5*(gm3*V(x3) + gm4*V(x4));
        I(outn, vcm) <+ 0.5*(gm3*V(x3) + gm4*V(x4));
        I(outp, vcm) <+ 2*gout*V(outp, vcm);
        I(outn, vcm) <+ 2*gout*V(outn, vcm);
        I(outp, gnd) <+ ddt((c2*(1 + dc2_common + dc2) + 2*cdrain + 2*cgate + load2)*V(outp, gnd));
        I(outn, gnd) <+ ddt((c2*(1 + dc2_common - dc2) + 2*cdrain + 2*cgate + load2)*V(outn, gnd));

        // G1's input gates
        I(inp, gnd) <+ ddt(cgate*V(inp, gnd));
        I(inn, gnd) <+ ddt(cgate*V(inn, gnd));
    end
endmodule
