`timescale 1ns / 1ps

// written from the sequencer's description, not from the rtl
// A rise of rst_n or enable within WINDOW of a clock edge may or may not be seen at that edge in a
// real circuit, so near then allows the outputs a lag of one edge either way.
module seq_model #(
    parameter realtime WINDOW = 1.0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic [5:0] wake_cycles,
    output int         edges,
    output int         count,
    output logic       near
);

    logic on;
    realtime rose, last_edge;

    assign on = (rst_n === 1'b1) && (enable === 1'b1);

    // counts below the floor are raised to it
    localparam int FLOOR = 17;

    always_comb begin
        if (wake_cycles == 6'd0)
            count = 25;
        else if (wake_cycles < FLOOR)
            count = FLOOR;
        else
            count = wake_cycles;
    end

    initial begin
        edges = 0;
        near = 1'b0;
        rose = -1.0e9;
        last_edge = -1.0e9;
    end

    // the clear is immediate
    always @(on) begin
        if (on !== 1'b1) begin
            edges = 0;
            near = 1'b0;
        end else begin
            rose = $realtime;
            near = (rose - last_edge) <= WINDOW;
        end
    end

    // an edge counts if on rose at or before it: decided a picosecond later, after every event of
    // the edge's own time step
    always @(posedge clk) begin
        last_edge = $realtime;
        #0.001;
        if (on === 1'b1 && rose <= last_edge) begin
            if (edges == 0 && last_edge - rose <= WINDOW)
                near = 1'b1;
            edges = edges + 1;
        end
    end

endmodule
