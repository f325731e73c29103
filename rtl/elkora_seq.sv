module elkora_seq (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] wake_cycles,
    output logic       en_bias,
    output logic       en_buf,
    output logic       ready
);

    // enable low clears everything without a clock, because the system may stop clk with it
    logic clear_n;
    assign clear_n = rst_n & enable;

    // ready count: 0 selects 25, counts below 3 are raised to 3 so ready never precedes en_buf
    logic [5:0] target;
    always_comb begin
        if (wake_cycles == 6'd0)
            target = 6'd25;
        else if (wake_cycles < 6'd3)
            target = 6'd3;
        else
            target = wake_cycles;
    end

    logic       buf_delay;
    logic [5:0] count;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            en_bias   <= 1'b0;
            buf_delay <= 1'b0;
            en_buf    <= 1'b0;
            ready     <= 1'b0;
            count     <= 6'd0;
        end else begin
            en_bias   <= enable;
            buf_delay <= en_bias;
            en_buf    <= buf_delay;

            // load on the edge that sees enable, then count down to ready
            if (!en_bias)
                count <= target;
            else if (count != 6'd0)
                count <= count - 6'd1;

            if (en_bias && count == 6'd1)
                ready <= 1'b1;
        end
    end

endmodule
