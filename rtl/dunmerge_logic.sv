// dunmerge sequencer and encoder
module dunmerge_logic (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cmpclk,
    input  logic [2:0] dp,
    input  logic [2:0] dn,
    output logic       trk,
    output logic [7:0] up1,
    output logic [7:0] dn1,
    output logic [7:0] up2,
    output logic [7:0] dn2,
    output logic [5:0] dout,
    output logic       dvalid
);

    // Frame slots, one-hot, advanced on the falling edge
    // Slot 1 is the second tracking period and needs no name.
    localparam int TRACK1 = 0;
    localparam int CYCLE1 = 2;
    localparam int CYCLE2 = 3;
    localparam int CYCLE3 = 4;

    logic [4:0] slot;
    logic       clear;
    logic       track;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot  <= 5'b00001;
            clear <= 1'b1;
            track <= 1'b1;
        end else if (slot == '0) begin
            // Restart a ring that came up empty, since a reset held from time zero
            // gives a two-state simulator no edge to act on
            slot  <= 5'b00001;
            clear <= 1'b1;
            track <= 1'b1;
        end else begin
            slot  <= {slot[CYCLE2:TRACK1], slot[CYCLE3]};
            clear <= slot[CYCLE3] | slot[TRACK1];
            track <= slot[CYCLE2] | slot[CYCLE3];
        end
    end

    // Open the track window a period ahead of the samplers
    // The buffers retime trk on the falling edge, so the samplers track from the edge
    // that ends cycle 3 to the one that ends slot 1, and the logic's delay is out of
    // the sampling instant.
    assign trk = track;

    // Set-only decision latches
    // A latch sets only from its own cycle's window, which cmpclk and the rails, not the
    // clock tree, close. A latch clears through its own input, apart from the set, since
    // a latch whose data and enable both follow the clear races at every release.
    logic [2:0] open_cycle;
    logic [2:0] hi [3];
    logic [2:0] dp_n, dn_n;
    logic       active;

    // Open each cycle's window from its slot, taken only while the comparators are quiet
    // A window latch follows its slot only while cmpclk and every rail are low, so a
    // window opens long before its cycle's first rail and closes only after the last
    // rail of its cycle has reset, and a slot that moves while cmpclk or a rail is
    // still high, as it does with no clock tree, opens no other window.
    logic quiet_n;

    dunmerge_quiet u_quiet (.cmpclk(cmpclk), .dp(dp), .dn(dn), .quiet_n(quiet_n));
    dunmerge_window u_open1 (.quiet_n(quiet_n), .slot(slot[CYCLE1]), .open(open_cycle[0]));
    dunmerge_window u_open2 (.quiet_n(quiet_n), .slot(slot[CYCLE2]), .open(open_cycle[1]));
    dunmerge_window u_open3 (.quiet_n(quiet_n), .slot(slot[CYCLE3]), .open(open_cycle[2]));

    // Repeat the windows of cycles 1 and 2 for DAC2's lines, to halve each latch's load
    logic [1:0] open_dac2;

    dunmerge_window u_open1b (.quiet_n(quiet_n), .slot(slot[CYCLE1]), .open(open_dac2[0]));
    dunmerge_window u_open2b (.quiet_n(quiet_n), .slot(slot[CYCLE2]), .open(open_dac2[1]));

    // Invert the clear and each rail once, with kit gates sized for their loads
    // The flow keeps these nets as written, because every gate that they reach is kept.
    // A rail's inverse feeds the gates of its opposite rail, so minimum inverters keep
    // the load on the rails low.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__inv_8 u_active (.A(clear), .Y(active));
    sky130_fd_sc_hd__inv_1 u_dp0_n (.A(dp[0]), .Y(dp_n[0]));
    sky130_fd_sc_hd__inv_1 u_dp1_n (.A(dp[1]), .Y(dp_n[1]));
    sky130_fd_sc_hd__inv_1 u_dp2_n (.A(dp[2]), .Y(dp_n[2]));
    sky130_fd_sc_hd__inv_1 u_dn0_n (.A(dn[0]), .Y(dn_n[0]));
    sky130_fd_sc_hd__inv_1 u_dn1_n (.A(dn[1]), .Y(dn_n[1]));
    sky130_fd_sc_hd__inv_1 u_dn2_n (.A(dn[2]), .Y(dn_n[2]));
`else
    assign active = ~clear;
    assign dp_n = ~dp;
    assign dn_n = ~dn;
`endif

    // Keep the high decisions of every cycle for the encoder
    // Each line keeps its own decision, so the low decisions need no latch.
    dunmerge_decision u_hi1_0 (.active(active), .open(open_cycle[0]),
        .rail(dp[0]), .other_n(dn_n[0]), .held(hi[0][0]));
    dunmerge_decision u_hi1_1 (.active(active), .open(open_cycle[0]),
        .rail(dp[1]), .other_n(dn_n[1]), .held(hi[0][1]));
    dunmerge_decision u_hi1_2 (.active(active), .open(open_cycle[0]),
        .rail(dp[2]), .other_n(dn_n[2]), .held(hi[0][2]));
    dunmerge_decision u_hi2_0 (.active(active), .open(open_cycle[1]),
        .rail(dp[0]), .other_n(dn_n[0]), .held(hi[1][0]));
    dunmerge_decision u_hi2_1 (.active(active), .open(open_cycle[1]),
        .rail(dp[1]), .other_n(dn_n[1]), .held(hi[1][1]));
    dunmerge_decision u_hi2_2 (.active(active), .open(open_cycle[1]),
        .rail(dp[2]), .other_n(dn_n[2]), .held(hi[1][2]));
    dunmerge_decision u_hi3_0 (.active(active), .open(open_cycle[2]),
        .rail(dp[0]), .other_n(dn_n[0]), .held(hi[2][0]));
    dunmerge_decision u_hi3_1 (.active(active), .open(open_cycle[2]),
        .rail(dp[1]), .other_n(dn_n[1]), .held(hi[2][1]));
    dunmerge_decision u_hi3_2 (.active(active), .open(open_cycle[2]),
        .rail(dp[2]), .other_n(dn_n[2]), .held(hi[2][2]));

    // Drive every line from its own latch
    // Each line is its own set-only latch of kit gates, set by its cycle's rail and
    // cleared by the frame's clear, so a line is two gates from its rail whether the
    // rail is still high or has reset, and no latch of another line or of the encoder
    // loads the path. Lines 7 to 0 are the
    // groups Ma, Mb, Y, X, P, Q1, Q2 and R. Bit 0 of a decision vector is the low
    // threshold, bit 1 the middle and bit 2 the high.

    // Drive DAC1's up lines, pre-shifted up
    dunmerge_release_line u_up1_7 (.active(active), .open(open_cycle[0]),
        .rail(dp[1]), .other_n(dn_n[1]), .line(up1[7]));
    dunmerge_release_line u_up1_6 (.active(active), .open(open_cycle[0]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(up1[6]));
    dunmerge_line u_up1_5 (.active(active), .open(open_cycle[0]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(up1[5]));
    dunmerge_line u_up1_4 (.active(active), .open(open_cycle[0]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(up1[4]));
    dunmerge_line u_up1_3 (.active(active), .open(open_cycle[1]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(up1[3]));
    dunmerge_line u_up1_2 (.active(active), .open(open_cycle[1]),
        .rail(dn[1]), .other_n(dp_n[1]), .line(up1[2]));
    assign up1[1] = 1'b0;
    assign up1[0] = 1'b0;

    // Drive DAC1's down lines
    dunmerge_line u_dn1_7 (.active(active), .open(open_cycle[0]),
        .rail(dp[1]), .other_n(dn_n[1]), .line(dn1[7]));
    dunmerge_line u_dn1_6 (.active(active), .open(open_cycle[0]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(dn1[6]));
    assign dn1[5] = 1'b0;
    dunmerge_line u_dn1_4 (.active(active), .open(open_cycle[0]),
        .rail(dp[0]), .other_n(dn_n[0]), .line(dn1[4]));
    dunmerge_line u_dn1_3 (.active(active), .open(open_cycle[1]),
        .rail(dp[0]), .other_n(dn_n[0]), .line(dn1[3]));
    dunmerge_line u_dn1_2 (.active(active), .open(open_cycle[1]),
        .rail(dp[1]), .other_n(dn_n[1]), .line(dn1[2]));
    dunmerge_line u_dn1_1 (.active(active), .open(open_cycle[1]),
        .rail(dp[1]), .other_n(dn_n[1]), .line(dn1[1]));
    dunmerge_line u_dn1_0 (.active(active), .open(open_cycle[1]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(dn1[0]));

    // Drive DAC2's up lines
    dunmerge_line u_up2_7 (.active(active), .open(open_dac2[0]),
        .rail(dn[1]), .other_n(dp_n[1]), .line(up2[7]));
    dunmerge_line u_up2_6 (.active(active), .open(open_dac2[0]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(up2[6]));
    assign up2[5] = 1'b0;
    dunmerge_line u_up2_4 (.active(active), .open(open_dac2[0]),
        .rail(dn[2]), .other_n(dp_n[2]), .line(up2[4]));
    dunmerge_line u_up2_3 (.active(active), .open(open_dac2[1]),
        .rail(dn[2]), .other_n(dp_n[2]), .line(up2[3]));
    dunmerge_line u_up2_2 (.active(active), .open(open_dac2[1]),
        .rail(dn[1]), .other_n(dp_n[1]), .line(up2[2]));
    dunmerge_line u_up2_1 (.active(active), .open(open_dac2[1]),
        .rail(dn[1]), .other_n(dp_n[1]), .line(up2[1]));
    dunmerge_line u_up2_0 (.active(active), .open(open_dac2[1]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(up2[0]));

    // Drive DAC2's down lines, pre-shifted down
    dunmerge_release_line u_dn2_7 (.active(active), .open(open_dac2[0]),
        .rail(dn[1]), .other_n(dp_n[1]), .line(dn2[7]));
    dunmerge_release_line u_dn2_6 (.active(active), .open(open_dac2[0]),
        .rail(dn[0]), .other_n(dp_n[0]), .line(dn2[6]));
    dunmerge_line u_dn2_5 (.active(active), .open(open_dac2[0]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(dn2[5]));
    dunmerge_line u_dn2_4 (.active(active), .open(open_dac2[0]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(dn2[4]));
    dunmerge_line u_dn2_3 (.active(active), .open(open_dac2[1]),
        .rail(dp[2]), .other_n(dn_n[2]), .line(dn2[3]));
    dunmerge_line u_dn2_2 (.active(active), .open(open_dac2[1]),
        .rail(dp[1]), .other_n(dn_n[1]), .line(dn2[2]));
    assign dn2[1] = 1'b0;
    assign dn2[0] = 1'b0;

    // Encode the thermometer counts
    function automatic logic [1:0] ones(input logic [2:0] bits);
        return {1'b0, bits[0]} + {1'b0, bits[1]} + {1'b0, bits[2]};
    endfunction

    // Register the counts of cycles 1 and 2 and cycle 3's raw decisions
    // Cycle 3's decisions are registered before they are counted, so a late decision has
    // only its register's enable and setup to meet before clk falls, and its count
    // settles well ahead of the next rising edge.
    logic [1:0] count1, count2;
    logic [2:0] decided3;

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count1   <= '0;
            count2   <= '0;
            decided3 <= '0;
            dvalid   <= 1'b0;
        end else begin
            dvalid <= slot[CYCLE3];
            if (slot[CYCLE3]) begin
                count1   <= ones(hi[0]);
                count2   <= ones(hi[1]);
                decided3 <= hi[2];
            end
        end
    end

    // Count cycle 3 after its register in two kept gates
    // Synthesis otherwise folds the count into a full adder, whose 1.3 ns at the slow
    // corner leaves dout unsettled at the next rising edge.
    logic [1:0] count3;
    dunmerge_count u_count3 (.bits(decided3), .count(count3));

    // Assemble the code
    assign dout = {count1, count2, count3};

endmodule

// Comparators' activity, high while cmpclk or any rail is high
(* keep_hierarchy *)
module dunmerge_quiet (
    input  logic       cmpclk,
    input  logic [2:0] dp,
    input  logic [2:0] dn,
    output logic       quiet_n
);
`ifdef SYNTHESIS
    logic high_quiet, low_quiet;

    sky130_fd_sc_hd__nor4_1 u_high (.A(cmpclk), .B(dp[0]), .C(dp[1]), .D(dp[2]), .Y(high_quiet));
    sky130_fd_sc_hd__nor3_1 u_low (.A(dn[0]), .B(dn[1]), .C(dn[2]), .Y(low_quiet));
    sky130_fd_sc_hd__nand2_1 u_busy (.A(high_quiet), .B(low_quiet), .Y(quiet_n));
`else
    assign quiet_n = cmpclk | (|dp) | (|dn);
`endif
endmodule

// Cycle window, the cycle's slot latched while the comparators are quiet
(* keep_hierarchy *)
module dunmerge_window (
    input  logic quiet_n,
    input  logic slot,
    output logic open
);
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlxtn_4 u_gate (.D(slot), .GATE_N(quiet_n), .Q(open));
`else
    always_latch begin
        if (!quiet_n)
            open = slot;
    end
`endif
endmodule

// Set-only decision latch
// A pair of cross-coupled gates holds the decision, because the kit's latches and flops
// take 0.7 ns to 1 ns from enable, set or reset to their output at ss_100C_1v60. The
// stock flow gets the kit's gates directly, since the loop is out of synthesis' reach.
// The set gate is a minimum gate, to keep the load on the rails low.
(* keep_hierarchy *)
module dunmerge_decision (
    input  logic active,
    input  logic open,
    input  logic rail,
    input  logic other_n,
    output logic held
);
`ifdef SYNTHESIS
    logic set_n, keep_n;

    sky130_fd_sc_hd__nand3_1 u_set (.A(other_n), .B(open), .C(rail), .Y(set_n));
    sky130_fd_sc_hd__nand2_1 u_hold (.A(set_n), .B(keep_n), .Y(held));
    sky130_fd_sc_hd__nand2_1 u_keep (.A(active), .B(held), .Y(keep_n));
`else
    always_latch begin
        if (open && rail && other_n)
            held = 1'b1;
        else if (!active)
            held = 1'b0;
    end
`endif
endmodule

// Line set by its cycle's rail and held by its own latch until the clear
// The driver repeats the latch's hold gate at the line's load, so the latch's loop stays
// light and turns well within the rail's shortest high time, and the line is two gates
// from its rail.
(* keep_hierarchy *)
module dunmerge_line (
    input  logic active,
    input  logic open,
    input  logic rail,
    input  logic other_n,
    output logic line
);
`ifdef SYNTHESIS
    logic enable, set_n, held, keep_n;

    sky130_fd_sc_hd__and2_1 u_enable (.A(open), .B(other_n), .X(enable));
    sky130_fd_sc_hd__nand2_2 u_set (.A(enable), .B(rail), .Y(set_n));
    sky130_fd_sc_hd__nand2_1 u_hold (.A(set_n), .B(keep_n), .Y(held));
    sky130_fd_sc_hd__nand2_2 u_keep (.A(active), .B(held), .Y(keep_n));
    sky130_fd_sc_hd__nand2_4 u_drive (.A(set_n), .B(keep_n), .Y(line));
`else
    always_latch begin
        if (open && rail && other_n)
            line = 1'b1;
        else if (!active)
            line = 1'b0;
    end
`endif
endmodule

// Pre-shift line released by its cycle's rail and held released until the clear
// One and-or-invert gate takes the line low from the rail or from the latch, and keeps
// it high while the latch is clear, through tracking too. The drivers park the
// pre-shift groups at vcm until hold rises, so only hold times the pre-shift.
(* keep_hierarchy *)
module dunmerge_release_line (
    input  logic active,
    input  logic open,
    input  logic rail,
    input  logic other_n,
    output logic line
);
`ifdef SYNTHESIS
    logic enable, set_n, held, keep_n;

    sky130_fd_sc_hd__and2_1 u_enable (.A(open), .B(other_n), .X(enable));
    sky130_fd_sc_hd__nand2_2 u_set (.A(enable), .B(rail), .Y(set_n));
    sky130_fd_sc_hd__nand2_2 u_hold (.A(set_n), .B(keep_n), .Y(held));
    sky130_fd_sc_hd__nand2_1 u_keep (.A(active), .B(held), .Y(keep_n));
    sky130_fd_sc_hd__a21oi_2 u_drive (.A1(enable), .A2(rail), .B1(held), .Y(line));
`else
    logic released;

    always_latch begin
        if (open && rail && other_n)
            released = 1'b1;
        else if (!active)
            released = 1'b0;
    end

    assign line = ~released;
`endif
endmodule

// Count of three decisions as majority and parity
(* keep_hierarchy *)
module dunmerge_count (
    input  logic [2:0] bits,
    output logic [1:0] count
);
    dunmerge_majority u_majority (.bits(bits), .high(count[1]));
    dunmerge_parity u_parity (.bits(bits), .odd(count[0]));
endmodule

(* keep_hierarchy *)
module dunmerge_majority (
    input  logic [2:0] bits,
    output logic high
);
    assign high = (bits[0] & bits[1]) | (bits[1] & bits[2]) | (bits[0] & bits[2]);
endmodule

(* keep_hierarchy *)
module dunmerge_parity (
    input  logic [2:0] bits,
    output logic odd
);
    assign odd = bits[0] ^ bits[1] ^ bits[2];
endmodule
