// Model bench's testbench: rovcco_model driving rovcco_dig, static full-scale codes and a noisy full-scale tone.

`timescale 1ns / 1ps

module tb_rovcco_model;
    localparam real IFS      = 600.0e-9;   // full scale, A
    localparam real T_CLK    = 1.0e6;      // ns, 1 kHz sample clock
    localparam int  N_SETTLE = 4;          // samples before a new input reaches CODE
    localparam int  N_GAIN   = 32;         // samples averaged at each static level

    string params, noise_file, out_file;
    int    n_tone;
    real   f_tone;

    real iin = 0.0, iref = 1.0e-6, noise_p = 0.0, noise_n = 0.0;
    logic [5:0] trim = 6'd32;
    logic ringp, ringn, clk = 1'b0, rst_n = 1'b1;
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;

    rovcco_model #(.PARAMS("model.params")) u_model (
        .iin(iin), .iref(iref), .trim(trim), .noise_p(noise_p), .noise_n(noise_n), .RINGP(ringp), .RINGN(ringn));
    rovcco_dig u_dig (
        .CLK(clk), .RST_N(rst_n), .RINGP(ringp), .RINGN(ringn), .CODE(code), .SUM(sum), .VALID(valid));

    always #(T_CLK / 2) clk = ~clk;

    // mean CODE in counts over N_GAIN valid samples at a static input
    task automatic static_level(input real level, output real mean, output int bad);
        real acc = 0.0;
        bad = 0;
        iin = level;
        repeat (N_SETTLE) @(posedge clk);
        repeat (N_GAIN) begin
            @(posedge clk);
            #1;
            if (valid !== 1'b1 || $isunknown(code)) bad++;
            acc += real'($signed(code)) / 16.0;
        end
        mean = acc / N_GAIN;
    endtask

    initial begin : run
        int fd_in, fd_out, n, bad_p, bad_n, bad_tone;
        real code_p, code_n, noise_i, t0;

        if (!$value$plusargs("noise=%s", noise_file)) $fatal(1, "tb_rovcco_model: +noise=FILE missing");
        if (!$value$plusargs("out=%s", out_file)) $fatal(1, "tb_rovcco_model: +out=FILE missing");
        if (!$value$plusargs("samples=%d", n_tone)) $fatal(1, "tb_rovcco_model: +samples=N missing");
        if (!$value$plusargs("tone=%f", f_tone)) $fatal(1, "tb_rovcco_model: +tone=HZ missing");

        #10 rst_n = 1'b0;
        #10000 rst_n = 1'b1;
        repeat (2) @(posedge clk);

        // ---- static full scale ----
        static_level(+IFS, code_p, bad_p);
        static_level(-IFS, code_n, bad_n);
        $display("rec code_p600 %.6f", code_p);
        $display("rec code_n600 %.6f", code_n);
        $display("rec bad_static %0d", bad_p + bad_n);

        // ---- full-scale tone with input and ring noise, one noise row a sample ----
        fd_in = $fopen(noise_file, "r");
        if (fd_in == 0) $fatal(1, "tb_rovcco_model: cannot open %s", noise_file);
        fd_out = $fopen(out_file, "w");
        if (fd_out == 0) $fatal(1, "tb_rovcco_model: cannot write %s", out_file);
        bad_tone = 0;
        @(negedge clk);
        t0 = $realtime;
        for (int k = 0; k < n_tone + N_SETTLE; k++) begin
            n = $fscanf(fd_in, "%f %f %f", noise_i, noise_p, noise_n);
            if (n != 3) $fatal(1, "tb_rovcco_model: noise row %0d unreadable", k);
            iin = IFS * $sin(2.0 * 3.141592653589793 * f_tone * ($realtime - t0) * 1.0e-9) + noise_i;
            @(posedge clk);
            #1;
            if (k >= N_SETTLE) begin
                if (valid !== 1'b1 || $isunknown(code)) bad_tone++;
                $fdisplay(fd_out, "%0d", $signed(code));
            end
            @(negedge clk);
        end
        $fclose(fd_in);
        $fclose(fd_out);
        $display("rec bad_tone %0d", bad_tone);
        $display("done");
        $finish;
    end
endmodule
