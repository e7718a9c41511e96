// Offset trim search

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       comp,
    output logic [5:0] code,
    output logic       done,
    output logic       half
);

    localparam logic [5:0] MSB_TRIAL = 6'b100000;

    logic       en_meta;
    logic       en_sync;
    logic       en_last;
    logic       busy;
    logic [5:0] trial;
    logic       start;
    logic       idle;

    assign start = en_sync & ~en_last;
    assign idle  = ~busy & ~done;

    // The MSB trial stays applied while idle, so the first edge of a search
    // from reset already decides bit 5. A search started from any other state
    // applies the MSB trial first and takes one clock more.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            en_meta <= 1'b0;
            en_sync <= 1'b0;
            en_last <= 1'b0;
            code    <= MSB_TRIAL;
            trial   <= MSB_TRIAL;
            busy    <= 1'b0;
            done    <= 1'b0;
        end else begin
            // synchronise enable
            en_meta <= en;
            en_sync <= en_meta;
            en_last <= en_sync;

            if (start && !idle) begin
                code  <= MSB_TRIAL;
                trial <= MSB_TRIAL;
                busy  <= 1'b1;
                done  <= 1'b0;
            end else if (start || busy) begin
                // decide the trial bit and apply the next one
                code  <= (comp ? code & ~trial : code) | (trial >> 1);
                trial <= trial >> 1;
                busy  <= trial != 6'b000001;
                done  <= trial == 6'b000001;
            end
        end
    end

    // The half-LSB step is applied exactly while done is high.
    assign half = done;

endmodule
