`timescale 1ns / 1ps
`default_nettype none

module ala_nand3_1 (Y, A, B, C);
    output Y;
    input A, B, C;

    nand (Y, A, B, C);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    specify
        (A => Y) = (0.105, 0.094);
        (B => Y) = (0.117, 0.103);
        (C => Y) = (0.126, 0.105);
    endspecify
endmodule

`default_nettype wire
