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

    // reset synchroniser
    // The clear acts at once and its release waits for clk, so no flop leaves reset in its
    // recovery window. The edge that sees enable is the one at which run rises, the second with
    // rst_n and enable high (the third if they rose inside the first flop's window).
    logic sync, run;

    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            sync <= 1'b0;
            run  <= 1'b0;
        end else begin
            sync <= 1'b1;
            run  <= sync;
        end
    end

    assign en_bias = run;

    // ready count: 0 selects 25, and counts below the floor are raised to it. The floor is the
    // smallest count at which the buffered output is within 1 mV at every corner and load, plus
    // two cycles (wake bench).
    localparam logic [5:0] FLOOR = 6'd17;

    logic [5:0] target;
    always_comb begin
        if (wake_cycles == 6'd0)
            target = 6'd25;
        else if (wake_cycles < FLOOR)
            target = FLOOR;
        else
            target = wake_cycles;
    end

    // buffer delay and ready count, from the edge that sees enable
    // en_buf follows en_bias by three cycles: the bias generator's own start takes up to 1.98 us
    // (bias_start, slow), which leaves a two-cycle gap no margin
    logic [1:0] buf_delay;
    logic [5:0] count;

    always_ff @(posedge clk or negedge run) begin
        if (!run) begin
            buf_delay <= 2'b00;
            en_buf    <= 1'b0;
            ready     <= 1'b0;
            count     <= 6'd0;
        end else begin
            buf_delay <= {buf_delay[0], en_bias};
            en_buf    <= buf_delay[1];

            if (!ready)
                count <= count + 6'd1;

            if (count == target - 6'd1)
                ready <= 1'b1;
        end
    end

endmodule
