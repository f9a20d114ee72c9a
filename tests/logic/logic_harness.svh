// Logic under test with its ports and clock
    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic [2:0] dp = '0;
    logic [2:0] dn = '0;
    logic       trk, dvalid;
    logic [7:0] up1, dn1, up2, dn2;
    logic [5:0] dout;
    int         failures = 0;

    dunmerge_logic dut (.*);

    always #2.5 clk = ~clk;
