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

    // transconductor, from block simulations: Gm = beta*(vprog + vos), differential current over
    // differential input, and its shape over the swing
    parameter real beta = 2.5e-4 from (0:inf);
    parameter real vos = 0;
    parameter real a3 = 0;
    parameter real a5 = 0;
    parameter real a7 = 0;
    parameter real tau = 0 from [0:inf);
    parameter real go = 0 from [0:inf);
    parameter real cin = 0 from [0:inf);
    parameter real cout = 0 from [0:inf);

    // node capacitance a side: integrators, then the rest of each node's load
    parameter real c1 = 8.9e-12 from (0:inf);
    parameter real c2 = 3.3e-12 from (0:inf);
    parameter real cload1 = 0 from [0:inf);
    parameter real cload2 = 0 from [0:inf);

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

    real k, vtest, gm_rep, vprog, gm1, gm2, gm3, gm4;

    analog function real shape;
        input v, b3, b5, b7;
        real v, b3, b5, b7;
        shape = v*(1 - b3*v*v - b5*pow(v, 4) - b7*pow(v, 6));
    endfunction

    analog begin
        // the replica's differential current at k*vref equals vref/rref, in error by dsense
        k = kmid*pow(kstep, 15.5 - code)*(1 + kerr);
        vtest = k*vref;
        gm_rep = vref*(1 + dsense)/(rref*(1 + drref)*shape(vtest, a3, a5, a7));
        vprog = width_ratio*gm_rep/(beta*(1 + dbeta_rep)) - vos - vos_rep;

        gm1 = beta*(1 + dbeta1)*(vprog + vos + vos1);
        gm2 = beta*(1 + dbeta2)*(vprog + vos + vos2);
        gm3 = beta*(1 + dbeta3)*(vprog + vos + vos3);
        gm4 = beta*(1 + dbeta4)*(vprog + vos + vos4);

        // excess phase of each cell, a lag of tau on its input
        I(x1) <+ V(x1) - shape(V(inp, inn), a3, a5, a7);
        I(x1) <+ ddt(tau*V(x1));
        I(x2) <+ V(x2) - shape(V(outn, outp), a3, a5, a7);
        I(x2) <+ ddt(tau*V(x2));
        I(x3) <+ V(x3) - shape(V(n1p, n1n), a3, a5, a7);
        I(x3) <+ ddt(tau*V(x3));
        I(x4) <+ V(x4) - shape(V(outn, outp), a3, a5, a7);
        I(x4) <+ ddt(tau*V(x4));

        // first integrator: G1 forward, G2 crossed feedback
        I(n1p, vcm) <+ -0.5*(gm1*V(x1) + gm2*V(x2));
        I(n1n, vcm) <+ 0.5*(gm1*V(x1) + gm2*V(x2));
        I(n1p, vcm) <+ 2*go*V(n1p, vcm);
        I(n1n, vcm) <+ 2*go*V(n1n, vcm);
        I(n1p, gnd) <+ ddt((c1*(1 + dc1_common + dc1) + 2*cout + cin + cload1)*V(n1p, gnd));
        I(n1n, gnd) <+ ddt((c1*(1 + dc1_common - dc1) + 2*cout + cin + cload1)*V(n1n, gnd));

        // second integrator, damped by G4
        I(outp, vcm) <+ -0.5*(gm3*V(x3) + gm4*V(x4));
        I(outn, vcm) <+ 0.5*(gm3*V(x3) + gm4*V(x4));
        I(outp, vcm) <+ 2*go*V(outp, vcm);
        I(outn, vcm) <+ 2*go*V(outn, vcm);
        I(outp, gnd) <+ ddt((c2*(1 + dc2_common + dc2) + 2*cout + 2*cin + cload2)*V(outp, gnd));
        I(outn, gnd) <+ ddt((c2*(1 + dc2_common - dc2) + 2*cout + 2*cin + cload2)*V(outn, gnd));

        // G1's input gates
        I(inp, gnd) <+ ddt(cin*V(inp, gnd));
        I(inn, gnd) <+ ddt(cin*V(inn, gnd));
    end
endmodule
