`timescale 1ns / 1ps
`default_nettype none

module adder_bus_tb;
    reg [3:0] a, b;
    reg carry_in, en;
    wire [4:0] y;

    reg [4:0] expected;
    integer vector, passed, failed;

    adder_bus dut (.a(a), .b(b), .carry_in(carry_in), .en(en), .y(y));

    initial begin
        passed = 0;
        failed = 0;

        // every a, b, carry in and enable
        for (vector = 0; vector < 1024; vector = vector + 1) begin
            {en, carry_in, b, a} = vector;
            #10;
            expected = en ? a + b + carry_in : {1'b0, a};
            if (y === expected) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("mismatch: a=%0d b=%0d carry_in=%0d en=%0d: y=%b, expected %b", a, b, carry_in, en, y,
                         expected);
            end
        end

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0 || passed != 1024)
            $fatal(1, "adder_bus differs from the arithmetic reference");
        $finish;
    end
endmodule

`default_nettype wire
