// Trim search reset test

`timescale 1ns / 1ps

module trim_sar_reset_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b0;
    logic       comp = 1'bx;
    logic [5:0] code;
    logic       done;
    logic       half;
    logic [7:0] outputs;
    logic [7:0] unknown = 8'b0;
    int         unknown_outputs;
    int         bit_index;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .comp  (comp),
        .code  (code),
        .done  (done),
        .half  (half)
    );

    assign outputs = {code, done, half};

    // Mark every output bit that is unknown now
    task automatic sample();
        for (bit_index = 0; bit_index < 8; bit_index++)
            if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                unknown[bit_index] = 1'b1;
    endtask

    initial begin
        // Flops power up unknown, and the comparator output stays unknown
        // throughout, because nothing may depend on it while idle.
        #2;
        if ((^outputs) !== 1'bx) begin
            $display("reset test: outputs were known before reset, so the test proves nothing");
            $display("RESET_RESULT unknown_outputs 8");
            $finish;
        end
        $display("reset test: outputs unknown before reset");

        // Assert reset with the clock stopped
        rst_n = 1'b0;
        #1 sample();

        // Clock through reset and release it
        repeat (3) begin
            #5 clk = 1'b1;
            #1 sample();
            #4 clk = 1'b0;
        end
        rst_n = 1'b1;
        $display("reset test: reset released");

        // Run idle with en low
        repeat (6) begin
            #5 clk = 1'b1;
            #1 sample();
            #4 clk = 1'b0;
            #1 sample();
        end

        unknown_outputs = 0;
        for (bit_index = 0; bit_index < 8; bit_index++)
            unknown_outputs += unknown[bit_index];
        $display("reset test: code %b, done %b, half %b", code, done, half);
        $display("RESET_RESULT unknown_outputs %0d", unknown_outputs);
        $finish;
    end

endmodule
