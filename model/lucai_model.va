`include "disciplines.vams"

module lucai_model(yp, yn, b0, b1, b2, b3, b4);
    inout yp, yn;
    input b0, b1, b2, b3, b4;
    electrical yp, yn, b0, b1, b2, b3, b4;

    // Series inductive branch of each node
    branch (yp) lyp;
    branch (yn) lyn;

    // COEFFICIENTS
    // Each element is c0 + c1 code + c2 code^2 + c3 code^3, with code from 0 to 31.
    parameter real ls0 = 30e-9 from (0:inf);
    parameter real ls1 = 0.0;
    parameter real ls2 = 0.0;
    parameter real ls3 = 0.0;
    parameter real rs0 = 100.0;
    parameter real rs1 = 0.0;
    parameter real rs2 = 0.0;
    parameter real rs3 = 0.0;
    parameter real cp0 = 100e-15 from (0:inf);
    parameter real cp1 = 0.0;
    parameter real cp2 = 0.0;
    parameter real cp3 = 0.0;
    parameter real gp0 = 0.0;     // parallel conductance 1/Rp
    parameter real gp1 = 0.0;
    parameter real gp2 = 0.0;
    parameter real gp3 = 0.0;
    parameter real ipk0 = 100e-6 from (0:inf);
    parameter real ipk1 = 0.0;
    parameter real ipk2 = 0.0;
    parameter real ipk3 = 0.0;
    parameter real vsat0 = 50e-3 from (0:inf);
    parameter real vsat1 = 0.0;
    parameter real vsat2 = 0.0;
    parameter real vsat3 = 0.0;

    real code, ls, rs, cp, gp, ipk, vsat;

    analog begin
        code = V(b0) + 2.0 * V(b1) + 4.0 * V(b2) + 8.0 * V(b3) + 16.0 * V(b4);

        ls = ls0 + code * (ls1 + code * (ls2 + code * ls3));
        rs = rs0 + code * (rs1 + code * (rs2 + code * rs3));
        cp = cp0 + code * (cp1 + code * (cp2 + code * cp3));
        gp = gp0 + code * (gp1 + code * (gp2 + code * gp3));
        ipk = ipk0 + code * (ipk1 + code * (ipk2 + code * ipk3));
        vsat = vsat0 + code * (vsat1 + code * (vsat2 + code * vsat3));

        // NODE YP
        V(lyp) <+ ddt(ls * I(lyp)) + rs * I(lyp);
        I(yp) <+ ddt(cp * V(yp)) + gp * V(yp);

        // NODE YN
        V(lyn) <+ ddt(ls * I(lyn)) + rs * I(lyn);
        I(yn) <+ ddt(cp * V(yn)) + gp * V(yn);

        // PAIR
        I(yp, yn) <+ -ipk * tanh(V(yp, yn) / vsat);
    end
endmodule
