// dunmerge sequencer and encoder
module dunmerge_logic (
    input  logic       clk,
    input  logic       rst_n,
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

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            slot  <= 5'b00001;
            clear <= 1'b1;
        end else if (slot == '0) begin
            // Restart a ring that came up empty, since a reset held from time zero
            // gives a two-state simulator no edge to act on
            slot  <= 5'b00001;
            clear <= 1'b1;
        end else begin
            slot  <= {slot[CYCLE2:TRACK1], slot[CYCLE3]};
            clear <= slot[CYCLE3] | slot[TRACK1];
        end
    end

    assign trk = clear;

    // Set-only decision registers
    // A register opens only while its cycle's slot is current and clk is high, so a
    // slot change on the falling edge can never let one cycle's rails set another's.
    logic [2:0] rail_hi, rail_lo;
    logic [2:0] open_cycle;
    logic [2:0] hi [3];
    logic [2:0] lo [2];

    assign rail_hi = dp & ~dn;
    assign rail_lo = dn & ~dp;
    assign open_cycle = {3{clk}} & slot[CYCLE3:CYCLE1];

    for (genvar cycle = 0; cycle < 3; cycle++) begin : g_cycle
        for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : g_bit
            always_latch begin
                if (clear)
                    hi[cycle][bit_index] = 1'b0;
                else if (open_cycle[cycle] && rail_hi[bit_index])
                    hi[cycle][bit_index] = 1'b1;
            end

            // Keep low decisions of cycles 1 and 2 only, since cycle 3 moves nothing
            if (cycle < 2) begin : g_low
                always_latch begin
                    if (clear)
                        lo[cycle][bit_index] = 1'b0;
                    else if (open_cycle[cycle] && rail_lo[bit_index])
                        lo[cycle][bit_index] = 1'b1;
                end
            end
        end
    end

    // Merge the live rails into the held decisions
    // A line follows its open cycle's rail directly, so the register is out of the
    // rail-to-line path and only keeps the line once the rail returns to reset.
    logic [2:0] hi1, hi2, lo1, lo2;
    assign hi1 = hi[0] | ({3{open_cycle[0]}} & rail_hi);
    assign hi2 = hi[1] | ({3{open_cycle[1]}} & rail_hi);
    assign lo1 = lo[0] | ({3{open_cycle[0]}} & rail_lo);
    assign lo2 = lo[1] | ({3{open_cycle[1]}} & rail_lo);

    // Drive DAC1, pre-shifted up
    // Lines 7 to 0 are the groups Ma, Mb, Y, X, P, Q1, Q2 and R. Bit 0 of a
    // decision vector is the low threshold, bit 1 the middle and bit 2 the high.
    logic active;
    assign active = ~clear;

    assign up1 = {active & ~hi1[1], active & ~hi1[2], lo1[0], lo1[0],
                  lo2[0], lo2[1], 1'b0, 1'b0};
    assign dn1 = {hi1[1], hi1[2], 1'b0, hi1[0],
                  hi2[0], hi2[1], hi2[1], hi2[2]};

    // Drive DAC2, pre-shifted down
    assign up2 = {lo1[1], lo1[0], 1'b0, lo1[2],
                  lo2[2], lo2[1], lo2[1], lo2[0]};
    assign dn2 = {active & ~lo1[1], active & ~lo1[0], hi1[2], hi1[2],
                  hi2[2], hi2[1], 1'b0, 1'b0};

    // Encode the thermometer counts
    function automatic logic [1:0] ones(input logic [2:0] bits);
        return {1'b0, bits[0]} + {1'b0, bits[1]} + {1'b0, bits[2]};
    endfunction

    logic [5:0] code;
    assign code = {ones(hi[0]), ones(hi[1]), ones(hi[2])};

    // Register the code at the end of cycle 3
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            dout   <= '0;
            dvalid <= 1'b0;
        end else begin
            dvalid <= slot[CYCLE3];
            if (slot[CYCLE3])
                dout <= code;
        end
    end

endmodule
