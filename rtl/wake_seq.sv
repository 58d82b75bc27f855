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

    // ---------------------------------------------------------------------------
    // Clock gate
    // ---------------------------------------------------------------------------

    logic gated_clk;
    logic clock_enable;
    logic active;
    logic isolated;
    logic asleep;
    logic waking;

    // Opens again as soon as sleep falls, so the following rising edge can
    // leave ASLEEP. The kit latch samples the enable only while clk is low.
    assign clock_enable = ~(asleep & sleep);

    sky130_fd_sc_hd__dlclkp_1 clock_gate (
        .CLK  (clk),
        .GATE (clock_enable),
        .GCLK (gated_clk)
    );

    // ---------------------------------------------------------------------------
    // State register
    // ---------------------------------------------------------------------------

    // One-hot, one flop a state. ready, hdr_n and boost are taken straight
    // from their state flops to avoid decode glitches on the outputs.

    always_ff @(posedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            active   <= 1'b0;
            isolated <= 1'b0;
            asleep   <= 1'b1;
            waking   <= 1'b0;
        end else begin
            active   <= ~sleep & (active | waking);
            isolated <=  sleep & (active | waking);
            asleep   <=  sleep & (isolated | asleep);
            waking   <= ~sleep & (isolated | asleep);
        end
    end

    // ---------------------------------------------------------------------------
    // Falling-edge outputs
    // ---------------------------------------------------------------------------

    logic iso_q;
    logic peri_rst_q;

    always_ff @(negedge gated_clk or negedge reset_n) begin
        if (!reset_n) begin
            iso_q      <= 1'b1;
            peri_rst_q <= 1'b1;
        end else begin
            iso_q      <= ~active;
            peri_rst_q <= ~active;
        end
    end

    // ---------------------------------------------------------------------------
    // Outputs
    // ---------------------------------------------------------------------------

    assign ready    = active;
    assign hdr_n    = asleep;
    assign bias_en  = ~asleep;
    assign iso      = iso_q;
    assign peri_rst = peri_rst_q;
    assign boost    = waking;

endmodule
