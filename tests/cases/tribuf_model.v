`timescale 1ns / 1ps
`default_nettype none

module tribuf_model (Z, A, TE_B);
    output Z;
    input A, TE_B;

    bufif0 (Z, A, TE_B);
endmodule

`default_nettype wire
