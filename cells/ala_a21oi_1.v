`timescale 1ns / 1ps
`default_nettype none

module ala_a21oi_1 (Y, A1, A2, B1);
    output Y;
    input A1, A2, B1;

    wire and0;

    and (and0, A1, A2);
    nor (Y, and0, B1);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    specify
        (A1 => Y) = (0.130, 0.079);
        (A2 => Y) = (0.145, 0.079);
        (B1 => Y) = (0.125, 0.040);
    endspecify
endmodule

`default_nettype wire
