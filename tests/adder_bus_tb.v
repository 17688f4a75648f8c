`timescale 1ns / 1ps
`default_nettype none

module adder_bus_tb;
    reg [3:0] a, b;
    reg carry_in, en_sum, en_a;
    wire [4:0] y;

    reg [4:0] total, operand, expected;
    integer vector, bit_index, passed, failed;

    adder_bus dut (.a(a), .b(b), .carry_in(carry_in), .en_sum(en_sum), .en_a(en_a), .y(y));

    initial begin
        passed = 0;
        failed = 0;

        // every a, b, carry in and pair of enables; with both enables high each bit on which the two groups
        // disagree resolves to x
        for (vector = 0; vector < 2048; vector = vector + 1) begin
            {en_a, en_sum, carry_in, b, a} = vector;
            #10;
            total = a + b + carry_in;
            operand = {1'b0, a};
            case ({en_sum, en_a})
                2'b10: expected = total;
                2'b01: expected = operand;
                2'b00: expected = 5'bz;
                default:
                    for (bit_index = 0; bit_index < 5; bit_index = bit_index + 1)
                        expected[bit_index] = total[bit_index] === operand[bit_index] ? total[bit_index] : 1'bx;
            endcase
            if (y === expected) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("mismatch: a=%0d b=%0d carry_in=%0d en_sum=%0d en_a=%0d: y=%b, expected %b", a, b,
                         carry_in, en_sum, en_a, y, expected);
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || passed != 2048)
            $fatal(1, "adder_bus differs from the arithmetic reference");
        $finish;
    end
endmodule

`default_nettype wire
