`timescale 1ns / 1ps
`default_nettype none

module sky130_fd_sc_hd__a21oi_1 (A1, A2, B1, Y);
    input A1, A2, B1;
    output Y;

    wire and0;

    and (and0, A1, A2);
    nor (Y, and0, B1);
endmodule

`default_nettype wire
