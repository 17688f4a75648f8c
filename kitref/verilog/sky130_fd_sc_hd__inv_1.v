`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__inv_1 (A, Y);
    input A;
    output Y;

    not (Y, A);
endmodule

`default_nettype wire
