// Known-answer cases of rovcco_dig in Icarus: the ratio code's sign and rounding, the 14-bit wrap, the SUM
// window (a stopped ring, a missing IREF) and no unknown output after reset. Each case drives the two ring
// clocks at set periods for whole CLK periods and compares CODE, SUM and VALID with the values worked out
// from the counts by the ratio-code formula (printed beside each check). Prints "failures = N".

`timescale 1ns / 1ps

module tb_rovcco_dig;
    localparam int S0 = 1400;
    logic clk = 1'b0, rst_n = 1'b1, rp = 1'b0, rn = 1'b0;
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;
    int failures = 0;

    real half_p = 625.0, half_n = 625.0;   // ns: half periods of the rings
    bit  run_p = 1, run_n = 1;

    rovcco_dig #(.S0(S0), .SUM_NOM(1440)) dut (
        .CLK(clk), .RST_N(rst_n), .RINGP(rp), .RINGN(rn), .CODE(code), .SUM(sum), .VALID(valid));

    always begin #(half_p); if (run_p) rp = ~rp; end
    always begin #(half_n); if (run_n) rn = ~rn; end

    // one CLK period of 1 ms, rising edge 0.3 ms in (away from any ring edge of the periods used here)
    task automatic clk_cycle();
        #300000 clk = 1'b1;
        #500000 clk = 1'b0;
        #200000;
    endtask

    // CODE after CLK edge n describes the counts between edges n-3 and n-2: after a change of the rings,
    // four edges give the first sample wholly inside the new periods
    task automatic settle();
        repeat (4) clk_cycle();
    endtask

    task automatic check(input string what, input int want_code, input int want_sum, input bit want_valid);
        if ($isunknown({code, sum, valid})) begin
            $display("FAIL %s: unknown output code=%b sum=%b valid=%b", what, code, sum, valid);
            failures++;
        end else if ($signed(code) !== 16'(want_code) || sum !== 15'(want_sum) || valid !== want_valid) begin
            $display("FAIL %s: code=%0d sum=%0d valid=%b, want %0d %0d %b", what, $signed(code), sum, valid,
                     want_code, want_sum, want_valid);
            failures++;
        end else
            $display("ok   %s: code=%0d sum=%0d valid=%b", what, $signed(code), sum, valid);
    endtask

    task automatic reset();
        rst_n = 1'b1; #10 rst_n = 1'b0; #1000 rst_n = 1'b1;
    endtask

    // code = round(16 S0 (dP - dN) / (dP + dN))
    function automatic int ratio_code(input int dp, input int dn);
        real r;
        r = 16.0 * S0 * (dp - dn) / (dp + dn);
        return (r >= 0) ? int'($floor(r + 0.5)) : -int'($floor(-r + 0.5));
    endfunction

    initial begin
        // reset: no unknown output once reset is asserted and released
        reset();
        #100;
        if ($isunknown({code, sum, valid})) begin
            $display("FAIL reset: unknown output after reset"); failures++;
        end else if (valid !== 1'b0) begin
            $display("FAIL reset: VALID high after reset"); failures++;
        end else $display("ok   reset: outputs known, VALID low");

        // case 1: equal rings, 0.8 MHz each: 800 + 800 counts, code 0. VALID rises after the 4th edge.
        half_p = 625.0; half_n = 625.0;
        clk_cycle(); clk_cycle(); clk_cycle();
        if (valid !== 1'b0) begin $display("FAIL fill: VALID before the sampler holds two samples"); failures++; end
        else $display("ok   fill: VALID low for the first three edges");
        clk_cycle();
        check("equal rings", 0, 1600, 1'b1);

        // case 2: RINGP faster: 800 and 640 counts a ms: code = round(16*1400*160/1440) = 2489
        half_p = 625.0; half_n = 781.25;
        settle();
        check("P faster", ratio_code(800, 640), 1440, 1'b1);

        // case 3: swapped: the sign must swap
        half_p = 781.25; half_n = 625.0;
        settle();
        check("N faster", ratio_code(640, 800), 1440, 1'b1);

        // the counters start 1500 below the 14-bit wrap, so case 1 already crossed it; case 4 runs long
        // enough to cross it again with unequal rings (about 8000 counts each)
        half_p = 500.0; half_n = 625.0;           // 1000 and 800 counts a ms
        repeat (8) clk_cycle();   // more than settle(): the counts cross 16384 on the way
        check("after the 14-bit wrap", ratio_code(1000, 800), 1800, 1'b1);

        // case 5: ring N stopped: SUM = 1000 is inside its window, but the code reads full scale (16 x S0);
        // VALID must be low
        run_n = 0;
        settle();
        check("ring N stopped", 16 * S0, 1000, 1'b0);

        // case 6: both stopped (missing IREF): SUM = 0, VALID must be low
        run_p = 0; run_n = 0;
        settle();
        check("both rings stopped (missing IREF)", 0, 0, 1'b0);

        // case 7: SUM above +50% of its design value: 1250 + 1250 = 2500 > 2160
        run_p = 1; run_n = 1; half_p = 400.0; half_n = 400.0;
        settle();
        check("SUM above its window", 0, 2500, 1'b0);

        // case 8: SUM at the window's lower edge: 400 + 320 = 720 = 1440 / 2
        half_p = 1250.0; half_n = 1562.5;
        settle();
        check("SUM at the window's lower edge", ratio_code(400, 320), 720, 1'b1);

        $display("failures = %0d", failures);
        $finish;
    end
endmodule
