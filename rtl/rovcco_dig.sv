// The channel's logic: two ring counters sampled on CLK and the ratio code of their differences.

`timescale 1ns / 1ps

module rovcco_dig #(
    parameter int S0      = 1416,   // ratio scale: counts per unit of (dP - dN)/SUM; sets G0 = 1 count/nA
    parameter int SUM_NOM = 1440    // design value of dP + dN in one 1 ms sample (both rings near 0.72 MHz)
) (
    input  logic        CLK,        // sample clock, 1 kHz
    input  logic        RST_N,      // asynchronous reset, active low
    input  logic        RINGP,      // ring P output, a clock
    input  logic        RINGN,      // ring N output, a clock
    output logic [15:0] CODE,       // S0 (dP - dN) / SUM, 4 fractional bits
    output logic [14:0] SUM,        // dP + dN of the last sample
    output logic        VALID       // CODE and SUM are a good sample
);
    localparam int          W        = 14;
    localparam logic [W-1:0] CNT_INIT = W'(16384 - 1500);

    logic [W-1:0] gray_p, gray_n;

    rovcco_gray_counter #(.W(W), .INIT(CNT_INIT)) u_cnt_p (.clk(RINGP), .rst_n(RST_N), .gray(gray_p));
    rovcco_gray_counter #(.W(W), .INIT(CNT_INIT)) u_cnt_n (.clk(RINGN), .rst_n(RST_N), .gray(gray_n));

    // 2-flop samplers on CLK: only one Gray bit moves at a time, so the first flop's value is a count
    // taken just before or just after the edge, never a mix.
    logic [W-1:0] s1_p, s2_p, s1_n, s2_n;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            s1_p <= '0; s2_p <= '0; s1_n <= '0; s2_n <= '0;
        end else begin
            s1_p <= gray_p; s2_p <= s1_p;
            s1_n <= gray_n; s2_n <= s1_n;
        end
    end

    function automatic logic [W-1:0] gray2bin(input logic [W-1:0] g);
        logic [W-1:0] b;
        b[W-1] = g[W-1];
        for (int i = W - 2; i >= 0; i--) b[i] = b[i+1] ^ g[i];
        return b;
    endfunction

    logic [W-1:0] bin_p, bin_n, last_p, last_n;
    assign bin_p = gray2bin(s2_p);
    assign bin_n = gray2bin(s2_n);

    // first differences mod 2^14, then combined
    logic [W-1:0] d_p, d_n;
    assign d_p = bin_p - last_p;
    assign d_n = bin_n - last_n;

    logic [W:0]   sum;                         // 15 bits: dP + dN
    logic signed [W+1:0] diff;                 // 16 bits signed: dP - dN
    assign sum  = {1'b0, d_p} + {1'b0, d_n};
    assign diff = $signed({2'b00, d_p}) - $signed({2'b00, d_n});

    // CODE = round(16 S0 diff / sum), half away from zero, saturated to 16 bits
    localparam int QW = 34;   // |2 x 16 x S0 x diff| < 2^33 for S0 < 8192
    logic signed [QW-1:0] num, den, quo;
    assign num = $signed(QW'(32 * S0)) * diff;     // 2 x 16 x S0 x diff
    assign den = $signed({{(QW-W-2){1'b0}}, sum, 1'b0});   // 2 x sum
    always_comb begin
        if (sum == '0) quo = '0;
        else if (num >= 0) quo = (num + (den >>> 1)) / den;
        else quo = (num - (den >>> 1)) / den;
    end

    logic signed [15:0] code_sat;
    assign code_sat = (quo > $signed(QW'(32767)))  ? 16'sh7fff :
                      (quo < -$signed(QW'(32768))) ? 16'sh8000 : 16'(quo);

    localparam logic [W:0] SUM_LO = (W+1)'(SUM_NOM / 2);
    localparam logic [W:0] SUM_HI = (W+1)'(SUM_NOM + SUM_NOM / 2);
    // each ring must count too: at full scale the slower ring still makes about a quarter of SUM_NOM, so a
    // floor of SUM_NOM / 8 catches one stopped ring, whose code would read full scale inside the SUM window
    localparam logic [W-1:0] RING_LO = W'(SUM_NOM / 8);

    // fill counts CLK edges since reset: s2 holds a count after the 2nd edge, last after the 3rd. The
    // counters start two ring edges after release, which may fall after the 1st CLK edge, so the first
    // difference (edges 1 to 2) can be short: VALID waits for the difference of edges 2 to 3.
    logic [2:0] fill;
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            last_p <= '0; last_n <= '0; fill <= '0;
            CODE <= '0; SUM <= '0; VALID <= 1'b0;
        end else begin
            last_p <= bin_p;
            last_n <= bin_n;
            if (fill != 3'd4) fill <= fill + 3'd1;
            CODE  <= code_sat;
            SUM   <= sum;
            VALID <= (fill == 3'd4) && (sum >= SUM_LO) && (sum <= SUM_HI) && (d_p >= RING_LO) && (d_n >= RING_LO);
        end
    end
endmodule
