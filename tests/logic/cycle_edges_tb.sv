// Cycle register edge test
`timescale 1ns / 1ps
module cycle_edges_tb;
`include "logic_harness.svh"

    task automatic check(input string name, input logic [7:0] value, input logic [7:0] expected);
        if (value !== expected) begin
            $display("FAIL %s = %b, expected %b at %0t", name, value, expected, $time);
            failures++;
        end
    endtask

    initial begin
        // Pulse reset as at power-up
        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;

        // Cycle 1: c2 high, and its rail held 1 ns past the falling edge
        #9.5 dp = 3'b010; dn = 3'b101;
        #2.1 dn = 3'b000;
        #0.9 dp = 3'b000;

        // Cycles 2 and 3: every comparator low
        #2.0 dn = 3'b111;
        #2.1 dn = 3'b000;
        #2.9 dn = 3'b111;

        // Check the lines in cycle 3 and the code after it
        #0.5 check("dn1", dn1, 8'b1000_0000);
        check("up1", up1, 8'b0111_1100);
        check("dn2", dn2, 8'b1000_0000);
        check("up2", up2, 8'b0101_1111);
        #1.1 dn = 3'b000;
        #1.5 check("dout", {2'b00, dout}, 8'd16);
        check("dvalid", {7'b0, dvalid}, 8'd1);
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
