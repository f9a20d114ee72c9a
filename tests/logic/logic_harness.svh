// Logic under test with its ports and clock
    logic       clk = 1'b1;
    logic       rst_n = 1'b1;
    logic       cmpclk = 1'b0;
    logic [2:0] dp = '0;
    logic [2:0] dn = '0;
    logic       trk, dvalid;
    logic [7:0] up1, dn1, up2, dn2;
    logic [5:0] dout;
    int         failures = 0;

    dunmerge_logic dut (.*);

    always #2.5 clk = ~clk;

    // Raise cmpclk in periods 3 to 5 and drop it after clk falls, as the buffers do
    // A testbench that times cmpclk itself clears cmpclk_follows_clk at time zero.
    bit         cmpclk_follows_clk = 1'b1;
    always @(posedge clk)
        if (cmpclk_follows_clk && $rtoi($realtime) % 25 >= 9)
            cmpclk <= #0.3 1'b1;
    always @(negedge clk)
        if (cmpclk_follows_clk)
            cmpclk <= #0.25 1'b0;

    // Open the cases file named by +cases
    function automatic int open_cases();
        string path;
        int    file;
        if (!$value$plusargs("cases=%s", path)) begin
            $display("no cases file given");
            $finish;
        end
        file = $fopen(path, "r");
        if (file == 0) begin
            $display("cannot open %s", path);
            $finish;
        end
        return file;
    endfunction

    // Pulse reset as at power-up, then wait for cycle 1 of frame 0
    task automatic power_up();
        #0.2 rst_n = 1'b0;
        #0.8 rst_n = 1'b1;
        #8.9;
    endtask
