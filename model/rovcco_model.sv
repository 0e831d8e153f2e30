// Real-number model of rovcco's analog chain, sensor current in and ring edges out, in the circuit's own currents.

`timescale 1ns / 1ps

module rovcco_model #(
    parameter string PARAMS = "model/params_tt.txt"  // block-run parameters of one corner (benches/model_bench.py)
) (
    input  real        iin,        // sensor current, A, positive out of the sensor into INP
    input  real        iref,       // reference current, A
    input  logic [5:0] trim,       // TRIM[5:0], offset binary, a set bit steers its units to ICP
    input  real        noise_p,    // ring P relative frequency noise (flicker of its inverters)
    input  real        noise_n,    // ring N relative frequency noise
    output logic       RINGP,
    output logic       RINGN
);
    localparam real IREF_NOM = 1.0e-6;
    localparam int  TABLE_MAX = 64;

    // ---- parameters from the block runs ----
    real it;                        // V-I tail share into each drain at zero input, A
    real ioff;                      // V-I differential offset current, A
    real iu;                        // trim DAC unit, A
    real k_iin  [0:TABLE_MAX-1];    // front end: input current, A
    real k_gain [0:TABLE_MAX-1];    //   k(Iin) = (I(ICP) - I(ICN) - Ioff) / (2 Iin) of the V-I drains
    real f_ictrl[0:TABLE_MAX-1];    // ring: mirror input current, A
    real f_hz   [0:TABLE_MAX-1];    //   ring frequency, Hz
    int  k_points, f_points;
    bit  loaded = 0;

    initial begin : load
        int fd, n;
        string key, rest;
        real a, b;
        it = -1.0; ioff = 0.0; iu = -1.0; k_points = 0; f_points = 0;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "rovcco_model: cannot open %s", PARAMS);
        while (!$feof(fd)) begin
            n = $fscanf(fd, "%s", key);
            if (n != 1) break;
            if (key.substr(0, 0) == "#") begin
                n = $fgets(rest, fd);
            end else if (key == "k") begin
                n = $fscanf(fd, "%f %f", a, b);
                if (n != 2 || k_points == TABLE_MAX) $fatal(1, "rovcco_model: bad k row in %s", PARAMS);
                k_iin[k_points] = a; k_gain[k_points] = b; k_points++;
            end else if (key == "f") begin
                n = $fscanf(fd, "%f %f", a, b);
                if (n != 2 || f_points == TABLE_MAX) $fatal(1, "rovcco_model: bad f row in %s", PARAMS);
                f_ictrl[f_points] = a; f_hz[f_points] = b; f_points++;
            end else begin
                n = $fscanf(fd, "%f", a);
                if (n != 1) $fatal(1, "rovcco_model: no value for %s in %s", key, PARAMS);
                if (key == "it") it = a;
                else if (key == "ioff") ioff = a;
                else if (key == "iu") iu = a;
                else $fatal(1, "rovcco_model: unknown key %s in %s", key, PARAMS);
            end
        end
        $fclose(fd);
        if (it <= 0.0 || iu <= 0.0 || k_points < 2 || f_points < 2)
            $fatal(1, "rovcco_model: %s lacks it, iu or a table (k %0d, f %0d rows)", PARAMS, k_points, f_points);
        loaded = 1;
    end

    // ---- front end: k(Iin), linear between the table's points, its end values beyond ----
    function automatic real k_of(input real x);
        if (x <= k_iin[0]) return k_gain[0];
        for (int i = 1; i < k_points; i++)
            if (x <= k_iin[i])
                return k_gain[i-1] + (k_gain[i] - k_gain[i-1]) * (x - k_iin[i-1]) / (k_iin[i] - k_iin[i-1]);
        return k_gain[k_points-1];
    endfunction

    // ---- ring: F(ICTRL), a power law between the table's points, proportional below the first ----
    function automatic real f_of(input real i);
        int j;
        if (i <= 0.0) return 0.0;
        if (i <= f_ictrl[0]) return f_hz[0] * i / f_ictrl[0];
        j = 1;
        while (j < f_points - 1 && i > f_ictrl[j]) j++;
        return f_hz[j-1] * $exp($ln(f_hz[j] / f_hz[j-1]) * $ln(i / f_ictrl[j-1]) / $ln(f_ictrl[j] / f_ictrl[j-1]));
    endfunction

    // ---- the circuit's currents ----
    // V-I drain:   IT + k(Iin) Iin + Ioff/2, within 0 .. 2 IT (the tail is all the pair can steer)
    // DAC share:   31.5 Iu common, (code - 31.5) Iu steered
    // ICP = IT + 31.5 Iu + (k(Iin) Iin + Ioff/2 + (code - 31.5) Iu), ICN the same with the bracket negated
    real scale, tail, vi_diff, dac_diff, icp, icn, vi_p, vi_n;
    always @* begin
        scale    = (iref > 0.0) ? iref / IREF_NOM : 0.0;
        tail     = scale * it;
        vi_diff  = loaded ? k_of(iin) * iin + scale * ioff / 2.0 : 0.0;
        vi_p     = (tail + vi_diff < 0.0) ? 0.0 : (tail + vi_diff > 2.0 * tail) ? 2.0 * tail : tail + vi_diff;
        vi_n     = 2.0 * tail - vi_p;
        dac_diff = scale * (real'(trim) - 31.5) * iu;
        icp      = vi_p + scale * 31.5 * iu + dac_diff;
        icn      = vi_n + scale * 31.5 * iu - dac_diff;
    end

    // ---- rings ----
    real fp, fn;
    always @* fp = loaded ? f_of(icp) * (1.0 + noise_p) : 0.0;
    always @* fn = loaded ? f_of(icn) * (1.0 + noise_n) : 0.0;

    rovcco_model_ring u_ring_p (.f(fp), .enable(loaded), .out(RINGP));
    rovcco_model_ring u_ring_n (.f(fn), .enable(loaded), .out(RINGN));
endmodule

// One ring's edges: its phase advanced half a cycle at the frequency of the moment, an edge each half cycle.
module rovcco_model_ring (
    input  real  f,            // Hz
    input  logic enable,
    output logic out
);
    localparam real F_STOPPED = 1.0e3;   // below this the ring is held and looked at again after T_IDLE
    localparam real T_IDLE    = 1.0e3;   // ns

    real next_edge;

    // the ideal edge times are kept in real time, so the kernel's 1 ps rounding of each delay never adds up
    initial begin
        out = 1'b0;
        wait (enable);
        next_edge = $realtime;
        forever begin
            if (f < F_STOPPED) begin
                #(T_IDLE);
                next_edge = $realtime;
            end else begin
                next_edge = next_edge + 0.5e9 / f;
                #(next_edge - $realtime);
                out = ~out;
            end
        end
    end
endmodule
