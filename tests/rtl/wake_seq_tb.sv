// ==============================================================================
// wake_seq_tb.sv    Self-checking testbench for the wake sequencer
// ==============================================================================

`timescale 1ns / 1ps

module wake_seq_tb;

    localparam real PERIOD = 20.0;
    localparam real SETTLE = 5.0;

    logic clk     = 1'b0;
    logic reset_n = 1'b1;
    logic sleep   = 1'b1;

    logic ready;
    logic hdr_n;
    logic iso;
    logic peri_rst;
    logic bias_en;
    logic boost;

    integer passed   = 0;
    integer failed   = 0;
    integer unknowns = 0;

    wake_seq dut (
        .clk      (clk),
        .reset_n  (reset_n),
        .sleep    (sleep),
        .ready    (ready),
        .hdr_n    (hdr_n),
        .iso      (iso),
        .peri_rst (peri_rst),
        .bias_en  (bias_en),
        .boost    (boost)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ---------------------------------------------------------------------------
    // Reference model
    // ---------------------------------------------------------------------------

    // One bit a state, in the order {waking, asleep, isolated, active}, so a
    // forced state that is not one-hot can be held in the model too.
    localparam logic [3:0] ACTIVE   = 4'b0001;
    localparam logic [3:0] ISOLATED = 4'b0010;
    localparam logic [3:0] ASLEEP   = 4'b0100;
    localparam logic [3:0] WAKING   = 4'b1000;

    logic [3:0] model_state;
    logic [1:0] model_sync;
    logic       model_iso;

    function automatic string state_name(input logic [3:0] state);
        case (state)
            ACTIVE:   return "ACTIVE";
            ISOLATED: return "ISOLATED";
            ASLEEP:   return "ASLEEP";
            WAKING:   return "WAKING";
            default:  return $sformatf("%b", state);
        endcase
    endfunction

    function automatic logic [3:0] next_state(input logic [3:0] state, input logic request);
        if (state != ACTIVE && state != ISOLATED && state != ASLEEP && state != WAKING) return ISOLATED;
        if (request) begin
            if (state == ISOLATED || state == ASLEEP) return ASLEEP;
            return ISOLATED;
        end
        if (state == ISOLATED || state == ASLEEP) return WAKING;
        return ACTIVE;
    endfunction

    // reset_n asserts the state at once, and its release reaches the state
    // register through two flops on the clock.
    always @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            model_sync <= 2'b00;
        end else begin
            model_sync <= {model_sync[0], 1'b1};
        end
    end

    always @(posedge clk or negedge model_sync[1]) begin
        if (!model_sync[1]) begin
            model_state <= ASLEEP;
        end else begin
            model_state <= next_state(model_state, sleep);
        end
    end

    always @(negedge clk or negedge model_sync[1]) begin
        if (!model_sync[1]) begin
            model_iso <= 1'b1;
        end else begin
            model_iso <= model_state != ACTIVE;
        end
    end

    // ---------------------------------------------------------------------------
    // Checks
    // ---------------------------------------------------------------------------

    task automatic check(input string name, input logic actual, input logic expected);
        if (actual !== 1'b0 && actual !== 1'b1) begin
            unknowns = unknowns + 1;
            failed   = failed + 1;
            $display("FAIL %0t %s is %b, expected %b", $time, name, actual, expected);
        end else if (actual !== expected) begin
            failed = failed + 1;
            $display("FAIL %0t %s is %b, expected %b", $time, name, actual, expected);
        end else begin
            passed = passed + 1;
        end
    endtask

    task automatic check_outputs();
        check("ready",    ready,    model_state == ACTIVE);
        check("hdr_n",    hdr_n,    model_state == ASLEEP);
        check("bias_en",  bias_en,  model_state != ASLEEP);
        check("iso",      iso,      model_iso);
        check("peri_rst", peri_rst, model_iso);
        check("boost",    boost,    model_state == WAKING);
    endtask

    // Compare once after every clock edge, and at once on a reset.
    always @(clk) begin
        #(SETTLE);
        check_outputs();
    end

    always @(negedge reset_n) begin
        #(SETTLE);
        check_outputs();
    end

    // ---------------------------------------------------------------------------
    // Edge rules
    // ---------------------------------------------------------------------------

    // Falling-edge outputs must never move while clk is high, and the
    // rising-edge outputs never while it is low, except on a reset.
    always @(iso or peri_rst) begin
        if (reset_n === 1'b1 && $time > 0) check("iso edge", clk, 1'b0);
    end

    always @(ready or hdr_n or bias_en or boost) begin
        if (reset_n === 1'b1 && $time > 0) check("state edge", clk, 1'b1);
    end

    // WAKING lasts one period whatever sleep does, so every boost pulse is
    // one period long.
    realtime boost_rise = -1.0;

    always @(posedge boost) begin
        if (boost === 1'b1) boost_rise = $realtime;
    end

    always @(negedge boost) begin
        if (boost !== 1'b0 || boost_rise < 0.0) begin
            boost_rise = -1.0;
        end else if ($realtime - boost_rise < PERIOD - 1.5 || $realtime - boost_rise > PERIOD + 1.5) begin
            failed = failed + 1;
            $display("FAIL %0t boost pulse of %0.2f ns", $time, $realtime - boost_rise);
        end else begin
            passed = passed + 1;
        end
        boost_rise = -1.0;
    end

    // The gated clock must stay still in ASLEEP with sleep high.
    integer gated_edges;
    integer gated_rises;

    always @(dut.gated_clk) gated_edges = gated_edges + 1;
    always @(posedge dut.gated_clk) gated_rises = gated_rises + 1;

    task automatic expect_gate_closed(input integer cycles);
        @(negedge clk);
        #2 gated_edges = 0;
        repeat (cycles) @(posedge clk);
        if (gated_edges != 0) begin
            failed = failed + 1;
            $display("FAIL %0t gated clock moved %0d times while asleep", $time, gated_edges);
        end else begin
            passed = passed + 1;
        end
    endtask

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------

    // sleep is driven like a flop output, 2 ns after the rising edge.
    task automatic drive(input logic value, input integer cycles);
        repeat (cycles) begin
            @(posedge clk);
            #2 sleep = value;
        end
    endtask

    task automatic expect_state(input logic [3:0] state);
        if (model_state != state) begin
            failed = failed + 1;
            $display("FAIL %0t reference model in %s, expected %s", $time,
                     state_name(model_state), state_name(state));
        end else begin
            passed = passed + 1;
        end
    endtask

    // Releases reset_n in a low phase with sleep high. The gate must pass
    // exactly the two edges that carry the release through the synchroniser
    // and then close, so nothing runs on in sleep.
    task automatic release_asleep();
        @(negedge clk) #5 reset_n = 1'b1;
        gated_rises = 0;
        repeat (2) @(posedge clk);
        #1 if (gated_rises != 2) begin
            failed = failed + 1;
            $display("FAIL %0t gated clock passed %0d of the 2 release edges", $time, gated_rises);
        end else begin
            passed = passed + 1;
        end
        expect_state(ASLEEP);
    endtask

    // Forces the state flops to a value that is not one-hot in the high phase
    // after an edge. READY must be low at the next edge, so no access is taken
    // there, and that edge must leave ISOLATED.
    task force_state(input logic [3:0] state);
        @(posedge clk) #3;
        if (state[0]) force dut.active   = 1'b1; else force dut.active   = 1'b0;
        if (state[1]) force dut.isolated = 1'b1; else force dut.isolated = 1'b0;
        if (state[2]) force dut.asleep   = 1'b1; else force dut.asleep   = 1'b0;
        if (state[3]) force dut.waking   = 1'b1; else force dut.waking   = 1'b0;
        model_state = state;
`ifndef MAPPED
        // A released variable keeps the forced value until its flop is next
        // written, which is the effect of an upset.
        #1;
        release dut.active;
        release dut.isolated;
        release dut.asleep;
        release dut.waking;
`endif
        @(negedge clk) #8;
        check("ready before recovery edge", ready, 1'b0);
        check("hdr_n before recovery edge", hdr_n, 1'b0);
        check("bias_en before recovery edge", bias_en, 1'b1);
        @(posedge clk) #3;
`ifdef MAPPED
        // A forced net goes back to its flop at release, so the force is held
        // across the edge and the flops take the recovery state from it.
        release dut.active;
        release dut.isolated;
        release dut.asleep;
        release dut.waking;
`endif
        #1;
        expect_state(ISOLATED);
        check("isolated flop after recovery", dut.isolated, 1'b1);
        check("other flops after recovery", dut.active | dut.asleep | dut.waking, 1'b0);
    endtask

    integer seed = 7;
    integer cycle;

    initial begin
        $timeformat(-9, 1, " ns", 0);

        // Power-up in reset
        #1 reset_n = 1'b0;
        #(3 * PERIOD);
        release_asleep();
        expect_gate_closed(4);

        // Wake from ASLEEP
        drive(1'b0, 1);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);
        drive(1'b0, 3);

        // One-cycle pulse from ACTIVE
        drive(1'b1, 1);
        drive(1'b0, 1);
        #1 expect_state(ISOLATED);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);
        drive(1'b0, 2);

        // Full sleep and gate closed
        drive(1'b1, 3);
        #1 expect_state(ASLEEP);
        expect_gate_closed(4);

        // Sleep again from WAKING, then release from ISOLATED
        drive(1'b0, 1);
        drive(1'b1, 1);
        #1 expect_state(WAKING);
        drive(1'b0, 1);
        #1 expect_state(ISOLATED);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);
        drive(1'b0, 2);

        // Reset while the gate is closed
        drive(1'b1, 4);
        #1 expect_state(ASLEEP);
        #7 reset_n = 1'b0;
        #(2 * PERIOD);
        release_asleep();
        expect_gate_closed(3);
        drive(1'b0, 1);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);

        // Reset while ACTIVE, released with sleep low two edges before WAKING
        drive(1'b0, 2);
        #7 reset_n = 1'b0;
        #(PERIOD);
        @(negedge clk) #5 reset_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 expect_state(ASLEEP);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);

        // Reset while ACTIVE, released with sleep high, then a wake as from
        // any other sleep
        drive(1'b0, 2);
        #7 reset_n = 1'b0;
        sleep = 1'b1;
        #(PERIOD);
        release_asleep();
        expect_gate_closed(4);
        drive(1'b0, 1);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);

        // Reset released with sleep high, sleep falling after the first edge
        drive(1'b1, 3);
        #7 reset_n = 1'b0;
        #(PERIOD);
        @(negedge clk) #5 reset_n = 1'b1;
        drive(1'b0, 1);
        @(posedge clk) #1 expect_state(ASLEEP);
        @(posedge clk) #1 expect_state(WAKING);
        @(posedge clk) #1 expect_state(ACTIVE);

        // Every state that is not one-hot, from ACTIVE with sleep low and
        // from ASLEEP with the gate closed
        for (cycle = 0; cycle < 16; cycle = cycle + 1) begin
            if (cycle != ACTIVE && cycle != ISOLATED && cycle != ASLEEP && cycle != WAKING) begin
                drive(1'b0, 3);
                #1 expect_state(ACTIVE);
                force_state(cycle[3:0]);
                @(posedge clk) #1 expect_state(WAKING);
                @(posedge clk) #1 expect_state(ACTIVE);

                drive(1'b1, 3);
                #1 expect_state(ASLEEP);
                force_state(cycle[3:0]);
                @(posedge clk) #1 expect_state(ASLEEP);
                expect_gate_closed(2);
            end
        end

        // Random sleep requests
        for (cycle = 0; cycle < 400; cycle = cycle + 1) begin
            drive(($random(seed) & 3) == 0 ? ~sleep : sleep, 1);
        end

        drive(1'b0, 3);
        @(negedge clk);
        #(PERIOD);
        $display("unknown outputs: %0d", unknowns);
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
