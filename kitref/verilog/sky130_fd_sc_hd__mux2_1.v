`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__mux2_1 (A0, A1, S, X);
    input A0, A1, S;
    output X;

    assign X = (A0 & ~S) | (A1 & S);
endmodule

`default_nettype wire
