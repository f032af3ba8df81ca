// Successive-approximation search that trims the bias DAC once after reset.

`timescale 1ns / 1ps

module cal_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       pd,
    input  logic       cmp,     // high when vsense > vref
    output logic [4:0] code,
    output logic       done,    // also enables the half unit
    output logic       strobe
);

    localparam logic [4:0] START_CODE = 5'b10000;
    localparam logic [3:0] SETTLE_CYCLES = 4'd10;

    typedef enum logic [1:0] {IDLE, SEARCH, FINISH, HOLD} state_t;

    // state, code, bit_index, count, strobe and done at reset and restart
    localparam logic [15:0] START = {IDLE, START_CODE, 3'd4, 4'd0, 1'b0, 1'b0};

    state_t     state;
    logic [2:0] bit_index;
    logic [3:0] count;
    logic [1:0] reset_sync;
    logic       run;        // reset released, in step with clk
    logic       pd_seen;
    logic [1:0] pd_sync;
    logic       restart;

    // RESET SYNCHRONISER
    // Reset is asserted at once and released two edges later in step with clk.
    // Synthesis recodes the state one-hot, so a raw release that reached the
    // IDLE and SEARCH flops on different edges could leave no state set.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run = reset_sync[1];

    // POWER-DOWN CAPTURE
    // pd zeroes the bias at once, and pd_seen is set asynchronously to catch a
    // pulse that falls between two clock edges. It is cleared only after the
    // first synchroniser flop has taken it, to avoid losing a pulse.
    // A flop with both an asynchronous set and reset does not map onto the
    // kit's plain flops, which is why pd_seen has no reset. It is cleared on
    // every edge until run rises.
    always_ff @(posedge clk or posedge pd) begin
        if (pd)
            pd_seen <= 1'b1;
        else if (!run || pd_sync[0])
            pd_seen <= 1'b0;
    end

    always_ff @(posedge clk or negedge run) begin
        if (!run)
            pd_sync <= 2'b00;
        else
            pd_sync <= {pd_sync[0], pd_seen};
    end

    // The held code ignores pd. FINISH also takes the first synchroniser flop,
    // which has had a whole period to settle, so that a pd during the LSB strobe
    // restarts the search without a cycle more.
    assign restart = state != HOLD && (pd_sync[1] || (state == FINISH && pd_sync[0]));

    // SEARCH
    always_ff @(posedge clk or negedge run) begin
        if (!run)
            {state, code, bit_index, count, strobe, done} <= START;
        else if (restart)
            {state, code, bit_index, count, strobe, done} <= START;
        else begin
            case (state)
                IDLE: state <= SEARCH;

                SEARCH: begin
                    if (count == SETTLE_CYCLES) begin
                        // cmp is taken at the edge that ends the strobe, because the
                        // comparator's SR latch holds it through the reset phase.
                        count  <= 4'd0;
                        strobe <= 1'b0;
                        if (cmp)
                            code[bit_index] <= 1'b0;
                        if (bit_index == 3'd0) begin
                            state <= FINISH;
                        end else begin
                            bit_index <= bit_index - 3'd1;
                            code[bit_index - 3'd1] <= 1'b1;
                        end
                    end else begin
                        count  <= count + 4'd1;
                        strobe <= (count == SETTLE_CYCLES - 4'd1);
                    end
                end

                FINISH: begin
                    state <= HOLD;
                    done  <= 1'b1;
                end

                HOLD: done <= 1'b1;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
