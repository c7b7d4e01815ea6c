// Maps the generic two-input mux and three-state buffer onto the library. The three-state
// buffer becomes an hd inverter in front of bcr_einvp_1, whose output is the complement of its
// input while TE is high.

module \$_MUX_ (input A, input B, input S, output Y);
    bcr_mux2_1 _TECHMAP_REPLACE_ (.A0(A), .A1(B), .S(S), .X(Y));
endmodule

module \$_TBUF_ (input A, input E, output Y);
    wire complement;
    sky130_fd_sc_hd__inv_1 invert (.A(A), .Y(complement));
    bcr_einvp_1 _TECHMAP_REPLACE_ (.A(complement), .TE(E), .Z(Y));
endmodule
