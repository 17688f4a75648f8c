`timescale 1ns / 1ps
`default_nettype none

module ala_ebufn_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    // Z is high impedance while TE_B is high
    bufif0 (Z, A, TE_B);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    // the TE_B enable and disable delays are not in the block yet
    specify
        (A => Z) = (0.119, 0.132);
    endspecify
endmodule

`default_nettype wire
