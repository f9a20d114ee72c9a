// Two-bit pass-through for the d_cosim shim test
module cosim_pair (
    input  logic [1:0] a,
    output logic [1:0] y
);
    assign y = a;
endmodule
