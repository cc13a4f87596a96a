// Ruflex arm and node models, fitted per corner by ruflex/model.py
`include "disciplines.vams"

// One arm of a Pi branch: rppd resistor and bootstrapped sg13_hv switch in series, with
// the capacitance across it, C(V) = c0 + c1 v + c2 v^2. The conductance polynomial runs
// in the arm voltage, so its even terms carry the body effect of terminals that move in
// their in-circuit ratio.
module ruflex_arm(a, b);
    inout a, b;
    electrical a, b;

    parameter real g1 = 0.0 from [0:inf);
    parameter real g2 = 0.0;
    parameter real g3 = 0.0;
    parameter real g4 = 0.0;
    parameter real g5 = 0.0;
    parameter real c0 = 0.0 from [0:inf);
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;

    real v;

    analog begin
        v = V(a, b);
        I(a, b) <+ v * (g1 + v * (g2 + v * (g3 + v * (g4 + v * g5))));
        I(a, b) <+ ddt(v * (c0 + v * (c1 / 2.0 + v * c2 / 3.0)));
    end
endmodule

// Junction capacitance of one RF node to the substrate, C(V) = c0 + c1 x + c2 x^2 about
// the bias vbias, as a charge so that it conserves charge under swing
module ruflex_node(n, sub);
    inout n, sub;
    electrical n, sub;

    parameter real vbias = 0.0;
    parameter real c0 = 0.0 from [0:inf);
    parameter real c1 = 0.0;
    parameter real c2 = 0.0;

    real x;

    analog begin
        x = V(n, sub) - vbias;
        I(n, sub) <+ ddt(x * (c0 + x * (c1 / 2.0 + x * c2 / 3.0)));
    end
endmodule
