`timescale 1ns / 1ps
`default_nettype none

module ala_inv_1 (Y, A);
    output Y;
    input A;

    not (Y, A);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    specify
        (A => Y) = (0.097, 0.057);
    endspecify
endmodule

`default_nettype wire
