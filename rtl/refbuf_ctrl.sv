// ---------------------------------------------------------------------------
// refbuf_ctrl.sv -- wake sequencer and offset search
// ---------------------------------------------------------------------------
`timescale 1ns / 1ps

module refbuf_ctrl (
    input  logic       CLK,
    input  logic       EN,
    input  logic       OK,
    input  logic       CMP,
    input  logic       RANGE,
    output logic       CAL,
    output logic       RST,
    output logic       STROBE,
    output logic [5:0] D,
    output logic       HALF,
    output logic       READY,
    output logic       RNG
);

    // -----------------------------------------------------------------------
    // Timing
    // -----------------------------------------------------------------------
    // OK can rise below two thirds of the final supply. The power-up hold
    // puts the search near the end of a 100 us ramp, not after it.
    localparam int SETTLE_CYCLES  = 5;
    localparam int RECOVER_CYCLES = 8;
    localparam int HOLD_CYCLES    = 300;
    localparam int COLD_CYCLES    = 16;

    localparam logic [5:0] MID_CODE = 6'b100000;

    typedef enum logic [2:0] {
        SETTLE,
        HOLD,
        ENTRY,
        SEARCH,
        RECOVER,
        DONE
    } state_t;

    logic                      awake;
    logic                      code_clear;
    logic [1:0]                sync;
    logic [COLD_CYCLES-1:0]    cold_fill;
    logic                      cold;
    state_t                    state;
    logic [8:0]                count;
    logic [5:0]                mask;
    logic [1:0]                phase;
    logic                      wait_over;
    logic                      hold_next;
    logic                      search_next;

    assign awake      = EN & OK;
    assign code_clear = EN & ~sync[1];
    assign cold       = &cold_fill;

    // -----------------------------------------------------------------------
    // Reset release
    // -----------------------------------------------------------------------
    always_ff @(posedge CLK or negedge awake) begin
        if (!awake) sync <= 2'b00;
        else        sync <= {sync[0], 1'b1};
    end

    // -----------------------------------------------------------------------
    // Power-up detection
    // -----------------------------------------------------------------------
    // Fills while EN is high and OK is low. A wake brings OK up within a few
    // cycles, so only a supply ramp with EN high fills it.
    always_ff @(posedge CLK or negedge EN) begin
        if (!EN)     cold_fill <= '0;
        else if (!OK) cold_fill <= {cold_fill[COLD_CYCLES-2:0], 1'b1};
    end

    // -----------------------------------------------------------------------
    // End of the wait states
    // -----------------------------------------------------------------------
    // SETTLE ends into HOLD after a supply ramp with EN high. Otherwise it,
    // like HOLD, ends into the search. An unknown detector in simulation
    // takes the wake path.
    always_comb begin
        wait_over   = (state == SETTLE && count == SETTLE_CYCLES - 1) ||
                      (state == HOLD   && count == HOLD_CYCLES - 1);
        hold_next   = 1'b0;
        search_next = 1'b0;
        if (wait_over) begin
            if (state == SETTLE && cold) hold_next   = 1'b1;
            else                         search_next = 1'b1;
        end
    end

    // -----------------------------------------------------------------------
    // Sequencer and search
    // -----------------------------------------------------------------------
    always_ff @(posedge CLK or negedge awake) begin
        if (!awake) begin
            state  <= SETTLE;
            count  <= '0;
            mask   <= MID_CODE;
            phase  <= '0;
            CAL    <= 1'b0;
            RST    <= 1'b0;
            STROBE <= 1'b0;
            HALF   <= 1'b0;
            READY  <= 1'b0;
        end else if (sync[1]) begin
            case (state)
                SETTLE, HOLD: begin
                    count <= count + 9'd1;
                    if (wait_over)   count <= '0;
                    if (hold_next)   state <= HOLD;
                    // RST rises with CAL, so the output stage is held
                    // from the moment the loop opens and v1 never swings
                    // under the tap in the open-loop entry cycle.
                    if (search_next) begin
                        state <= ENTRY;
                        CAL   <= 1'b1;
                        HALF  <= 1'b1;
                        RST   <= 1'b1;
                    end
                end

                // The entry cycle is the first trial's second reset cycle.
                ENTRY: begin
                    state <= SEARCH;
                    count <= 9'd1;
                    mask  <= MID_CODE;
                    phase <= 2'd0;
                    RST   <= 1'b1;
                end

                SEARCH: begin
                    case (phase)
                        // Range 1 holds each reset a second cycle,
                        // counted on the idle wait counter. The doubled
                        // output stage did not return from the previous
                        // trial's rail in one, and decisions from the high
                        // rail moved by up to 0.2 mV.
                        2'd0: begin
                            if (RNG && !count[0]) begin
                                count[0] <= 1'b1;
                            end else begin
                                count <= '0;
                                RST   <= 1'b0;
                                phase <= 2'd1;
                            end
                        end
                        2'd1: begin
                            STROBE <= 1'b1;
                            phase  <= 2'd2;
                        end
                        default: begin
                            STROBE <= 1'b0;
                            phase  <= 2'd0;
                            mask   <= mask >> 1;
                            if (mask[0]) begin
                                state <= RECOVER;
                                count <= '0;
                                CAL   <= 1'b0;
                                HALF  <= 1'b0;
                            end else begin
                                RST <= 1'b1;
                            end
                        end
                    endcase
                end

                RECOVER: begin
                    count <= count + 9'd1;
                    if (count == RECOVER_CYCLES - 1) begin
                        state <= DONE;
                        READY <= 1'b1;
                    end
                end

                default: begin
                    state <= DONE;
                end
            endcase
        end
    end

    // -----------------------------------------------------------------------
    // Trim code
    // -----------------------------------------------------------------------
    // D returns to the middle code at the first clock edge after EN rises
    // and stays there until the logic leaves reset, so the DAC and its gate
    // line have the bias start and the settling phase to recover before the
    // first trial. With EN low the code of the last calibration stays on
    // TRIM0..TRIM5. The clear is synchronous, because an asynchronous one
    // from the synchroniser left hold paths that the flow could not repair.
    always_ff @(posedge CLK) begin
        if (code_clear) begin
            D <= MID_CODE;
        end else if (state == SEARCH && phase == 2'd2) begin
            if (CMP) D <= D | (mask >> 1);
            else     D <= (D & ~mask) | (mask >> 1);
        end
    end

    // -----------------------------------------------------------------------
    // Load range
    // -----------------------------------------------------------------------
    // The latch is open in sleep, so RANGE is taken with the clock stopped,
    // and closes as EN rises, ahead of the bias start, because switching the
    // output stage once the bias runs can stall it. After a supply ramp with
    // EN high it opens once the power-up detector fills and closes with OK.
    // An unknown detector in simulation leaves it closed, as in a wake.
    logic range_open;

    assign range_open = ~EN | (cold & ~OK);

    always_latch begin
        if (range_open) RNG <= RANGE;
    end

endmodule
