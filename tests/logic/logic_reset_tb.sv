// Reset test of the logic outputs
`timescale 1ns / 1ps
module logic_reset_tb;
    // Hold reset from time zero, so that no reset edge comes
    logic       clk = 1'b1;
    logic       rst_n = 1'b0;
    logic       cmpclk = 1'b0;
    logic [2:0] dp = '0;
    logic [2:0] dn = '0;
    logic       trk, dvalid;
    logic [7:0] up1, dn1, up2, dn2;
    logic [5:0] dout;
    int         unknown = 0;
    int         checks = 0;

    dunmerge_logic dut (.*);

    always #2.5 clk = ~clk;

    // Raise cmpclk in every period, since the frame starts at the reset's release
    always @(posedge clk)
        cmpclk <= #0.3 1'b1;
    always @(negedge clk)
        cmpclk <= #0.25 1'b0;

    task automatic count_unknown(input string step);
        logic [39:0] outputs;
        int          found = 0;
        outputs = {trk, up1, dn1, up2, dn2, dout, dvalid};
        for (int index = 0; index < $bits(outputs); index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz)
                found++;
        if (found > 0)
            $display("FAIL %s: %0d outputs unknown (trk %b up1 %b dn1 %b up2 %b dn2 %b dout %b dvalid %b)",
                     step, found, trk, up1, dn1, up2, dn2, dout, dvalid);
        else
            $display("pass %s at %0t", step, $realtime);
        unknown += found;
        checks++;
    endtask

    initial begin
        // Held from time zero over two falling edges
        #9.9 count_unknown("reset held from time zero");
        #0.1 rst_n = 1'b1;
        #4.8 count_unknown("after release of the held reset");

        // Decide in cycles 1 and 2, and pulse reset while cycle 2's rails are high
        #5.6 dp = 3'b001; dn = 3'b110;
        #1.0 dp = '0; dn = '0;
        #4.0 dp = 3'b011; dn = 3'b100;
        #0.3 rst_n = 1'b0;
        #0.5 count_unknown("reset pulsed mid-frame");
        #0.5 rst_n = 1'b1;
        dp = '0; dn = '0;
        #4.0 count_unknown("after release of the pulsed reset");

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
