// Trim search shell for d_cosim

// vlnggen reorders separate ports, so every signal travels in one of two
// vectors. It numbers each vector from its most significant bit, so the
// d_cosim instance lists clk rst_n en comp and code5 to code0, done, half.
module trim_sar_cosim (
    input  wire [3:0] in,
    output wire [7:0] out
);

    trim_sar core (
        .clk   (in[3]),
        .rst_n (in[2]),
        .en    (in[1]),
        .comp  (in[0]),
        .code  (out[7:2]),
        .done  (out[1]),
        .half  (out[0])
    );

endmodule
