// Power-down, wake-up masking and polarity register for the pulse taps.

`timescale 1ps/1ps

module sequencer (
    input  logic       clk,
    input  logic       pd,
    input  logic       pol,
    input  logic [2:0] mask,
    output logic       bias_en,
    output logic       tap_en,
    output logic       pol_q
);

    logic [1:0] pd_chain;
    logic       pd_sync;
    logic       bias_q;       // holds the bias from falling edge to falling edge
    logic       clk_n;
    logic       fall_clk;     // gated falling-edge clock
    logic       awake;
    logic       tap_q;
    logic [2:0] count;        // masked rising edges still to come

    // PD SYNCHRONISER
    // Only the first stage is set by PD. The second stage raises bias_en on a rising edge and must never
    // drop it between edges, so PD reaches it through the first stage at the next rising edge.
    always_ff @(posedge clk or posedge pd)
        if (pd) pd_chain[0] <= 1'b1;
        else    pd_chain[0] <= 1'b0;

    always_ff @(posedge clk)
        pd_chain[1] <= pd_chain[0];

    assign pd_sync = |pd_chain;

    // FALLING-EDGE CLOCK GATE
    // tap_q is only ever set while awake, so bias_en alone keeps the clock
    // running until both outputs have fallen.
    assign clk_n = ~clk;

    clock_gate fall_gate (
        .clk       (clk_n),
        .enable    (bias_en),
        .gated_clk (fall_clk)
    );

    // WAKE AND MASK COUNT
    // bias_en low clears the falling-edge registers at once. In operation they are clear before bias_en falls,
    // but a power-up state with bias_q low closes the clock gate at the first rising edge in PD, after which
    // the falling-edge clock never runs to clear them.
    always_ff @(posedge fall_clk or negedge bias_en)
        if (!bias_en) begin
            awake <= 1'b0;
            tap_q <= 1'b0;
            count <= 3'd0;
        end else if (pd_sync) begin
            awake <= 1'b0;
            tap_q <= 1'b0;
            count <= 3'd0;
        end else if (!awake) begin
            awake <= 1'b1;
            tap_q <= (mask == 3'd0);
            count <= mask;
        end else if (count != 3'd0) begin
            tap_q <= (count == 3'd1);
            count <= count - 3'd1;
        end

    // BIAS HOLD
    // The bias stays up for one more falling edge after tap_q clears, so the
    // drivers latch their armed state before the line loses its bias. With no
    // tap enabled it falls at the first falling edge after the second stage
    // has seen PD.
    always_ff @(posedge fall_clk)
        bias_q <= ~pd_chain[1] | tap_q;

    // POLARITY REGISTER
    always_ff @(posedge fall_clk or negedge bias_en)
        if (!bias_en) pol_q <= 1'b0;
        else          pol_q <= pol & ~pd_sync;

    // OUTPUTS
    // tap_en moves only just after a falling edge, never near a rising one, so the core's enable latch has
    // settled before any slot fires. PD is therefore sampled at the falling edge, as POL is: raised before a
    // falling edge it stops the next rising edge, raised after it that edge still sends its whole pulse.
    assign tap_en  = tap_q;
    assign bias_en = ~pd_chain[1] | bias_q;

endmodule
