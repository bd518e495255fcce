// gisod_seq with its clock and its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module seq_cosim #(
    parameter real HALF_PERIOD_NS = 10.0  // 50 MHz
) (
    input  logic [2:0] controls,  // RST_N TX_EN SLEEP
    output logic [3:0] outputs    // EN RST READY BIAS_EN
);

    // CLOCK
    // The clock runs inside Icarus, so ngspice takes no time step for its edges. It first rises
    // half a period after time zero.
    logic clock = 1'b0;

    always #(HALF_PERIOD_NS) clock = ~clock;

    gisod_seq sequencer (
        .CLK    (clock),
        .RST_N  (controls[2]),
        .TX_EN  (controls[1]),
        .SLEEP  (controls[0]),
        .EN     (outputs[3]),
        .RST    (outputs[2]),
        .READY  (outputs[1]),
        .BIAS_EN(outputs[0])
    );

endmodule
