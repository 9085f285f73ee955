// One input and one output vector around the sequencer, for d_cosim.
`timescale 1ps / 1ps
module sequencer_cosim (
    input  logic [3:0]  pins,     // CLK, RST_N, TM[1:0]
    output logic [11:0] controls  // TAPI[2:0], SELI, RDI, RSTI, TAPQ[2:0], SELQ, RDQ, RSTQ
);

    sequencer dut (
        .CLK(pins[3]),
        .RST_N(pins[2]),
        .TM(pins[1:0]),
        .TAPI(controls[11:9]),
        .SELI(controls[8]),
        .RDI(controls[7]),
        .RSTI(controls[6]),
        .TAPQ(controls[5:3]),
        .SELQ(controls[2]),
        .RDQ(controls[1]),
        .RSTQ(controls[0])
    );

endmodule
