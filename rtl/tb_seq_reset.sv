// bierot sequencer reset testbench
`timescale 1ns/1ps

module tb_seq_reset;
    localparam realtime PERIOD = 6.25ns;

    logic       clk = 1'b0;
    logic       rst_n;
    logic       pd_low  = 1'b0;
    logic       pd_high = 1'b1;
    logic [5:0] s_low, s_high;
    logic       en_low, en_high;

    int unknown_outputs = 0;

    // Run one sequencer with pd low and one with pd high
    seq dut_low  (.clk(clk), .rst_n(rst_n), .pd(pd_low),  .s(s_low),  .en(en_low));
    seq dut_high (.clk(clk), .rst_n(rst_n), .pd(pd_high), .s(s_high), .en(en_high));

    always #(PERIOD / 2) clk = ~clk;

    // rst_n is driven low at time zero, after every process has started, so
    // that the flops' asynchronous clear sees the edge from x.
    initial rst_n <= 1'b0;

    // Count output bits that are x or z
    function automatic int unknown_bits(logic [6:0] outputs);
        int count = 0;
        for (int i = 0; i < 7; i++)
            if ($isunknown(outputs[i])) count++;
        return count;
    endfunction

    task automatic count_unknown(input string when);
        int low, high;
        low  = unknown_bits({s_low, en_low});
        high = unknown_bits({s_high, en_high});
        unknown_outputs += low + high;
        $display("%s: pd low s %b en %b, pd high s %b en %b, %0d unknown",
                 when, s_low, en_low, s_high, en_high, low + high);
    endtask

    initial begin
        $display("sequencer reset bench: clock %0.2f ns, rst_n low from time zero", PERIOD);

        // Check in reset, before any clock edge and after some
        #(PERIOD / 4);
        count_unknown("in reset, before the first edge");
        repeat (4) @(posedge clk);
        #(PERIOD / 4);
        count_unknown("in reset, after 4 clocks");

        // Release, then check again once the synchroniser has passed it
        rst_n = 1'b1;
        repeat (5) @(posedge clk);
        #(PERIOD / 4);
        count_unknown("5 clocks after release");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end
endmodule
