`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__ebufn_1 (A, TE_B, Z);
    input A, TE_B;
    output Z;

    // Z is high impedance while TE_B is high
    bufif0 (Z, A, TE_B);
endmodule

`default_nettype wire
