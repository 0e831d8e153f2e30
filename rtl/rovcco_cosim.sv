// rovcco_cosim: rovcco_dig with one input vector and one output vector, as ngspice's d_cosim wants them.
// d_cosim lists a vector's bits from the most significant down, inputs first, then outputs:
//   inputs  [CLK RST_N RINGP RINGN]                      = din[3:0]
//   outputs [VALID SUM[14] .. SUM[0] CODE[15] .. CODE[0]] = dout[31:0]
// Give the adc_bridge in front of it one threshold (in_low = in_high = VDDA/2): a band between them makes
// each edge pass through X, which Icarus counts as two rising edges.
// Latency: CODE, SUM and VALID after CLK edge n describe the counts between edges n-3 and n-2 (capture flop,
// sync flop, output register); VALID first rises after the 4th edge after reset.

`timescale 1ns / 1ps

module rovcco_cosim #(
    parameter int S0      = 1416,
    parameter int SUM_NOM = 1440
) (
    input  logic [3:0]  din,
    output logic [31:0] dout
);
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;

    rovcco_dig #(.S0(S0), .SUM_NOM(SUM_NOM)) u_dig (
        .CLK(din[3]), .RST_N(din[2]), .RINGP(din[1]), .RINGN(din[0]),
        .CODE(code), .SUM(sum), .VALID(valid)
    );

    assign dout = {valid, sum, code};
endmodule
