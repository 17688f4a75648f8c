module garbled_model (Y, A);
    output Y;
    input A;
    assign Y = ;
endmodule
