// A W-bit Gray counter clocked by one ring, its output straight from flops.
`timescale 1ns / 1ps

module rovcco_gray_counter #(
    parameter int           W    = 14,
    parameter logic [W-1:0] INIT = '0
) (
    input  logic         clk,
    input  logic         rst_n,
    output logic [W-1:0] gray
);
    logic [1:0]   rst_sync;
    logic [W-1:0] bin;
    // reset asserted at once, released on the ring's own edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};
    end
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            bin  <= INIT;
            gray <= INIT ^ (INIT >> 1);
        end else if (rst_sync[1]) begin
            bin  <= bin + 1'b1;
            gray <= (bin + 1'b1) ^ ((bin + 1'b1) >> 1);
        end
    end
endmodule
