// dunmerge logic packed for d_cosim
module dunmerge_logic_cosim (
    input  logic [8:0]  inputs,
    output logic [39:0] outputs
);

    logic       trk, dvalid;
    logic [7:0] up1, dn1, up2, dn2;
    logic [5:0] dout;

    // Unpack clk, rst_n, cmpclk, dp[2:0], dn[2:0]
    dunmerge_logic logic_core (
        .clk    (inputs[8]),
        .rst_n  (inputs[7]),
        .cmpclk (inputs[6]),
        .dp     (inputs[5:3]),
        .dn     (inputs[2:0]),
        .trk    (trk),
        .up1    (up1),
        .dn1    (dn1),
        .up2    (up2),
        .dn2    (dn2),
        .dout   (dout),
        .dvalid (dvalid)
    );

    // Pack trk, up1, dn1, up2, dn2, dout, dvalid
    assign outputs = {trk, up1, dn1, up2, dn2, dout, dvalid};

endmodule
