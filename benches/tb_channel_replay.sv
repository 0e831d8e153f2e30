// Channel bench's testbench: rovcco_dig fed with the CLK, RST_N and ring edges recorded from the transistor channel.

`timescale 1ns / 1ps

module tb_channel_replay;
    // unknown until the first event at 0 ns, so that RST_N's first value is an edge the flops see
    logic clk, rst_n, ringp, ringn;
    logic [15:0] code;
    logic [14:0] sum;
    logic        valid;
    real         valid_rise = -1.0;

    rovcco_dig u_dig (
        .CLK(clk), .RST_N(rst_n), .RINGP(ringp), .RINGN(ringn), .CODE(code), .SUM(sum), .VALID(valid));

    always @(posedge valid) if (valid_rise < 0.0) valid_rise = $realtime;

    // an unknown output prints as x, which the bench's reader refuses
    task automatic read(input string key);
        $display("rec %s_code %0d", key, $signed(code));
        $display("rec %s_sum %0d", key, sum);
        $display("rec %s_valid %0d", key, valid);
    endtask

    initial begin : replay
        string events, name;
        int    fd, n, value;
        real   t;

        if (!$value$plusargs("events=%s", events)) $fatal(1, "tb_channel_replay: +events=FILE missing");
        fd = $fopen(events, "r");
        if (fd == 0) $fatal(1, "tb_channel_replay: cannot open %s", events);
        forever begin
            n = $fscanf(fd, "%f %s %d", t, name, value);
            if (n <= 0 && $feof(fd)) break;
            if (n != 3) $fatal(1, "tb_channel_replay: garbled event after %f ns", $realtime);
            // the kernel rounds each wait to 1 ps, so an event up to 1 ps behind the clock is taken now
            if (t < $realtime - 0.001) $fatal(1, "tb_channel_replay: event %s at %f ns is out of order", name, t);
            if (t > $realtime) #(t - $realtime);
            // an if chain: Icarus mis-runs a case statement on a string
            if (name == "clk") clk = value[0];
            else if (name == "rst_n") rst_n = value[0];
            else if (name == "ringp") ringp = value[0];
            else if (name == "ringn") ringn = value[0];
            else if (name == "read_d") read("d");
            else if (name == "read_m") read("m");
            else $fatal(1, "tb_channel_replay: unknown event %s", name);
        end
        $display("rec valid_rise %.3f", valid_rise);
        $display("done");
        $finish;
    end
endmodule
