// Reset test of gisod_seq: counts unknown or floating output bits from one cycle after reset.
`timescale 1ns / 1ps

module seq_reset;

    localparam int SEED = 5;
    localparam int RELEASES = 40;
    localparam real HALF_PERIOD_NS = 10.0;  // 50 MHz

    logic CLK = 1'b0;
    logic RST_N;
    logic TX_EN;
    logic EN, RST, READY;

    int seed = SEED;
    int unknowns = 0;
    int samples = 0;
    bit checking = 1'b0;

    gisod_seq dut (.CLK, .RST_N, .TX_EN, .EN, .RST, .READY);

    always #(HALF_PERIOD_NS) CLK = ~CLK;

    // OUTPUT CHECK
    always @(negedge CLK)
        if (checking) begin
            unknowns += $countbits({EN, RST, READY}, 1'bx, 1'bz);
            samples += 1;
        end

    // TX_EN WANDER
    // TX_EN is known only from its first use, and toggles at random, so every state is reset once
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
            repeat ($urandom(seed) % 12000 + 1) @(posedge CLK);
            #($urandom(seed) % 19 + 0.5) RST_N = 1'b0;
        end
        repeat (2) @(posedge CLK);
        $display("reset test: %0d cycles checked over %0d releases", samples, RELEASES);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
