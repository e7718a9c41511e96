// Trim search shell for d_cosim

// vlnggen reorders separate ports, so every signal travels in one of two
// vectors. It numbers each vector from its most significant bit, so the
// d_cosim instance lists clk rst_n en comp and code5 to code0 then done.
module trim_sar_cosim (
    input  wire [3:0] in,
    output wire [6:0] out
);

    trim_sar core (
        .clk   (in[3]),
        .rst_n (in[2]),
        .en    (in[1]),
        .comp  (in[0]),
        .code  (out[6:1]),
        .done  (out[0])
    );

endmodule
