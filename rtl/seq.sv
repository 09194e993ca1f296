// bierot rotation sequencer: a six-state self-correcting one-hot ring.
//
// Phase k of the rotation is s[k]; each phase lasts one clock period
// (6.25 ns at 160 MHz). The ring shifts s[k] <= s[k-1] for k = 1..5 and
// refills s[0] with the NOR of s[0..4], so any of the 64 states becomes
// one-hot within 5 clocks (design review DR6).
//
// Reset: rst_n clears at once (asynchronously) and is released on the clock
// through a two-flop synchroniser. Under reset the state is 6'b000001: the
// kit's flip-flops can only clear, so s[0] is stored inverted.
// Power-down: pd stops the ring's clock through the kit's clock gate
// (sg13g2_lgcp_1) and drops en; en is high otherwise, reset included, so that
// with rst_n held low exactly one phase is closed.
module seq (
    input  logic       clk,    // rotation clock, 160 MHz, from off-block
    input  logic       rst_n,  // active low: asserts at once, releases on clk
    input  logic       pd,     // power-down: clock gated, en low
    output logic [5:0] s,      // one-hot rotation state
    output logic       en      // switch enable: low opens every switch
);
    logic       clk_b;   // buffered clock: the input arrives through 50 ohm
    logic       gclk;    // gated clock, stopped while pd is high
    logic [1:0] rsync;   // reset synchroniser
    logic       rst_s_n; // synchronised reset
    logic       s0_n;    // s[0], stored inverted (clears to s[0] = 1)
    logic [5:1] sr;      // s[5:1]

    // Kit cells, kept by name: the clock buffer and the clock gate.
    sg13g2_buf_2  u_clkbuf (.X(clk_b), .A(clk));
    sg13g2_lgcp_1 u_icg    (.GCLK(gclk), .CLK(clk_b), .GATE(en));

    assign en = ~pd;

    always_ff @(posedge gclk or negedge rst_n)
        if (!rst_n) rsync <= 2'b00;
        else        rsync <= {rsync[0], 1'b1};

    assign rst_s_n = rsync[1];

    always_ff @(posedge gclk or negedge rst_s_n)
        if (!rst_s_n) begin
            s0_n <= 1'b0;
            sr   <= '0;
        end else begin
            s0_n <= |s[4:0];   // next s[0] = NOR(s[0..4]), stored inverted
            sr   <= s[4:0];
        end

    assign s = {sr, ~s0_n};
endmodule
