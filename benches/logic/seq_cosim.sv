// gisod_seq with its ports packed into one input and one output vector for d_cosim.
`timescale 1ns / 1ps

module seq_cosim (
    input  logic [2:0] controls,  // CLK RST_N TX_EN
    output logic [2:0] outputs    // EN RST READY
);

    gisod_seq sequencer (
        .CLK  (controls[2]),
        .RST_N(controls[1]),
        .TX_EN(controls[0]),
        .EN   (outputs[2]),
        .RST  (outputs[1]),
        .READY(outputs[0])
    );

endmodule
