// Drives the real-number model from the sequencer with one tone and prints the held samples.
`timescale 1ps / 1fs
`include "model_parameters.svh"

module model_tone_tb;

    localparam real PI = 3.14159265358979;
    localparam real STEP_PS = 10.0;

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

    real emf = 0.0;
    real out_i;
    real out_q;
    real frequency_hz;
    real amplitude_v;
    real phase_deg;
    int  windows;

    sequencer sequencer (.*);

    gemtap_model #(`MODEL_PARAMETERS) model (
        .emf(emf), .CLK(CLK),
        .TAPI(TAPI), .SELI(SELI), .RDI(RDI), .RSTI(RSTI),
        .TAPQ(TAPQ), .SELQ(SELQ), .RDQ(RDQ), .RSTQ(RSTQ),
        .out_i(out_i), .out_q(out_q)
    );

    // SOURCE
    always #(STEP_PS) emf = amplitude_v * $sin(2.0 * PI * frequency_hz * $realtime * 1.0e-12 + phase_deg * PI / 180.0);

    always #5000 CLK = !CLK;

    // SAMPLES
    // As in the transistor benches: CLK starts high, RST_N rises at 1 ns, and
    // window k is read in window k + 1, 75 ns after that readout starts (I)
    // and 5 ns later (Q).
    initial begin
        if (!$value$plusargs("frequency_hz=%f", frequency_hz) || !$value$plusargs("amplitude_v=%f", amplitude_v)
                || !$value$plusargs("phase_deg=%f", phase_deg) || !$value$plusargs("windows=%d", windows)
                || !$value$plusargs("tm=%b", TM))
            $fatal(1, "give +frequency_hz=F +amplitude_v=A +phase_deg=P +windows=N +tm=BB");
        CLK <= 1'b1;
        RST_N <= 1'b0;
        #1000 RST_N = 1'b1;

        for (int k = 1; k <= windows; k++) begin
            #((160.0 * k + 235.0) * 1000.0 - $realtime);
            $display("sample_i %0d %.9e", k, out_i);
            #5000 $display("sample_q %0d %.9e", k, out_q);
        end
        $finish(0);
    end

endmodule
