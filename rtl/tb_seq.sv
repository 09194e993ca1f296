// bierot sequencer testbench
`timescale 1ns/1ps

module tb_seq;
    localparam realtime PERIOD = 6.25ns;
    localparam realtime SAMPLE = PERIOD / 4;  // after each rising edge
    localparam int      SEED   = 7919;

    logic       clk   = 1'b0;
    logic       rst_n = 1'b0;
    logic       pd    = 1'b0;
    logic [5:0] s;
    logic       en;

    int failures = 0;
    int checks   = 0;

    seq dut (.clk(clk), .rst_n(rst_n), .pd(pd), .s(s), .en(en));

    always #(PERIOD / 2) clk = ~clk;

    // Model the clock gate, synchroniser and ring
    logic       gate_open = 1'b1;  // the gate's latch, open while clk is low
    logic       stepped   = 1'b0;  // the ring took a step at the last edge
    int         sync_edges;
    logic [5:0] model;

    always_latch
        if (!clk) gate_open = !pd;

    function automatic logic [5:0] next_state(logic [5:0] state);
        logic [5:0] next;
        for (int k = 5; k >= 1; k--)
            next[k] = state[k - 1];
        next[0] = (state[4:0] == 5'b00000);
        return next;
    endfunction

    always @(posedge clk or negedge rst_n) begin
        stepped = 1'b0;
        if (!rst_n) begin
            sync_edges = 0;
            model      = 6'b000001;
        end else if (gate_open) begin
            if (sync_edges < 2) begin
                sync_edges++;
            end else begin
                model   = next_state(model);
                stepped = 1'b1;
            end
        end
    end

    // Count and report failed checks
    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            if (failures <= 30)
                $display("FAIL at %0.3f ns: %s", $realtime, what);
        end
    endtask

    function automatic bit one_hot(logic [5:0] state);
        return !$isunknown(state) && $countones(state) == 1;
    endfunction

    function automatic logic [5:0] rotated(logic [5:0] state);
        return {state[4:0], state[5]};
    endfunction

    // Compare with the model after every rising edge
    bit compare_on = 1'b0;
    always @(posedge clk) begin
        #(SAMPLE);
        if (compare_on) begin
            check(s === model, $sformatf("s %b, model %b", s, model));
            check(en === !pd, $sformatf("en %b with pd %b", en, pd));
        end
    end

    // Check that en follows pd at once
    always @(pd) begin
        #0.05ns;
        check(en === !pd, $sformatf("en %b just after pd went %b", en, pd));
    end

    // Wait for a rising edge, then for an offset within the period
    task automatic after_edge(input realtime offset);
        @(posedge clk);
        #(offset);
    endtask

    // Deposit each start state, then watch it settle and rotate
    task automatic start_states();
        logic [5:0] previous;
        int first_one_hot;
        int rotations;

        for (int v = 0; v < 64; v++) begin
            after_edge(PERIOD * 0.6);
            compare_on = 1'b0;
            dut.sr   = v[5:1];
            dut.s0_n = !v[0];
            model    = v[5:0];
            #0.5ns;
            check(s === v[5:0], $sformatf("start %b read back as %b", v[5:0], s));
            compare_on = 1'b1;

            previous      = s;
            first_one_hot = one_hot(s) ? 0 : -1;
            rotations     = 0;
            for (int n = 1; n <= 18; n++) begin
                after_edge(SAMPLE);
                if (first_one_hot >= 0) begin
                    check(s === rotated(previous),
                          $sformatf("start %b, clock %0d: %b after %b, not one place on",
                                    v[5:0], n, s, previous));
                    rotations++;
                end else if (one_hot(s)) begin
                    first_one_hot = n;
                end
                previous = s;
            end
            check(first_one_hot >= 0 && first_one_hot <= 6,
                  $sformatf("start %b: one-hot only from clock %0d", v[5:0], first_one_hot));
            check(rotations >= 12,
                  $sformatf("start %b: %0d clocks of rotation", v[5:0], rotations));
            if (v % 16 == 15)
                $display("start states: %0d of 64 run, %0d failed checks so far", v + 1, failures);
        end
    endtask

    // Toggle pd at seeded times, some in each clock phase
    task automatic power_down();
        int seed = SEED;
        int clocks;
        realtime offset;
        logic [5:0] held;
        int in_high = 0;
        int in_low  = 0;

        for (int toggle = 0; toggle < 20; toggle++) begin
            clocks = $unsigned($random(seed)) % 4;
            offset = 0.2ns + ($unsigned($random(seed)) % 5850) * 1ps;
            repeat (clocks) @(posedge clk);
            after_edge(offset);
            if (offset < PERIOD / 2) in_high++;
            else                     in_low++;

            if (!pd) begin
                held = s;
                pd   = 1'b1;
            end else begin
                check(s === held, $sformatf("pd high: state %b moved from %b", s, held));
                pd = 1'b0;

                // Check that the first step after release goes one place on
                do after_edge(SAMPLE); while (!stepped);
                check(s === rotated(held),
                      $sformatf("pd released: %b after %b held", s, held));
            end
        end
        if (pd) begin
            after_edge(SAMPLE);
            check(s === held, $sformatf("pd high: state %b moved from %b", s, held));
            pd = 1'b0;
        end
        check(in_high > 0 && in_low > 0, "pd toggles did not fall in both clock phases");
        $display("pd: 20 toggles run (%0d in the high phase, %0d in the low), %0d failed checks so far",
                 in_high, in_low, failures);
    endtask

    // Assert and release rst_n at offsets within the period
    task automatic reset_offsets();
        realtime offset;
        logic [5:0] previous;
        int first_step;

        for (int k = 0; k < 8; k++) begin
            offset = (k + 0.5) * PERIOD / 8;
            repeat (3) @(posedge clk);
            after_edge(offset);
            rst_n = 1'b0;
            #0.05ns;
            check(s === 6'b000001, $sformatf("offset %0d: s %b at once after rst_n fell", k, s));
            check(en === 1'b1, $sformatf("offset %0d: en %b in reset", k, en));

            repeat (2) after_edge(SAMPLE);
            check(s === 6'b000001, $sformatf("offset %0d: s %b held in reset", k, s));

            after_edge(offset);
            rst_n = 1'b1;

            first_step = 0;
            previous   = s;
            for (int n = 1; n <= 16; n++) begin
                after_edge(SAMPLE);
                if (first_step == 0 && s !== 6'b000001)
                    first_step = n;
                if (first_step != 0)
                    check(s === rotated(previous),
                          $sformatf("offset %0d, clock %0d: %b after %b", k, n, s, previous));
                previous = s;
            end
            check(first_step == 2 || first_step == 3,
                  $sformatf("offset %0d: first step at clock %0d after release", k, first_step));
        end
        $display("reset: 8 offsets run, %0d failed checks so far", failures);
    endtask

    initial begin
        $display("sequencer bench: clock %0.2f ns, seed %0d", PERIOD, SEED);

        // Bring the ring up from reset
        repeat (2) @(posedge clk);
        #(PERIOD * 0.3);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        compare_on = 1'b1;

        start_states();
        power_down();
        reset_offsets();

        repeat (2) @(posedge clk);
        $display("sequencer bench: %0d checks", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Stop a bench that hangs
    initial begin
        #50us;
        $display("FAIL: watchdog, bench did not finish");
        $fatal(1);
    end
endmodule
