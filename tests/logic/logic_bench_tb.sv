// Self-checking logic bench
`timescale 1ns / 1ps
module logic_bench_tb;
`include "logic_harness.svh"
    int      frames = 0;
    bit      holding = 1'b0;
    realtime rail_rise = 0;
    realtime line_move = 0;
    realtime line_delay = 0;

    // Take the last rail rise, and the last line move of a cycle before the frame's clear
    bit      in_cycle = 1'b0;
    always @(posedge dp[0] or posedge dp[1] or posedge dp[2]
             or posedge dn[0] or posedge dn[1] or posedge dn[2])
        rail_rise = $realtime;
    always @(up1 or dn1 or up2 or dn2) begin
        if (in_cycle)
            line_move = $realtime;
        if (holding) begin
            $display("FAIL line moved at %0t after its rails reset: up1 %b dn1 %b up2 %b dn2 %b",
                     $realtime, up1, dn1, up2, dn2);
            failures++;
        end
    end

    // Count each line's moves in a cycle
    // A decision moves a line once, so a second move is a dip or a glitch on a driver.
    logic [31:0] last_lines;
    int          moves [32];
    bit          counting = 1'b0;
    always @(up1 or dn1 or up2 or dn2) begin
        logic [31:0] now_lines;
        now_lines = {up1, dn1, up2, dn2};
        if (counting)
            for (int index = 0; index < 32; index++)
                if (now_lines[index] !== last_lines[index])
                    moves[index]++;
        last_lines = now_lines;
    end

    task automatic start_count();
        for (int index = 0; index < 32; index++)
            moves[index] = 0;
        last_lines = {up1, dn1, up2, dn2};
        counting = 1'b1;
        in_cycle = 1'b1;
    endtask

    task automatic check_count(input string name, input int step);
        counting = 1'b0;
        in_cycle = 1'b0;
        for (int index = 0; index < 32; index++)
            if (moves[index] > 1) begin
                $display("FAIL %s in cycle %0d: line %0d of {up1, dn1, up2, dn2} moved %0d times",
                         name, step, index, moves[index]);
                failures++;
            end
    endtask

    task automatic check_lines(input string name, input int step, input logic [31:0] expected);
        if ({up1, dn1, up2, dn2} !== expected) begin
            $display("FAIL %s after cycle %0d: up1 %b dn1 %b up2 %b dn2 %b, expected %h",
                     name, step, up1, dn1, up2, dn2, expected);
            failures++;
        end
        if (step < 3 && dvalid !== 1'b0) begin
            $display("FAIL %s after cycle %0d: dvalid %b, expected 0", name, step, dvalid);
            failures++;
        end
    endtask

    initial begin
        string       sdf, name;
        int          file, count, code;
        logic [2:0]  high [3];
        logic [2:0]  low [3];
        int          delay [3][3];
        int          edges [3][4];
        logic [31:0] lines [5];

        cmpclk_follows_clk = 1'b0;
        if ($value$plusargs("sdf=%s", sdf)) begin
            $display("annotating %s", sdf);
            $sdf_annotate(sdf, dut);
        end
        file = open_cases();
        power_up();

        // Run one frame for each line of the file
        while (!$feof(file)) begin
            count = $fscanf(file, {"%s %d %h %h %h %h %h %h %d %d %d %d %d %d %d %d %d ",
                                   "%d %d %d %d %d %d %d %d %d %d %d %d %h %h %h %h %h\n"},
                            name, code, high[0], low[0], high[1], low[1], high[2], low[2],
                            delay[0][0], delay[0][1], delay[0][2], delay[1][0], delay[1][1],
                            delay[1][2], delay[2][0], delay[2][1], delay[2][2],
                            edges[0][0], edges[0][1], edges[0][2], edges[0][3],
                            edges[1][0], edges[1][1], edges[1][2], edges[1][3],
                            edges[2][0], edges[2][1], edges[2][2], edges[2][3],
                            lines[0], lines[1], lines[2], lines[3], lines[4]);
            if (count != 34) begin
                $display("FAIL unreadable case after %0d frames", frames);
                failures++;
                break;
            end
            check_lines(name, 0, lines[0]);

            // Raise cmpclk, each rail at its decision and reset them as the comparators do
            // Edges are in ps from clk's rise: cmpclk at edges[0], each rail that decides
            // delay after cmpclk. cmpclk falls edges[1] after the last of three decisions,
            // or edges[2] after clk falls when one has not decided, and the rails reset
            // edges[3] after cmpclk. Cycle 3 moves no group, so its lines are checked
            // before the clear that ends the frame.
            for (int cycle = 0; cycle < 3; cycle++) begin
                int last, rise, fall, reset;
                bit decided;

                last = 0;
                decided = (high[cycle] | low[cycle]) == 3'b111;
                for (int bit_index = 0; bit_index < 3; bit_index++)
                    last = delay[cycle][bit_index] > last ? delay[cycle][bit_index] : last;
                rise = edges[cycle][0];
                fall = 2500 + edges[cycle][2];
                if (decided && rise + last + edges[cycle][1] < fall)
                    fall = rise + last + edges[cycle][1];
                reset = fall + edges[cycle][3];
                #0.1;
                start_count();
                // Step to 4.1 ns, past the latest reset of the rails
                for (int step = 1; step <= 80; step++) begin
                    #0.05;
                    if (step * 50 == rise)
                        cmpclk = 1'b1;
                    for (int bit_index = 0; bit_index < 3; bit_index++)
                        if (rise + delay[cycle][bit_index] == step * 50) begin
                            dp[bit_index] = high[cycle][bit_index];
                            dn[bit_index] = low[cycle][bit_index];
                        end
                    if (step * 50 == fall)
                        cmpclk = 1'b0;
                    if (step * 50 == reset) begin
                        dp = '0;
                        dn = '0;
                    end
                    if (cycle == 2 && step == 50) begin
                        check_count(name, 3);
                        check_lines(name, 3, lines[3]);
                    end
                end
                if (line_move > rail_rise && line_move - rail_rise > line_delay)
                    line_delay = line_move - rail_rise;

                // Hold the lines still from the rails' reset to the next rising edge
                if (cycle < 2)
                    check_count(name, cycle + 1);
                #0.001 holding = cycle < 2;
                #0.899 holding = 1'b0;
                if (cycle < 2)
                    check_lines(name, cycle + 1, lines[cycle + 1]);
            end

            // Check the code and the track window after cycle 3
            if (trk !== 1'b1) begin
                $display("FAIL %s: trk %b after cycle 3, expected 1", name, trk);
                failures++;
            end
            if (dout !== code[5:0] || dvalid !== 1'b1) begin
                $display("FAIL %s: dout %0d, dvalid %b, expected %0d and 1", name, dout, dvalid,
                         code);
                failures++;
            end

            // Check the lines once the clear has reached them, before the samplers open
            // hold keeps every plate at vcm until the sampling edge of the next frame, so
            // the clear only has to land within the first tracking period.
            #5.0;
            if ({up1, dn1, up2, dn2} !== lines[4]) begin
                $display("FAIL %s while tracking: up1 %b dn1 %b up2 %b dn2 %b, expected %h",
                         name, up1, dn1, up2, dn2, lines[4]);
                failures++;
            end
            frames++;
            #5.0;
        end
        $fclose(file);
        $display("frames = %0d", frames);
        $display("line_delay_ps = %0d", $rtoi(line_delay * 1000));
        $display("failures = %0d", failures);
        $finish;
    end
endmodule
