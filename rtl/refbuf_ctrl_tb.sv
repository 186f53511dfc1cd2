// ---------------------------------------------------------------------------
// refbuf_ctrl_tb.sv -- self-checking testbench of the sequencer
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_ctrl_tb;

    // -----------------------------------------------------------------------
    // Settings
    // -----------------------------------------------------------------------
    localparam real        CLOCK_NS       = 100.0;
    localparam real        STEP_MV        = 0.36;
    localparam real        DECIDE_NS      = 30.0;
    localparam int         SEED           = 20261;
    localparam int         RANGE_SEED     = 5417;
    localparam int         RANDOM_WAKES   = 40;
    localparam int         WAKE_TIMEOUT   = 60;
    localparam int         READY_CYCLES   = 34;
    localparam int         RANGE_CYCLES   = 5;
    localparam int         HOLD_CYCLES    = 300;
    localparam int         SYNC_CYCLES    = 2;
    localparam int         SETTLE_CYCLES  = 5;
    localparam int         COLD_CYCLES    = 16;
    localparam int         RECOVER_CYCLES = 8;
    localparam int         BITS           = 6;
    localparam logic [5:0] MID_CODE       = 6'b100000;

    logic       CLK   = 1'b0;
    logic       EN    = 1'b0;
    logic       OK    = 1'b0;
    logic       CMP   = 1'b0;
    logic       RANGE = 1'b0;
    logic       CAL, RST, STROBE, HALF, READY, RNG;
    logic [5:0] D;

    int  failures   = 0;
    int  checks     = 0;
    int  cycle      = 0;
    int  ok_cycle   = 0;
    real offset_mv  = 0.0;
    int  seed       = SEED;
    int  range_seed = RANGE_SEED;
    bit  clock_on   = 1'b1;

    refbuf_ctrl dut (
        .CLK(CLK), .EN(EN), .OK(OK), .CMP(CMP), .RANGE(RANGE),
        .CAL(CAL), .RST(RST), .STROBE(STROBE), .D(D), .HALF(HALF), .READY(READY),
        .RNG(RNG)
    );

    // The clock stops on its low phase and restarts on the same grid.
    always #(CLOCK_NS / 2) if (clock_on) CLK = ~CLK;

    initial $timeformat(-9, 0, " ns", 0);

    always @(posedge CLK) cycle++;
    always @(posedge OK) ok_cycle = cycle;

    // -----------------------------------------------------------------------
    // Comparator and trim DAC
    // -----------------------------------------------------------------------
    // A set bit raises the correction by its weight. HALF adds half a step
    // to the residual during the search, so the kept code rounds to the
    // nearest step once HALF falls.
    function automatic real residual_mv(input logic [5:0] code, input logic half);
        return offset_mv - STEP_MV * (real'(code) - 32.0) + (half ? 0.5 * STEP_MV : 0.0);
    endfunction

    always @(posedge STROBE) begin
        logic [5:0] code;
        logic       half;
        code = D;
        half = HALF;
        #(DECIDE_NS);
        if ((^{code, half}) === 1'bx) CMP = 1'bx;
        else                          CMP = residual_mv(code, half) > 0.0;
    end

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL %t: %s", $time, what);
        end
    endfunction

    function automatic int expected_code(input real offset);
        real ideal;
        ideal = offset / STEP_MV + 32.0;
        if (ideal < 0.0)  return 0;
        if (ideal > 63.0) return 63;
        return int'($floor(ideal + 0.5));
    endfunction

    // -----------------------------------------------------------------------
    // Monitor of the sequence
    // -----------------------------------------------------------------------
    // Counts strobes and cycles since the logic last left reset, so that a
    // READY that rises before the search and the recovery are over is caught
    // wherever the stimulus stands.
    int strobes   = 0;
    int since_cal = 0;
    logic cal_seen = 1'b0;

    always @(posedge CLK or negedge EN or negedge OK) begin
        if (!EN || !OK) begin
            strobes   <= 0;
            since_cal <= 0;
            cal_seen  <= 1'b0;
        end else begin
            if (CAL) begin
                cal_seen  <= 1'b1;
                since_cal <= 0;
            end else if (cal_seen) begin
                since_cal <= since_cal + 1;
            end
        end
    end

    always @(posedge STROBE) begin
        strobes <= strobes + 1;
        check(CAL === 1'b1, "STROBE outside calibration");
        check(HALF === 1'b1, "STROBE without the half step");
    end

    always @(posedge RST) check(CAL === 1'b1, "RST outside calibration");

    // Each reset of the output stage lasts one clock cycle in range 0 and
    // two in range 1.
    int rst_cycle = 0;

    always @(posedge RST) rst_cycle = cycle;

    always @(negedge RST) begin
        if (CAL === 1'b1)
            check(cycle - rst_cycle == (RNG === 1'b1 ? 2 : 1) || cycle - rst_cycle == 2,
                  $sformatf("reset of %0d cycles in range %b", cycle - rst_cycle, RNG));
    end

    // The DAC's gate line takes the settling phase to recover from a change
    // of code, so the search must start from a code that has stood that long.
    int code_changed = 0;

    always @(D) code_changed = cycle;

    // RST rises with CAL, so the output stage is held from the moment the
    // loop opens.
    always @(posedge CAL) begin
        #1;
        check(D === MID_CODE && cycle - code_changed >= SETTLE_CYCLES,
              $sformatf("calibration entered %0d cycles after the code became %b", cycle - code_changed, D));
        check(RST === 1'b1, "RST not raised with CAL");
    end

    // Read 1 ns after the edge, once the monitor's own counts have settled
    always @(posedge READY) begin
        #1;
        check(CAL === 1'b0, "READY with CAL high");
        check(strobes == BITS, $sformatf("READY after %0d strobes", strobes));
        check(cal_seen && since_cal >= RECOVER_CYCLES,
              $sformatf("READY %0d cycles after CAL fell", since_cal));
    end

    // -----------------------------------------------------------------------
    // Monitor of the load range
    // -----------------------------------------------------------------------
    // A wake runs in the range that RANGE held as EN rose. RNG may move with
    // EN high only on a supply ramp, while the power-up phase sets
    // range_open.
    logic       range_woke;
    logic       range_cal;
    bit         range_open   = 1'b0;
    bit         range_random = 1'b1;
    logic [3:0] range_moves  = 4'b0000;

    always @(posedge EN) range_woke = RANGE;

    always @(RNG) begin
        if (EN === 1'b1)
            check(range_open, $sformatf("RNG moved to %b with EN high", RNG));
    end

    always @(negedge EN) begin
        #1;
        check(RNG === RANGE, $sformatf("RNG %b did not take RANGE %b as EN fell", RNG, RANGE));
    end

    always @(posedge CAL) begin
        #1;
        range_cal = RNG;
        check(RNG === range_woke,
              $sformatf("calibration in range %b, RANGE was %b as EN rose", RNG, range_woke));
    end

    always @(posedge READY) begin
        #1;
        check(RNG === range_woke,
              $sformatf("READY in range %b, RANGE was %b as EN rose", RNG, range_woke));
    end

    // -----------------------------------------------------------------------
    // Stimulus tasks
    // -----------------------------------------------------------------------
    // RNG follows RANGE in sleep and holds once EN has risen.
    task automatic move_range;
        RANGE = ~RANGE;
        #1;
        if (EN === 1'b0)
            check(RNG === RANGE, $sformatf("RNG %b did not follow RANGE %b in sleep", RNG, RANGE));
        else
            check(RNG === range_woke, $sformatf("RNG %b moved with RANGE %b in a wake", RNG, RANGE));
    endtask

    // Moves of RANGE in a wake: in sleep, in the bias start, in the search
    // and in READY
    task automatic draw_range_moves;
        if (range_random) range_moves = 4'($random(range_seed));
    endtask

    // Sleep: EN falls, the bias stops and OK follows. D must hold.
    task automatic sleep_for(input int cycles);
        logic [5:0] kept;
        kept = D;
        draw_range_moves();
        #13 EN = 1'b0;
        #(2.0 * CLOCK_NS) OK = 1'b0;
        check({CAL, RST, STROBE, HALF, READY} === 5'b0, "outputs not cleared in sleep");
        if (range_moves[0]) move_range();
        repeat (cycles) @(posedge CLK);
        check(D === kept, $sformatf("D %b changed to %b in sleep", kept, D));
        check(RNG === RANGE, $sformatf("RNG %b with RANGE %b in sleep", RNG, RANGE));
    endtask

    // Wake: EN rises and OK follows once the bias has started. The code
    // returns to the middle while the bias starts. A move of RANGE comes
    // before the first clock edge.
    task automatic wake(input int bias_cycles);
        @(posedge CLK);
        #17 EN = 1'b1;
        if (range_moves[1]) begin
            #20;
            move_range();
        end
        repeat (bias_cycles) @(posedge CLK);
        check(D === MID_CODE, $sformatf("D %b while the bias starts", D));
        #23 OK = 1'b1;
    endtask

    // Waits for READY and returns the clock edges counted from OK.
    task automatic wait_ready(output int edges);
        while (READY !== 1'b1 && cycle - ok_cycle < WAKE_TIMEOUT + HOLD_CYCLES) begin
            @(posedge CLK);
            #1;
        end
        edges = cycle - ok_cycle;
    endtask

    // One calibration from sleep, with the code checked
    task automatic calibrate(input real offset, input string label);
        int edges;
        int want;
        logic [5:0] first_code;

        offset_mv = offset;
        want = expected_code(offset);
        sleep_for(4);
        wake(3);

        @(posedge STROBE);
        first_code = D;
        check(first_code === MID_CODE,
              $sformatf("%s: search starts at %b", label, first_code));
        if (range_moves[2]) move_range();
        wait_ready(edges);
        check(READY === 1'b1, $sformatf("%s: READY never rose", label));
        check(edges == READY_CYCLES + (range_woke ? RANGE_CYCLES : 0),
              $sformatf("%s: READY %0d edges after OK in range %b", label, edges, range_woke));

        check(D === 6'(want),
              $sformatf("%s: offset %.4f mV gave code %0d, expected %0d",
                        label, offset, D, want));

        if (range_moves[3]) move_range();
        repeat (10) @(posedge CLK);
        check(READY === 1'b1 && D === 6'(want), $sformatf("%s: result not held", label));
        check(RNG === range_woke, $sformatf("%s: range not held", label));
    endtask

    // A tie is half a step from two codes, so either of them is right.
    task automatic calibrate_tie(input real offset);
        int low;
        offset_mv = offset;
        low = expected_code(offset - 0.5 * STEP_MV);
        sleep_for(4);
        wake(3);
        @(posedge READY);
        check(D === 6'(low) || D === 6'(low + 1),
              $sformatf("tie at %.4f mV gave code %0d, expected %0d or %0d",
                        offset, D, low, low + 1));
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    initial begin
        int edges;
        int draw;
        logic [5:0] kept;
        logic moved;

        // Power-up with EN high, OK late as on a slow supply ramp. RNG takes
        // RANGE once the detector has filled and until OK rises.
        offset_mv = 1.0;
        range_open = 1'b1;
        RANGE = 1'b1;
        EN = 1'b1;
        repeat (COLD_CYCLES / 2) @(posedge CLK);
        RANGE = 1'b0;
        repeat (2 * COLD_CYCLES - COLD_CYCLES / 2) @(posedge CLK);
        #1;
        check(RNG === 1'b0, $sformatf("RNG %b after the power-up detector filled", RNG));
        RANGE = 1'b1;
        #1;
        check(RNG === 1'b1, $sformatf("RNG %b did not follow RANGE before OK rose", RNG));
        repeat (40 - 2 * COLD_CYCLES) @(posedge CLK);
        check(D === MID_CODE, $sformatf("D %b before the first calibration", D));
        check({CAL, RST, STROBE, HALF, READY} === 5'b0, "outputs not held at power-up");
        #23 OK = 1'b1;
        range_woke = RANGE;
        range_open = 1'b0;
        repeat (HOLD_CYCLES / 2) @(posedge CLK);
        move_range();
        while (CAL !== 1'b1 && cycle - ok_cycle < HOLD_CYCLES + 20) begin
            @(posedge CLK);
            #1;
        end
        edges = cycle - ok_cycle;
        check(edges >= HOLD_CYCLES,
              $sformatf("calibration began %0d edges after OK on a supply ramp", edges));
        check(edges == SYNC_CYCLES + SETTLE_CYCLES + HOLD_CYCLES,
              $sformatf("power-up hold of %0d edges", edges));
        @(posedge READY);
        check(range_cal === 1'b1, $sformatf("first calibration in range %b after the power-up", range_cal));
        check(D === 6'(expected_code(offset_mv)), "code after the power-up hold");

        // Fast ramp, OK up before the detector fills
        sleep_for(3);
        EN = 1'b1;
        repeat (3) @(posedge CLK);
        #23 OK = 1'b1;
        wait_ready(edges);
        check(edges == READY_CYCLES + (range_woke ? RANGE_CYCLES : 0),
              $sformatf("wake took %0d edges after OK in range %b", edges, range_woke));
        check(range_cal === 1'b0, "range moved in the power-up hold not taken at the next wake");

        // RANGE moved in the bias start, the search and READY, then taken at
        // the next wake
        range_random = 1'b0;
        for (int point = 1; point < 4; point++) begin
            range_moves = 4'b0001 << point;
            calibrate(1.0, $sformatf("range moved at point %0d", point));
            moved = RANGE;
            check(range_cal === ~moved, $sformatf("range moved at point %0d taken in its own wake", point));
            range_moves = 4'b0000;
            calibrate(1.0, $sformatf("range after point %0d", point));
            check(range_cal === moved, $sformatf("range moved at point %0d not taken at the next wake", point));
        end

        // RANGE moved in a sleep with the clock stopped
        sleep_for(2);
        @(negedge CLK) clock_on = 1'b0;
        repeat (3) begin
            #(3.0 * CLOCK_NS);
            move_range();
        end
        moved = RANGE;
        #(3.0 * CLOCK_NS) clock_on = 1'b1;
        wake(3);
        wait_ready(edges);
        check(READY === 1'b1 && range_cal === moved, "range moved with the clock stopped not taken");
        range_random = 1'b1;

        // Sweep with both range ends and half-step points
        for (int code = -34; code <= 33; code++) begin
            calibrate(STEP_MV * code, $sformatf("code %0d", code));
        end
        for (int code = -32; code < 32; code += 3) begin
            calibrate(STEP_MV * (code + 0.49), "below half step");
            calibrate(STEP_MV * (code + 0.51), "above half step");
            calibrate_tie(STEP_MV * (code + 0.5));
        end
        calibrate(-12.0, "below range");
        calibrate(12.0, "above range");

        // Fixed-seed offsets
        for (int i = 0; i < RANDOM_WAKES; i++) begin
            draw = $random(seed);
            calibrate((((draw % 24000) + 24000) % 24000) / 1000.0 - 12.0, "random");
        end

        // EN dropped at every cycle of a calibration, then a full wake
        for (int cut = 0; cut <= READY_CYCLES + RANGE_CYCLES + 4; cut++) begin
            for (int kind = 0; kind < 2; kind++) begin
                offset_mv = STEP_MV * (cut - 19) + 0.1;
                sleep_for(2);
                wake(3);
                repeat (cut) @(posedge CLK);
                if (range_moves[2]) RANGE = ~RANGE;
                #(kind ? 71 : 7);
                kept = D;
                EN = 1'b0;
                #1;
                check({CAL, RST, STROBE, HALF, READY} === 5'b0,
                      $sformatf("outputs not cleared by EN at cycle %0d", cut));
                check(D === kept, $sformatf("D cleared by EN at cycle %0d", cut));

                // Short sleep with OK still high, or a full one
                if (kind) begin
                    #(2.0 * CLOCK_NS) OK = 1'b0;
                    repeat (5) @(posedge CLK);
                    check(D === kept, $sformatf("D changed in the sleep at cycle %0d", cut));
                    wake(3);
                end else begin
                    @(posedge CLK);
                    check(D === kept, $sformatf("D changed in the sleep at cycle %0d", cut));
                    #17 EN = 1'b1;
                end
                @(posedge STROBE);
                check(D === MID_CODE, $sformatf("search after cut %0d starts at %b", cut, D));
                wait_ready(edges);
                check(READY === 1'b1 && D === 6'(expected_code(offset_mv)),
                      $sformatf("wake after cut %0d gave code %0d", cut, D));
            end
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    // Runaway guard
    initial begin
        #50_000_000;
        $display("error: the testbench did not finish");
        $fatal(1);
    end

endmodule
