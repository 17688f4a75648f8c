`default_nettype none

module adder_bus (a, b, carry_in, en_sum, en_a, y);
    input [3:0] a, b;
    input carry_in, en_sum, en_a;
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

    // carry out and sum while en_sum is high, the operand a zero-extended while en_a is high; each group
    // has its own enable, so that one is released before the other drives
    assign y = en_sum ? {carry[4], sum} : 5'bz;
    assign y = en_a ? {1'b0, a} : 5'bz;
endmodule

`default_nettype wire
