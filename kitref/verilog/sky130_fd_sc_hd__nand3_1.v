`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__nand3_1 (A, B, C, Y);
    input A, B, C;
    output Y;

    nand (Y, A, B, C);
endmodule

`default_nettype wire
