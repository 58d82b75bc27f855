// ==============================================================================
// wake_seq.sv    Wake sequencer for the periphery power gate
// ==============================================================================

module wake_seq (
    input  logic clk,
    input  logic reset_n,
    input  logic sleep,
    output logic ready,
    output logic hdr_n,
    output logic iso,
    output logic peri_rst,
    output logic bias_en,
    output logic boost
);

    logic gated_clk;
    logic clock_enable;
    logic reset_meta_n;
    logic reset_sync_n;
    logic active;
    logic isolated;
    logic asleep;
    logic waking;
    logic legal;
    logic active_only;
    logic asleep_only;
    logic waking_only;

    // ---------------------------------------------------------------------------
    // Clock gate
    // ---------------------------------------------------------------------------

    // Opens again as soon as sleep falls, so the following rising edge can
    // leave ASLEEP. It is also held open while the synchronised reset is still
    // asserted, so a reset released with sleep high passes its two flops at
    // once and the gate closes right after. The kit latch samples the enable
    // only while clk is low.
    assign clock_enable = ~(asleep_only & sleep) | ~reset_sync_n;

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // ---------------------------------------------------------------------------
    // Reset synchroniser
    // ---------------------------------------------------------------------------

    // Asserts with reset_n at once and releases just after a gated clock edge,
    // so no state flop sees its reset removed close to an edge.
    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            reset_meta_n <= 1'b0;
            reset_sync_n <= 1'b0;
        end else begin
            reset_meta_n <= 1'b1;
            reset_sync_n <= reset_meta_n;
        end
    end

    // ---------------------------------------------------------------------------
    // State register
    // ---------------------------------------------------------------------------

    // One flop a state. Any state that is not one-hot goes to ISOLATED, which
    // keeps the header and the bias on, so a recovery never removes the
    // periphery supply under an access.
    assign legal = (active + isolated + asleep + waking) == 3'd1;

    always_ff @(posedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            active   <= 1'b0;
            isolated <= 1'b0;
            asleep   <= 1'b1;
            waking   <= 1'b0;
        end else begin
            active   <=  legal & ~sleep & (active | waking);
            isolated <= ~legal | (sleep & (active | waking));
            asleep   <=  legal &  sleep & (isolated | asleep);
            waking   <=  legal & ~sleep & (isolated | asleep);
        end
    end

    // ---------------------------------------------------------------------------
    // State decode
    // ---------------------------------------------------------------------------

    // Each output needs its own flop set and the other three clear. In a legal
    // transition one flop falls and another rises, so none of these can pulse.
    assign active_only = active & ~isolated & ~asleep & ~waking;
    assign asleep_only = asleep & ~active & ~isolated & ~waking;
    assign waking_only = waking & ~active & ~isolated & ~asleep;

    // ---------------------------------------------------------------------------
    // Falling-edge outputs
    // ---------------------------------------------------------------------------

    logic iso_q;
    logic peri_rst_q;

    always_ff @(negedge gated_clk or negedge reset_sync_n) begin
        if (!reset_sync_n) begin
            iso_q      <= 1'b1;
            peri_rst_q <= 1'b1;
        end else begin
            iso_q      <= ~active_only;
            peri_rst_q <= ~active_only;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign ready    = active_only;
    assign hdr_n    = asleep_only;
    assign bias_en  = ~asleep_only;
    assign iso      = iso_q;
    assign peri_rst = peri_rst_q;
    assign boost    = waking_only;

endmodule
