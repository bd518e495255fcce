// Transmit and sleep sequencer of the GISOD line driver, ordering BIAS_EN, RST, EN and READY.
`timescale 1ns / 1ps

module gisod_seq #(
    parameter int unsigned PRECHARGE_CYCLES = 50000,  // BIAS_EN high to the start, 1.0 ms at 50 MHz
    parameter int unsigned HOLDOFF_CYCLES   = 16384,  // EN low to the next start, 328 us at 50 MHz
    parameter int unsigned START_CYCLES     = 4,      // RST low to EN high
    parameter int unsigned SETTLE_CYCLES    = 512,    // EN high to READY high, 10.24 us at 50 MHz
    parameter int unsigned STOP_CYCLES      = 4       // EN low to RST high
) (
    input  logic CLK,
    input  logic RST_N,
    input  logic TX_EN,
    input  logic SLEEP,
    output logic EN,
    output logic RST,
    output logic READY,
    output logic BIAS_EN
);

    localparam int unsigned WAIT_CYCLES = (PRECHARGE_CYCLES > HOLDOFF_CYCLES)
                                        ? PRECHARGE_CYCLES : HOLDOFF_CYCLES;
    localparam int unsigned LONGEST = (WAIT_CYCLES > SETTLE_CYCLES) ? WAIT_CYCLES : SETTLE_CYCLES;
    localparam int unsigned COUNT_BITS = $clog2(LONGEST);

    typedef enum logic [2:0] {
        OFF,     // bench currents off, in reset and in sleep
        IDLE,    // precharge or holdoff count, then waiting for TX_EN
        START,
        SETTLE,
        ON,
        STOP
    } state_t;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    /* verilator lint_off SYNCASYNCNET */
    logic       reset_n;  // also data of the RST and BIAS_EN flops
    /* verilator lint_on SYNCASYNCNET */

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // INPUT SYNCHRONISERS
    // SLEEP reads as asserted until its own level has passed both flops, so BIAS_EN does not
    // pulse after a reset released in sleep
    logic [1:0] transmit_sync, sleep_sync;
    logic       transmit, asleep;

    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            transmit_sync <= 2'b00;
            sleep_sync    <= 2'b11;
        end else begin
            transmit_sync <= {transmit_sync[0], TX_EN};
            sleep_sync    <= {sleep_sync[0], SLEEP};
        end

    assign transmit = transmit_sync[1];
    assign asleep   = sleep_sync[1];

    // NEXT STATE
    state_t                state, state_next;
    logic [COUNT_BITS-1:0] count, count_next;

    always_comb begin
        state_next = state;
        count_next = (count == '0) ? '0 : count - 1'b1;
        case (state)
            OFF:
                if (transmit || !asleep) begin
                    state_next = IDLE;
                    count_next = COUNT_BITS'(PRECHARGE_CYCLES - 1);
                end
            IDLE:
                if (asleep && !transmit) begin
                    state_next = OFF;
                end else if (transmit && count == '0) begin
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
            // A stop always runs to IDLE, so RST is asserted and the holdoff counted before any
            // new start
            STOP:
                if (count == '0) begin
                    state_next = IDLE;
                    count_next = COUNT_BITS'(HOLDOFF_CYCLES - STOP_CYCLES - 1);
                end
            default:
                state_next = OFF;
        endcase
    end

    // STATE AND OUTPUTS
    always_ff @(posedge CLK or negedge reset_n)
        if (!reset_n) begin
            state <= OFF;
            count <= '0;
            EN    <= 1'b0;
            READY <= 1'b0;
        end else begin
            state <= state_next;
            count <= count_next;
            EN    <= (state_next == SETTLE) || (state_next == ON);
            READY <= (state_next == ON);
        end

    // A reset drops EN at once but sets RST and clears BIAS_EN only at the next clock edge, so that
    // neither moves while EN is still high
    always_ff @(posedge CLK)
        if (!reset_n) begin
            RST     <= 1'b1;
            BIAS_EN <= 1'b0;
        end else begin
            RST     <= (state_next == OFF) || (state_next == IDLE);
            BIAS_EN <= (state_next != OFF);
        end

endmodule
