`timescale 1ns / 1ps
`default_nettype none

module ala_ebufn_1 (Z, A, TE_B);
    output Z;
    input A, TE_B;

    // Z is high impedance while TE_B is high
    bufif0 (Z, A, TE_B);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    // TE_B gives 0-1 and 1-0 only through Z, so they repeat Z-1 and Z-0
    specify
        (A => Z) = (0.119, 0.132);
        (TE_B => Z) = (0.111, 0.115, 0.054, 0.111, 0.032, 0.115);
    endspecify
endmodule

`default_nettype wire
