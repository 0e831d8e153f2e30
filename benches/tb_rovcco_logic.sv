// Self-checking bench of rovcco_dig fed by the model of the analog chain, and one such part on a tester.

`timescale 1ns / 1ps

// Icarus passes no parameter of the parent into the model's string parameter, only a literal
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

module tb_rovcco_logic;
    localparam int  CNT_WRAP = 1500;        // counts from the counters' reset value to the 14-bit wrap
    localparam int  SYNC     = 2;           // ring edges the counter's reset synchroniser swallows
    localparam int  HIST     = 8;           // CLK edges kept for the predictions
    localparam real T_CLK    = 1.0e6;       // ns

    // ---- MODEL AND LOGIC ----
    real        iin = 0.0, iref = 1.0e-6, noise_p = 0.0, noise_n = 0.0;
    logic [5:0] trim = 6'd32;
    logic       clk = 1'b0, rst_n = 1'b1;
    wire        ringp, ringn;
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;

    rovcco_model #(.PARAMS(`MODEL_PARAMS)) u_model (
        .iin(iin), .iref(iref), .trim(trim), .noise_p(noise_p), .noise_n(noise_n), .RINGP(ringp), .RINGN(ringn));

    rovcco_dig dut (.CLK(clk), .RST_N(rst_n), .RINGP(ringp), .RINGN(ringn), .CODE(code), .SUM(sum), .VALID(valid));

    int    s0, sum_nom;
    int    failures = 0, reset_unknowns = 0;
    string case_name = "power-on";

    task automatic report(input bit pass, input string what);
        if (pass) $display("ok   %s", what);
        else begin
            $display("FAIL %s", what);
            failures++;
        end
    endtask

    function automatic int unknown_bits();
        int n = 0;
        for (int i = 0; i < 16; i++) if ($isunknown(code[i])) n++;
        for (int i = 0; i < 15; i++) if ($isunknown(sum[i])) n++;
        if ($isunknown(valid)) n++;
        return n;
    endfunction

    // ---- RING EDGES SEEN BY THE BENCH ----
    int  edges_p = 0, edges_n = 0;          // rising edges since time 0
    real last_p = -1.0, last_n = -1.0;      // time of the latest rising edge, ns

    always @(posedge ringp) begin edges_p++; last_p = $realtime; end
    always @(posedge ringn) begin edges_n++; last_n = $realtime; end

    // ---- PREDICTION ----
    // round(16 S0 (dP - dN) / (dP + dN)), half away from zero, saturated to 16 bits; 0 with no counts
    function automatic int ratio_code(input int dp, input int dn);
        real r;
        int  q;
        if (dp + dn == 0) return 0;
        r = 16.0 * s0 * (dp - dn) / (dp + dn);
        q = (r >= 0.0) ? int'($floor(r + 0.5)) : -int'($floor(-r + 0.5));
        if (q > 32767) q = 32767;
        if (q < -32768) q = -32768;
        return q;
    endfunction

    function automatic bit valid_of(input int dp, input int dn);
        int total;
        total = dp + dn;
        return total >= sum_nom / 2 && total <= sum_nom + sum_nom / 2 && dp >= sum_nom / 8 && dn >= sum_nom / 8;
    endfunction

    // Each CLK edge keeps, per ring, the counts before and after a ring edge that falls on it (equal when
    // none does): the sampler may take such an edge into either sample. Once a check has shown which,
    // the count is fixed (fix_*, -1 while open).
    int    lo_p[HIST], hi_p[HIST], lo_n[HIST], hi_n[HIST], fix_p[HIST], fix_n[HIST];
    string case_at[HIST];                   // the case running from that edge on
    int edge_no = 0;                        // CLK rising edges since reset release
    int base_p = 0, base_n = 0;             // bench counts at reset release
    bit wrap_p = 0, wrap_n = 0;             // a checked sample held that ring counter's wrap

    task automatic bounds(input int edges, input real last, input real t, output int lo, output int hi);
        if (last == t) begin lo = edges - 1; hi = edges; end
        else if (last > t) begin lo = edges - 1; hi = edges - 1; end
        else begin lo = edges; hi = edges; end
    endtask

    // CODE, SUM and VALID after CLK edge n describe the counts between edges n-3 and n-2; VALID only from
    // the 5th edge after reset
    task automatic check_edge(input int n);
        int    a, b, bad, hits, dp, dn, fixed_p, fixed_n;
        int    pa[2], pb[2], na[2], nb[2];
        int    npa, npb, nna, nnb;
        string what;

        bad = unknown_bits();
        if (n <= 4) reset_unknowns += bad;
        if (bad != 0) begin
            report(0, $sformatf("%s, edge %0d after reset: %0d output bits unknown", case_name, n, bad));
            return;
        end
        if (n < 5) begin
            report(valid === 1'b0, $sformatf("%s, edge %0d after reset: outputs known, VALID %b (the sampler fills)",
                                             case_name, n, valid));
            return;
        end

        // candidate counts at both edges
        a = (n - 3) % HIST;
        b = (n - 2) % HIST;
        npa = 1; pa[0] = (fix_p[a] >= 0) ? fix_p[a] : lo_p[a];
        if (fix_p[a] < 0 && hi_p[a] != lo_p[a]) begin pa[1] = hi_p[a]; npa = 2; end
        npb = 1; pb[0] = (fix_p[b] >= 0) ? fix_p[b] : lo_p[b];
        if (fix_p[b] < 0 && hi_p[b] != lo_p[b]) begin pb[1] = hi_p[b]; npb = 2; end
        nna = 1; na[0] = (fix_n[a] >= 0) ? fix_n[a] : lo_n[a];
        if (fix_n[a] < 0 && hi_n[a] != lo_n[a]) begin na[1] = hi_n[a]; nna = 2; end
        nnb = 1; nb[0] = (fix_n[b] >= 0) ? fix_n[b] : lo_n[b];
        if (fix_n[b] < 0 && hi_n[b] != lo_n[b]) begin nb[1] = hi_n[b]; nnb = 2; end

        // the outputs must match one candidate; a later edge's count is fixed when every match agrees on it
        hits = 0; fixed_p = -1; fixed_n = -1;
        for (int i = 0; i < npa; i++) for (int j = 0; j < npb; j++)
        for (int k = 0; k < nna; k++) for (int l = 0; l < nnb; l++) begin
            dp = pb[j] - pa[i];
            dn = nb[l] - na[k];
            if ($signed(code) == ratio_code(dp, dn) && sum == 15'(dp + dn) && valid == valid_of(dp, dn)) begin
                hits++;
                fixed_p = (hits == 1 || fixed_p == pb[j]) ? pb[j] : -2;
                fixed_n = (hits == 1 || fixed_n == nb[l]) ? nb[l] : -2;
            end
        end
        if (fixed_p >= 0) fix_p[b] = fixed_p;
        if (fixed_n >= 0) fix_n[b] = fixed_n;

        dp = pb[0] - pa[0];
        dn = nb[0] - na[0];
        what = $sformatf("%s, edge %0d: code %0d sum %0d valid %b", case_at[a], n, $signed(code), sum, valid);
        if (hits == 0)
            what = {what, $sformatf(", want code %0d sum %0d valid %b from dP %0d dN %0d", ratio_code(dp, dn),
                                    dp + dn, valid_of(dp, dn), dp, dn)};
        else what = {what, $sformatf(" (dP %0d dN %0d)", dp, dn)};
        if (npa * npb * nna * nnb > 1) what = {what, ", a ring edge on a CLK edge taken either way"};
        report(hits > 0, what);

        // each counter starts CNT_WRAP below its wrap
        if (hits > 0) begin
            if (pa[0] - base_p - SYNC < CNT_WRAP && pb[0] - base_p - SYNC >= CNT_WRAP) wrap_p = 1;
            if (na[0] - base_n - SYNC < CNT_WRAP && nb[0] - base_n - SYNC >= CNT_WRAP) wrap_n = 1;
        end
    endtask

    // The counts are read 1 ns after the CLK edge, once every edge of that time step has been counted; no
    // ring edge follows within 1 ns (both rings stay below 2 MHz).
    always @(posedge clk) begin : sample
        real t;
        int  k;
        if (rst_n === 1'b1) begin
            t = $realtime;
            edge_no++;
            k = edge_no % HIST;
            case_at[k] = case_name;
            #1;
            bounds(edges_p, last_p, t, lo_p[k], hi_p[k]);
            bounds(edges_n, last_n, t, lo_n[k], hi_n[k]);
            fix_p[k] = (lo_p[k] == hi_p[k]) ? lo_p[k] : -1;
            fix_n[k] = (lo_n[k] == hi_n[k]) ? lo_n[k] : -1;
            check_edge(edge_no);
        end
    end

    // ---- RESET ----
    task automatic check_reset(input string when);
        int bad;
        bad = unknown_bits();
        reset_unknowns += bad;
        report(bad == 0 && valid === 1'b0,
               $sformatf("%s, %s: %0d output bits unknown, VALID %b", case_name, when, bad, valid));
    endtask

    task automatic check_wrap();
        report(wrap_p && wrap_n, $sformatf("%s: the counter wrap inside a checked sample, ring P %0d, ring N %0d",
                                           case_name, wrap_p, wrap_n));
    endtask

    // Asserted `reset_delay` after the request and held for `reset_hold`, asynchronous to CLK
    real  reset_delay, reset_hold;
    event reset_request, reset_done;
    always @(reset_request) begin
        #(reset_delay) rst_n = 1'b0;
        edge_no = 0;
        #100 check_reset("in reset");
        #(reset_hold - 100.0) rst_n = 1'b1;
        base_p = edges_p;
        base_n = edges_n;
        wrap_p = 0;
        wrap_n = 0;
        #100 check_reset("after release");
        -> reset_done;
    end

    task automatic request_reset(input real delay, input real hold);
        reset_delay = delay;
        reset_hold = hold;
        -> reset_request;
    endtask

    // ---- CLOCK ----
    task automatic cycles(input int n);
        repeat (n) begin
            clk = 1'b1;
            #(T_CLK / 2) clk = 1'b0;
            #(T_CLK / 2);
        end
    endtask

    // One CLK period whose rising edge lies `offset` ns after a rising edge of ring P (ring N with on_n);
    // a negative offset puts the ring edge after CLK, and `exact` puts both in one time step. The ring's
    // next edge is predicted from its last period, and the edge it made is checked.
    task automatic clk_near_ring(input bit on_n, input real offset, input bit exact);
        real   t1, t2, tc, seen;
        string ring;
        ring = on_n ? "RINGN" : "RINGP";
        if (on_n) begin @(posedge ringn) t1 = $realtime; @(posedge ringn) t2 = $realtime; end
        else begin @(posedge ringp) t1 = $realtime; @(posedge ringp) t2 = $realtime; end
        if (exact) begin
            if (on_n) @(posedge ringn); else @(posedge ringp);
        end else
            #(2.0 * t2 - t1 + offset - $realtime);
        clk = 1'b1;
        tc = $realtime;
        #2 seen = on_n ? last_n : last_p;
        if (exact)
            report(seen == tc, $sformatf("%s: %s edge and CLK edge in one time step (%0.3f ns apart)",
                                         case_name, ring, seen - tc));
        else if (offset > 0.0)
            report(tc - seen > 0.0005 && tc - seen < 2.0 * offset,
                   $sformatf("%s: %s edge %0.3f ns before the CLK edge", case_name, ring, tc - seen));
        else
            report(seen - tc > 0.0005 && seen - tc < -2.0 * offset,
                   $sformatf("%s: %s edge %0.3f ns after the CLK edge", case_name, ring, seen - tc));
        #(T_CLK / 2 - 2.0) clk = 1'b0;
        #(T_CLK / 2 - 10000.0);
    endtask

    // CODE of the given sign, with VALID high where need_valid
    task automatic check_sign(input int sign, input bit need_valid);
        report(sign * $signed(code) > 0 && (!need_valid || valid === 1'b1),
               $sformatf("%s: code %0d %s 0, valid %b", case_name, $signed(code), (sign > 0) ? ">" : "<", valid));
    endtask

    // ---- RING NOISE ----
    bit noise_on = 0;
    int noise_seed = 7;
    always #10000 begin
        noise_p = noise_on ? 1.0e-5 * $dist_normal(noise_seed, 0, 1000) : 0.0;   // 1 % rms, a new value each 10 us
        noise_n = noise_on ? 1.0e-5 * $dist_normal(noise_seed, 0, 1000) : 0.0;
    end

    // ---- RINGS DRIVEN BY THE BENCH ----
    // Exactly drive_count_* rising edges in each CLK period, evenly spaced and away from the CLK edge.
    bit   drive_on = 0;
    int   drive_count_p = 0, drive_count_n = 0;
    logic drive_p = 1'b0, drive_n = 1'b0;

    always @(posedge clk) if (drive_on) begin : burst_p
        real t0, spacing;
        t0 = $realtime;
        spacing = T_CLK / drive_count_p;
        for (int j = 0; j < drive_count_p; j++) begin
            #(t0 + (j + 0.25) * spacing - $realtime) drive_p = 1'b1;
            #(t0 + (j + 0.75) * spacing - $realtime) drive_p = 1'b0;
        end
    end

    always @(posedge clk) if (drive_on) begin : burst_n
        real t0, spacing;
        t0 = $realtime;
        spacing = T_CLK / drive_count_n;
        for (int j = 0; j < drive_count_n; j++) begin
            #(t0 + (j + 0.25) * spacing - $realtime) drive_n = 1'b1;
            #(t0 + (j + 0.75) * spacing - $realtime) drive_n = 1'b0;
        end
    end

    // a known answer after four CLK edges at the set counts (want_code is that of the ratio code)
    task automatic driven(input string name, input int dp, input int dn, input bit want_valid);
        case_name = name;
        drive_count_p = dp;
        drive_count_n = dn;
        cycles(4);
        report($signed(code) === 16'(ratio_code(dp, dn)) && sum === 15'(dp + dn) && valid === want_valid,
               $sformatf("%s, %0d and %0d counts: code %0d sum %0d valid %b, want %0d %0d %b", name, dp, dn,
                         $signed(code), sum, valid, ratio_code(dp, dn), dp + dn, want_valid));
    endtask

    // the first counts near SUM_NOM / 2 a ring whose ratio code lies exactly half-way between two codes
    task automatic half_way(output int hp, output int hn);
        longint num, den;
        hp = 0;
        hn = 0;
        for (int p = sum_nom / 2; p <= sum_nom && hp == 0; p++)
            for (int q = p - 1; q >= p - 100 && hp == 0; q--) begin
                num = 32 * longint'(s0) * (p - q);
                den = 2 * (p + q);
                if (valid_of(p, q) && num % den == den / 2) begin hp = p; hn = q; end
            end
    endtask

    // ---- CASES ----
    int  code_a, code_b, hp, hn;
    real t_run;

    initial begin : run
        s0 = dut.S0;
        sum_nom = dut.SUM_NOM;
        t_run = $realtime;

        // power-on reset, then zero input
        #10 request_reset(0.0, 1000.0);
        @(reset_done);
        #50000;
        case_name = "zero input";
        cycles(6);

        // sign: positive input reads positive
        case_name = "sign, +100 nA";
        iin = 100.0e-9;
        cycles(4);
        check_sign(1, 1);
        case_name = "sign, -100 nA";
        iin = -100.0e-9;
        cycles(4);
        check_sign(-1, 1);

        // a higher trim code raises CODE
        iin = 0.0;
        case_name = "trim 40";
        trim = 6'd40;
        cycles(4);
        code_a = $signed(code);
        case_name = "trim 24";
        trim = 6'd24;
        cycles(4);
        code_b = $signed(code);
        report(code_a > code_b, $sformatf("trim sign: code %0d at trim 40 above %0d at trim 24", code_a, code_b));
        trim = 6'd32;

        // both full scales read a good sample of their own sign
        case_name = "full scale, +600 nA";
        iin = 600.0e-9;
        cycles(4);
        check_sign(1, 1);
        case_name = "full scale, -600 nA";
        iin = -600.0e-9;
        cycles(4);
        check_sign(-1, 1);

        // five times full scale: the V-I pair steers its whole tail, the slow ring falls below its floor;
        // the sign must hold
        case_name = "saturation, +3 uA";
        iin = 3.0e-6;
        cycles(4);
        check_sign(1, 0);
        case_name = "saturation, -3 uA";
        iin = -3.0e-6;
        cycles(4);
        check_sign(-1, 0);
        iin = 0.0;
        case_name = "back from saturation";
        cycles(4);
        check_wrap();

        // reset asserted in mid-run, between two CLK edges
        case_name = "reset in mid-run";
        iin = 250.0e-9;
        request_reset(300000.0, 20000.0);
        cycles(6);
        check_wrap();

        // reset released 0.5 us before a CLK edge, while the counters' synchronisers still hold them
        case_name = "reset released just before a CLK edge";
        iin = 400.0e-9;
        request_reset(998000.0, 1500.0);
        cycles(7);

        // reset held across a CLK edge
        case_name = "reset across a CLK edge";
        iin = -250.0e-9;
        request_reset(700000.0, 600000.0);
        cycles(7);

        // one ring stopped: its SUM may lie in the window, its code reads full scale; never VALID
        case_name = "ring N stopped";
        iin = 0.0;
        force u_model.RINGN = 1'b0;
        cycles(5);
        report(valid === 1'b0, $sformatf("%s: valid %b (code %0d sum %0d)", case_name, valid, $signed(code), sum));
        release u_model.RINGN;
        case_name = "ring N restarted";
        cycles(4);
        case_name = "ring P stopped";
        force u_model.RINGP = 1'b0;
        cycles(5);
        report(valid === 1'b0, $sformatf("%s: valid %b (code %0d sum %0d)", case_name, valid, $signed(code), sum));
        release u_model.RINGP;
        case_name = "ring P restarted";
        cycles(4);

        // missing reference: both rings stop
        case_name = "IREF missing";
        iref = 0.0;
        cycles(5);
        report(valid === 1'b0, $sformatf("%s: valid %b (code %0d sum %0d)", case_name, valid, $signed(code), sum));
        iref = 1.0e-6;
        case_name = "IREF restored";
        cycles(4);

        // ring edges close to CLK edges: a few ps before and after, and in the same time step
        iin = 150.0e-9;
        case_name = "close edges";
        cycles(2);
        clk_near_ring(0, 0.005, 0);
        cycles(3);
        clk_near_ring(0, -0.005, 0);
        cycles(3);
        clk_near_ring(0, 0.0, 1);
        cycles(3);
        clk_near_ring(1, 0.005, 0);
        cycles(3);
        clk_near_ring(1, -0.005, 0);
        cycles(3);
        clk_near_ring(1, 0.0, 1);
        cycles(3);

        // ring frequency noise: edges at irregular places
        case_name = "ring noise";
        iin = -350.0e-9;
        noise_on = 1;
        cycles(10);
        noise_on = 0;
        iin = 0.0;
        check_wrap();

        // ---- known answers, the rings driven by the bench ----
        force u_model.RINGP = drive_p;
        force u_model.RINGN = drive_n;
        drive_count_p = 800;
        drive_count_n = 640;
        drive_on = 1;
        case_name = "driven rings, reset";
        request_reset(400000.0, 10000.0);
        cycles(2);
        // released 590 us before the 1st edge: both counters wrap between the 2nd and 3rd edges, the first
        // sample that VALID covers
        driven("driven, P faster across the wrap", 800, 640, 1);
        cycles(3);
        driven("driven, equal", 800, 800, 1);
        driven("driven, P faster", 800, 640, 1);
        driven("driven, N faster", 640, 800, 1);
        driven("driven, SUM at its lower edge", 400, 320, 1);
        driven("driven, SUM one below its lower edge", 399, 320, 0);
        driven("driven, SUM at its upper edge", 1080, 1080, 1);
        driven("driven, SUM one above its upper edge", 1081, 1080, 0);
        driven("driven, SUM above its window", 1250, 1250, 0);
        driven("driven, ring N at its floor", 900, sum_nom / 8, 1);
        driven("driven, ring N one below its floor", 901, sum_nom / 8 - 1, 0);
        driven("driven, ring P at its floor", sum_nom / 8, 900, 1);
        driven("driven, ring P one below its floor", sum_nom / 8 - 1, 901, 0);
        driven("driven, ring N stopped", 1000, 0, 0);
        driven("driven, both stopped", 0, 0, 0);

        // rounding half away from zero, both signs
        half_way(hp, hn);
        report(hp > 0, $sformatf("a half-way case exists for S0 %0d: %0d and %0d counts", s0, hp, hn));
        driven("driven, half-way above zero", hp, hn, 1);
        report($signed(code) === 16'((16 * s0 * (hp - hn)) / (hp + hn) + 1),
               $sformatf("rounding: code %0d for %0d + 0.5", $signed(code), (16 * s0 * (hp - hn)) / (hp + hn)));
        driven("driven, half-way below zero", hn, hp, 1);
        report($signed(code) === -16'((16 * s0 * (hp - hn)) / (hp + hn) + 1),
               $sformatf("rounding: code %0d for -%0d - 0.5", $signed(code), (16 * s0 * (hp - hn)) / (hp + hn)));
        case_name = "driven rings";
        check_wrap();

        drive_on = 0;
        release u_model.RINGP;
        release u_model.RINGN;
        $display("simulated %0.1f ms", ($realtime - t_run) / 1.0e6);
        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("done");
        $finish;
    end
endmodule


// One part on a tester: the model and rovcco_dig, driven over standard input.
//   trim C      write TRIM[5:0]
//   zero        open the sensor input (zero input current)
//   read N      N samples, one a CLK period: "sample CODE SUM VALID", CODE as its 16-bit word
//   quit
// Commands take effect half a CLK period after the last sample read, where a tester writes.
// +stop_ringn holds RINGN low; +no_iref removes the reference current.
module tb_rovcco_part;
    localparam real T_CLK = 1.0e6;          // ns
    localparam int  STDIN = 32'h8000_0000;

    real        iin = 100.0e-9, iref = 1.0e-6;   // a sensor's current until the input is opened
    logic [5:0] trim = 6'd32;
    logic       clk = 1'b0, rst_n = 1'b1;
    wire        ringp, ringn;
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;

    rovcco_model #(.PARAMS(`MODEL_PARAMS)) u_model (
        .iin(iin), .iref(iref), .trim(trim), .noise_p(0.0), .noise_n(0.0), .RINGP(ringp), .RINGN(ringn));

    rovcco_dig dut (.CLK(clk), .RST_N(rst_n), .RINGP(ringp), .RINGN(ringn), .CODE(code), .SUM(sum), .VALID(valid));

    task automatic sample();
        #(T_CLK / 2) clk = 1'b1;
        #(T_CLK / 2) clk = 1'b0;
    endtask

    string line, command;
    int    n, value;

    initial begin
        if ($test$plusargs("stop_ringn")) force u_model.RINGN = 1'b0;
        if ($test$plusargs("no_iref")) iref = 0.0;
        #10 rst_n = 1'b0;
        #1000 rst_n = 1'b1;
        repeat (4) sample();
        $display("ready");
        $fflush();
        forever begin
            line = "";
            n = $fgets(line, STDIN);
            if (n == 0) $finish;
            n = $sscanf(line, "%s %d", command, value);
            if (n == 2 && command == "trim" && value >= 0 && value <= 63) begin
                trim = value[5:0];
                $display("trim %0d", value);
            end else if (n == 1 && command == "zero") begin
                iin = 0.0;
                $display("zero");
            end else if (n == 2 && command == "read" && value > 0) begin
                repeat (value) begin
                    sample();
                    $display("sample %0d %0d %0d", code, sum, valid);
                end
            end else if (n == 1 && command == "quit")
                $finish;
            else
                $display("error %s", line);
            $fflush();
        end
    end
endmodule
