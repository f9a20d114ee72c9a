// Logic stub with trk, dout and dvalid left undriven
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
    assign up1 = '0;
    assign dn1 = '0;
    assign up2 = '0;
    assign dn2 = '0;
endmodule
