// Live rail to driver line test
`timescale 1ns / 1ps
module live_rail_tb;
`include "logic_harness.svh"

    task automatic check_lines(input string step, input logic [31:0] expected);
        if ({up1, dn1, up2, dn2} !== expected) begin
            $display("FAIL %s: up1 %b dn1 %b up2 %b dn2 %b, expected %b at %0t", step,
                     up1, dn1, up2, dn2, expected, $realtime);
            failures++;
        end else begin
            $display("pass %s at %0t", step, $realtime);
        end
    endtask

    initial begin
        // Pulse reset as at power-up
        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;

        // Cycle 1 opens at 10 ns with only the pre-shift groups driven
        #9.4 check_lines("pre-shift before the rails", 32'b1100_0000_0000_0000_0000_0000_1100_0000);

        // Raise c2 high and c1 low, and see the lines follow at once
        #0.1 dp = 3'b010; dn = 3'b001;
        #0.001 check_lines("lines follow the live rails", 32'b0111_0000_1000_0000_0100_0000_1000_0000);

        // Return the rails to reset while clk is still high
        #0.499 dp = 3'b000; dn = 3'b000;
        #0.001 check_lines("lines hold after the rails reset", 32'b0111_0000_1000_0000_0100_0000_1000_0000);
        #1.399 check_lines("lines hold to the falling edge", 32'b0111_0000_1000_0000_0100_0000_1000_0000);

        // Raise c3 low after the falling edge while cmpclk is still high, and reset it
        // 150 ps after cmpclk falls, as a late comparator does
        // The decision belongs to cycle 1, although the slot has moved, and cycle 2 stays clear.
        #0.2 dn = 3'b100;
        #0.001 check_lines("late rail sets its own cycle's line", 32'b0111_0000_1000_0000_0101_0000_1000_0000);
        #0.299 dn = 3'b000;
        #2.3 check_lines("late rail leaves cycle 2 clear", 32'b0111_0000_1000_0000_0101_0000_1000_0000);

        // Cycles 2 and 3: every comparator low
        #0.3 dn = 3'b111;
        #0.5 dn = 3'b000;
        #4.5 dn = 3'b111;
        #0.5 dn = 3'b000;

        // Check the code: one high bit in cycle 1 only
        #2.5 if (dout !== 6'd16 || dvalid !== 1'b1) begin
            $display("FAIL dout = %0d, dvalid = %b, expected 16 and 1", dout, dvalid);
            failures++;
        end
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
