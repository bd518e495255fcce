// Transmit sequencer of the GISOD line driver, ordering RST, EN and READY from TX_EN.
`timescale 1ns / 1ps

module gisod_seq #(
    parameter int unsigned START_CYCLES  = 4,     // RST low to EN high
    parameter int unsigned SETTLE_CYCLES = 512,   // EN high to READY high, 10.24 us at 50 MHz
    parameter int unsigned STOP_CYCLES   = 4      // EN low to RST high
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TX_EN,
    output logic EN,
    output logic RST,
    output logic READY
);

    localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES);

    typedef enum logic [2:0] {
        IDLE,
        START,
        SETTLE,
        ON,
        STOP
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    /* verilator lint_off SYNCASYNCNET */
    logic       reset_n;  // also data of the RST flop
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // TX_EN SYNCHRONISER
    logic [1:0] transmit_sync;
    logic       transmit;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) transmit_sync <= 2'b00;
        else transmit_sync <= {transmit_sync[0], TX_EN};

    assign transmit = transmit_sync[1];

    // NEXT STATE
    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = (count == '0) ? '0 : count - 1'b1;
        case (state)
            IDLE:
                if (transmit) begin
                    state_next = START;
                    count_next = COUNT_BITS'(START_CYCLES - 1);
                end
            START:
                if (!transmit) begin
                    state_next = STOP;
                    count_next = COUNT_BITS'(STOP_CYCLES - 1);
                end else if (count == '0) begin
                    state_next = SETTLE;
                    count_next = COUNT_BITS'(SETTLE_CYCLES - 1);
                end
            SETTLE:
                if (!transmit) begin
                    state_next = STOP;
                    count_next = COUNT_BITS'(STOP_CYCLES - 1);
                end else if (count == '0) begin
                    state_next = ON;
                end
            ON:
                if (!transmit) begin
                    state_next = STOP;
                    count_next = COUNT_BITS'(STOP_CYCLES - 1);
                end
            // A stop always runs to IDLE, so RST is asserted before any new start
            STOP:
                if (count == '0) state_next = IDLE;
            default:
                state_next = IDLE;
        endcase
    end

    // STATE AND OUTPUTS
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            state <= IDLE;
            count <= '0;
            EN    <= 1'b0;
            READY <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            EN    <= (state_next == SETTLE) || (state_next == ON);
            READY <= (state_next == ON);
        end

    // A reset drops EN at once but sets RST only at the next clock edge, so that RST never
    // rises while EN is still high
    always_ff @(posedge CLK)
        if (!reset_n) RST <= 1'b1;
        else RST <= (state_next == IDLE);

endmodule
