// ---------------------------------------------------------------------------
// refbuf_ctrl_reset_tb.sv -- unknown outputs after a supply ramp
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_ctrl_reset_tb;

    localparam real CLOCK_NS   = 100.0;
    localparam real STEP_MV    = 0.36;
    localparam real OFFSET_MV  = 2.5;
    localparam int  RUN_CYCLES = 800;

    localparam int RAMPS       = 3;
    localparam int COLD_CYCLES = 16;

    logic CLK = 1'b0;
    logic EN  = 1'b1;

    int unknowns = 0;
    int readies  = 0;

    always #(CLOCK_NS / 2) CLK = ~CLK;

    initial $timeformat(-9, 0, " ns", 0);

    for (genvar ramp = 0; ramp < RAMPS; ramp++) begin : supply
        // OK rises before the power-up detector fills, just after, and on
        // a slow ramp.
        localparam int OK_CYCLES = (ramp == 0) ? 3 : (ramp == 1) ? 17 : 40;

        // Only a ramp that fills the power-up detector defines RNG. With OK
        // up before, the ramp looks like a wake and RNG keeps its power-up
        // state.
        localparam bit   RANGE_TAKEN = OK_CYCLES >= COLD_CYCLES;
        localparam logic RANGE_PIN   = (ramp == 2) ? 1'b0 : 1'b1;

        logic       OK    = 1'b0;
        logic       CMP   = 1'b0;
        logic       RANGE = RANGE_PIN;
        logic       CAL, RST, STROBE, HALF, READY, RNG;
        logic [5:0] D;

        refbuf_ctrl dut (
            .CLK(CLK), .EN(EN), .OK(OK), .CMP(CMP), .RANGE(RANGE),
            .CAL(CAL), .RST(RST), .STROBE(STROBE), .D(D), .HALF(HALF), .READY(READY),
            .RNG(RNG)
        );

        initial begin
            repeat (OK_CYCLES) @(posedge CLK);
            #23 OK = 1'b1;
        end

        // Comparator with a fixed offset
        always @(posedge STROBE) begin
            real residual;
            residual = OFFSET_MV - STEP_MV * (real'(D) - 32.0) + (HALF ? 0.5 * STEP_MV : 0.0);
            #30 CMP = residual > 0.0;
        end

        // Icarus reads $isunknown of a concatenation as unknown, so the
        // reduction XOR carries the test.
        always @(CLK or CAL or RST or STROBE or HALF or READY or D or RNG) begin
            if (OK === 1'b1 && (^{CAL, RST, STROBE, HALF, READY, D, RANGE_TAKEN ? RNG : 1'b0}) === 1'bx) begin
                unknowns++;
                $display("UNKNOWN %t, OK after %0d cycles: CAL %b RST %b STROBE %b D %b HALF %b READY %b RNG %b",
                         $time, OK_CYCLES, CAL, RST, STROBE, D, HALF, READY, RNG);
            end
        end

        always @(posedge CAL) begin
            if (RANGE_TAKEN && RNG !== RANGE) begin
                $display("error: calibration in range %b with RANGE %b, OK after %0d cycles",
                         RNG, RANGE, OK_CYCLES);
                $fatal(1);
            end
        end

        always @(posedge READY) readies++;
    end

    initial begin
        repeat (RUN_CYCLES) @(posedge CLK);

        // A ramp that never reaches READY has not tested the outputs.
        if (readies != RAMPS) begin
            $display("error: READY rose on %0d of %0d ramps", readies, RAMPS);
            $fatal(1);
        end
        $display("note: RNG %b after OK rose %0d cycles into the ramp, before the detector filled",
                 supply[0].RNG, supply[0].OK_CYCLES);
        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
