`timescale 1ns / 1ps
`default_nettype none

module ala_mux2_1 (X, A0, A1, S);
    output X;
    input A0, A1, S;

    assign X = (A0 & ~S) | (A1 & S);

    // delays at tt_027C_1v80 with a 0.1 ns input slew into 0.005 pF
    specify
        (A0 => X) = (0.151, 0.144);
        (A1 => X) = (0.153, 0.143);
        (S => X) = (0.176, 0.189);
    endspecify
endmodule

`default_nettype wire
