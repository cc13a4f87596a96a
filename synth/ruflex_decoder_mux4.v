// Maps the muxcover 4:1 cells onto the kit mux
module \$_MUX4_ (A, B, C, D, S, T, Y);
    input A, B, C, D, S, T;
    output Y;
    sg13g2_mux4_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .A2(C), .A3(D), .S0(S), .S1(T), .X(Y));
endmodule
