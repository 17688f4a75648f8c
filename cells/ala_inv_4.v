`timescale 1ns / 1ps
`default_nettype none

module ala_inv_4 (Y, A);
    output Y;
    input A;

    not (Y, A);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    specify
        (A => Y) = (0.062, 0.031);
    endspecify
endmodule

`default_nettype wire
