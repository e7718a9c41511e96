// Trim search testbench

`timescale 1ns / 1ps

module trim_sar_tb;

    localparam real PERIOD = 10.0;
    localparam real LSB_MV = 2.0;
    localparam int IDLE_DONE_EDGE = 8;
    localparam int RERUN_DONE_EDGE = 9;
    localparam int SPEC_DONE_EDGE = 9;
    localparam int WINDOW = 14;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b0;
    logic       comp = 1'b0;
    logic [5:0] code;
    logic       done;
    logic       half;

    real offset_mv = 0.0;
    int  failures = 0;
    int  searches = 0;

    trim_sar dut (
        .clk   (clk),
        .rst_n (rst_n),
        .en    (en),
        .comp  (comp),
        .code  (code),
        .done  (done),
        .half  (half)
    );

    always #(PERIOD / 2) clk = ~clk;

    function automatic real output_mv(input logic [5:0] value, input logic half_step);
        return offset_mv + LSB_MV * value + 0.5 * LSB_MV * half_step;
    endfunction

    // Strobe the model's output sign on every falling edge
    always @(negedge clk) comp <= output_mv(code, half) > 0.0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= 20)
            $display("FAIL at %0.1f ns: %s (offset %0.3f mV, code %b, done %b, half %b)",
                     $realtime, message, offset_mv, code, done, half);
    endfunction

    // Check the idle state
    task automatic check_idle(input string where);
        if (code !== 6'b100000 || done !== 1'b0 || half !== 1'b0)
            fail({"not idle ", where});
    endtask

    // Reset asynchronously, mid-cycle
    task automatic reset_to_idle();
        #3.3 rst_n = 1'b0;
        en = 1'b0;
        #1 check_idle("during reset");
        @(posedge clk);
        #4.1 rst_n = 1'b1;
        repeat (3) @(posedge clk);
        #1 check_idle("after reset");
    endtask

    // Check the final code against the model
    task automatic check_code(input string where);
        real at_code;
        at_code = output_mv(code, half);
        if (output_mv(6'd0, 1'b0) > 0.0) begin
            if (code !== 6'd0) fail({"code not 0 above range ", where});
        end else if (output_mv(6'd63, 1'b0) < 0.0) begin
            if (code !== 6'd63) fail({"code not 63 below range ", where});
        end else if (at_code > 0.5 * LSB_MV + 1e-9 || at_code <= -0.5 * LSB_MV) begin
            fail({"output more than half an LSB from zero ", where});
        end
    endtask

    // Run a search from a rising en placed after edge R0 and count edges
    task automatic search(input real phase, input int expected_done_edge, input string where);
        logic [5:0] previous;
        int last_change;
        int done_edge;
        int edge_count;
        logic done_seen_low;

        @(posedge clk);
        #(phase) en = 1'b1;
        previous = code;
        last_change = 0;
        done_edge = 0;
        done_seen_low = (done === 1'b0);
        for (edge_count = 1; edge_count <= WINDOW; edge_count++) begin
            @(posedge clk);
            #1;
            if ((^{code, done, half}) === 1'bx) fail({"unknown output ", where});
            if (half !== done) fail({"half differs from done ", where});
            if (code !== previous) last_change = edge_count;
            previous = code;
            if (done === 1'b0) done_seen_low = 1'b1;
            if (done === 1'b1 && done_seen_low && done_edge == 0) done_edge = edge_count;
        end
        searches++;

        if (done_edge == 0) fail({"done never rose ", where});
        else if (done_edge > SPEC_DONE_EDGE && expected_done_edge <= SPEC_DONE_EDGE)
            fail($sformatf("done at edge %0d, later than %0d %s", done_edge, SPEC_DONE_EDGE, where));
        else if (done_edge != expected_done_edge)
            fail($sformatf("done at edge %0d, designed for %0d %s", done_edge, expected_done_edge, where));
        if (last_change > done_edge)
            fail($sformatf("code changed at edge %0d after done at %0d %s", last_change, done_edge, where));
        check_code(where);
    endtask

    // Drop en and check that the result holds
    task automatic check_hold(input string where);
        logic [5:0] kept;
        kept = code;
        #2.7 en = 1'b0;
        repeat (6) begin
            @(posedge clk);
            #1;
            if (code !== kept || done !== 1'b1 || half !== 1'b1) fail({"result lost after en fell ", where});
        end
    endtask

    real offsets[$];
    int  index;
    int  step;

    initial begin
        $display("logic bench: building offset list");

        // Sweep the range and both ends in quarter steps
        for (step = -280; step <= 20; step++) offsets.push_back(0.25 * LSB_MV * step);

        // Add the edges between codes
        for (index = 0; index <= 64; index++) begin
            offsets.push_back(-LSB_MV * index + 0.01 * LSB_MV);
            offsets.push_back(-LSB_MV * index - 0.01 * LSB_MV);
        end
        $display("logic bench: %0d offsets", offsets.size());

        // Start from reset
        rst_n = 1'b0;
        #23 check_idle("in first reset");
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check_idle("after first reset");

        // Search from idle, hold, and search again
        for (index = 0; index < offsets.size(); index++) begin
            offset_mv = offsets[index];
            reset_to_idle();
            search(index % 5 == 0 ? 5.0 : 0.1, IDLE_DONE_EDGE, $sformatf("from idle, offset %0d", index));
            check_hold($sformatf("offset %0d", index));
            if (index % 4 == 0) begin
                offset_mv = offsets[offsets.size() - 1 - index];
                search(0.1, RERUN_DONE_EDGE, $sformatf("second search, offset %0d", index));
            end
            if (index % 100 == 0) $display("logic bench: %0d of %0d offsets, %0d failures", index, offsets.size(), failures);
        end

        // Reset in the middle of a search
        $display("logic bench: reset during a search");
        for (index = 0; index < 8; index++) begin
            offset_mv = -LSB_MV * (7 * index + 3.5);
            reset_to_idle();
            @(posedge clk);
            #0.1 en = 1'b1;
            repeat (3 + index % 5) @(posedge clk);
            #2.2 rst_n = 1'b0;
            en = 1'b0;
            #1 check_idle($sformatf("on reset during search %0d", index));
            @(posedge clk);
            #3 rst_n = 1'b1;
            repeat (4) @(posedge clk);
            #1 check_idle($sformatf("after reset during search %0d", index));
            search(0.1, IDLE_DONE_EDGE, $sformatf("after reset during search %0d", index));
        end

        $display("logic bench: %0d searches", searches);
        $display("BENCH_RESULT failures %0d", failures);
        $finish;
    end

endmodule
