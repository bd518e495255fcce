// Reset test of gisod_seq: counts unknown or floating output bits from one cycle after reset.
`timescale 1ns / 1ps

module seq_reset;

    localparam int SEED = 5;
    localparam int RELEASES = 30;
    localparam real HALF_PERIOD_NS = 10.0;  // 50 MHz

    logic CLK = 1'b0;
    logic RST_N;
    logic TX_EN, SLEEP;
    logic EN, RST, READY, BIAS_EN;

    int seed = SEED;
    int unknowns = 0;
    int samples = 0;
    int ready_samples = 0;
    int burst_resets = 0;  // resets asserted while EN is high
    int sleep_resets = 0;  // and while BIAS_EN is low
    bit checking = 1'b0;

    gisod_seq dut (.CLK, .RST_N, .TX_EN, .SLEEP, .EN, .RST, .READY, .BIAS_EN);

    always #(HALF_PERIOD_NS) CLK = ~CLK;

    // OUTPUT CHECK
    always @(negedge CLK)
        if (checking) begin
            unknowns += $countbits({EN, RST, READY, BIAS_EN}, 1'bx, 1'bz);
            samples += 1;
            ready_samples += (READY === 1'b1);
        end

    // INPUT WANDER
    // The inputs are known only from their first use and change at random, so every state is
    // reset at some release. The releases outlast the precharge count, so bursts run too.
    initial begin
        TX_EN = 1'bx;
        @(posedge RST_N);
        forever begin
            TX_EN = $urandom(seed) % 2;
            seed += 1;
            repeat ($urandom(seed) % 5000 + 1) @(posedge CLK);
            #(HALF_PERIOD_NS / 3);
        end
    end

    initial begin
        SLEEP = 1'bx;
        @(posedge RST_N);
        forever begin
            SLEEP = ($urandom(seed) % 4 == 0);
            seed += 1;
            repeat ($urandom(seed) % 100000 + 1) @(posedge CLK);
            #(HALF_PERIOD_NS / 5);
        end
    end

    // RESET RELEASES
    // RST_N falls from unknown before the first clock edge, as at power-up
    initial begin
        RST_N = 1'bx;
        #1 RST_N = 1'b0;
        @(posedge CLK);
        checking = 1'b1;
        for (int release_index = 0; release_index < RELEASES; release_index++) begin
            repeat ($urandom(seed) % 40 + 1) @(posedge CLK);
            #($urandom(seed) % 19 + 0.5) RST_N = 1'b1;
            repeat ($urandom(seed) % 80000 + 1) @(posedge CLK);
            #($urandom(seed) % 19 + 0.5) RST_N = 1'b0;
            burst_resets += (EN === 1'b1);
            sleep_resets += (BIAS_EN === 1'b0);
        end
        repeat (2) @(posedge CLK);
        $display("reset test: %0d cycles checked over %0d releases, READY high in %0d", samples,
                 RELEASES, ready_samples);
        $display("reset test: %0d resets during a burst, %0d in sleep", burst_resets,
                 sleep_resets);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
