// Prints the sequencer's I word for every clock, for the bench stimulus files.
`timescale 1ns / 1ps
module sequencer_words;

    logic       CLK;
    logic       RST_N;
    logic [1:0] TM;
    logic [2:0] TAPI;
    logic       SELI;
    logic       RDI;
    logic       RSTI;
    logic [2:0] TAPQ;
    logic       SELQ;
    logic       RDQ;
    logic       RSTQ;

    sequencer dut (.*);

    int clocks;
    int release_clock;

    always #5 CLK = !CLK;

    // The first assignments are nonblocking, so the registers are already
    // waiting on their edges when RST_N and CLK leave the unknown state.
    // RST_N rises 1 ns after the rising edge of release_clock, so the reset
    // window is that clock and the 15 after it. Clock k's I word holds from
    // 5 ns before to 5 ns after its rising edge, and is read 2.5 ns after it.
    initial begin
        if (!$value$plusargs("tm=%b", TM) || !$value$plusargs("clocks=%d", clocks)
                || !$value$plusargs("release_clock=%d", release_clock))
            $fatal(1, "give +tm=BB +clocks=N +release_clock=N");
        CLK <= 1'b1;
        RST_N <= 1'b0;
        fork
            #(10 * release_clock + 1) RST_N = 1'b1;
        join_none

        #2.5;
        for (int k = 0; k < clocks; k++) begin
            $display("word %0d %0d %0d %0d %0d", k, TAPI, SELI, RDI, RSTI);
            #10;
        end
        $finish(0);
    end

endmodule
