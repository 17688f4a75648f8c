`default_nettype none

module adder_bus (a, b, carry_in, en, y);
    input [3:0] a, b;
    input carry_in, en;
    output [4:0] y;

    wire [4:0] carry;
    wire [3:0] sum;

    assign carry[0] = carry_in;

    genvar index;
    generate
        for (index = 0; index < 4; index = index + 1) begin : stage
            assign sum[index] = a[index] ^ b[index] ^ carry[index];
            assign carry[index + 1] = (a[index] & b[index]) | (carry[index] & (a[index] ^ b[index]));
        end
    endgenerate

    // carry out and sum while en is high, the operand a zero-extended while it is low
    assign y = en ? {carry[4], sum} : 5'bz;
    assign y = en ? 5'bz : {1'b0, a};
endmodule

`default_nettype wire
