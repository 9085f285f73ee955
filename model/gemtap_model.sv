// Real-number model of the gemtap I and Q channels.
`timescale 1ps / 1fs

module gemtap_channel_model #(
    parameter real GM_S           = 1.6e-3,      // differential current per volt of EMF, low frequency
    parameter real GM_POLE_HZ     = 1.0e9,       // Gm's single pole
    parameter real SHARE_4        = 4.0 / 7.0,   // part shares of the Gm current
    parameter real SHARE_2        = 2.0 / 7.0,
    parameter real SHARE_1        = 1.0 / 7.0,
    parameter real GAIN_A_V_PER_C = 1.0 / 27.5e-12,  // integrator charge gain
    parameter real GAIN_B_V_PER_C = 1.0 / 27.5e-12,
    parameter real OFFSET_A_V     = 0.0,         // output after reset
    parameter real OFFSET_B_V     = 0.0,
    parameter real LEAK_A_PER_S   = 0.0,         // decay rate of the held value
    parameter real LEAK_B_PER_S   = 0.0,
    parameter real READ_A_GAIN    = 1.0,         // held sample over integrator output
    parameter real READ_B_GAIN    = 1.0,
    parameter real READ_A_TAU_S   = 2.0e-9,      // readout settling time constant
    parameter real READ_B_TAU_S   = 2.0e-9,
    parameter real STEP_S         = 10.0e-12
) (
    input  real        emf,   // differential EMF of the source, V
    input  logic [2:0] tap,   // retimed controls
    input  logic       sel,
    input  logic       rd,
    input  logic       rst,
    output real        out    // held differential sample, V
);

    localparam real PI = 3.14159265358979;
    localparam real STEP_PS = STEP_S / 1.0e-12;
    localparam real GM_DECAY = 1.0 - $exp(-2.0 * PI * GM_POLE_HZ * STEP_S);
    localparam real READ_A_DECAY = 1.0 - $exp(-STEP_S / READ_A_TAU_S);
    localparam real READ_B_DECAY = 1.0 - $exp(-STEP_S / READ_B_TAU_S);

    real current = 0.0;          // Gm output, A
    real level;                  // tap level in units of the Gm current
    real integrator_a = OFFSET_A_V;
    real integrator_b = OFFSET_B_V;
    real held = 0.0;

    function automatic real part(input logic bit_set, input real share);
        return bit_set ? share : -share;
    endfunction

    // The Gm current follows the EMF through one pole
    // d(current)/dt = 2 pi fp (Gm emf - current)
    // and the tap level, the sum of the part shares with their signs
    // level = +/-share_4 +/-share_2 +/-share_1
    // The integrating side adds its charge
    // dv/dt = gain (level current)
    // and the idle side leaks towards its offset until it is reset
    // dv/dt = -leak (v - offset)
    // RD and RST together reset both sides. Otherwise the idle side is read
    // onto the hold node (RD) or reset (RST).
    always #(STEP_PS) begin
        current = current + GM_DECAY * (GM_S * emf - current);
        level = part(tap[2], SHARE_4) + part(tap[1], SHARE_2) + part(tap[0], SHARE_1);

        // INTEGRATION
        if (sel)
            integrator_a = integrator_a + STEP_S * GAIN_A_V_PER_C * level * current;
        else
            integrator_b = integrator_b + STEP_S * GAIN_B_V_PER_C * level * current;

        // RESET AND READOUT
        if (rd && rst) begin
            integrator_a = OFFSET_A_V;
            integrator_b = OFFSET_B_V;
        end else if (sel) begin
            integrator_b = integrator_b - STEP_S * LEAK_B_PER_S * (integrator_b - OFFSET_B_V);
            if (rst)
                integrator_b = OFFSET_B_V;
            if (rd)
                held = held + READ_B_DECAY * (READ_B_GAIN * integrator_b - held);
        end else begin
            integrator_a = integrator_a - STEP_S * LEAK_A_PER_S * (integrator_a - OFFSET_A_V);
            if (rst)
                integrator_a = OFFSET_A_V;
            if (rd)
                held = held + READ_A_DECAY * (READ_A_GAIN * integrator_a - held);
        end
    end

    assign out = held;

endmodule


// Both channels behind retime: the I controls take effect on the rising CLK
// edge and the Q controls on the falling edge.
module gemtap_model #(
    parameter real GM_I_S = 1.6e-3, parameter real GM_Q_S = 1.6e-3,
    parameter real GM_I_POLE_HZ = 1.0e9, parameter real GM_Q_POLE_HZ = 1.0e9,
    parameter real SHARE_I_4 = 4.0 / 7.0, parameter real SHARE_I_2 = 2.0 / 7.0, parameter real SHARE_I_1 = 1.0 / 7.0,
    parameter real SHARE_Q_4 = 4.0 / 7.0, parameter real SHARE_Q_2 = 2.0 / 7.0, parameter real SHARE_Q_1 = 1.0 / 7.0,
    parameter real GAIN_IA_V_PER_C = 1.0 / 27.5e-12, parameter real GAIN_IB_V_PER_C = 1.0 / 27.5e-12,
    parameter real GAIN_QA_V_PER_C = 1.0 / 27.5e-12, parameter real GAIN_QB_V_PER_C = 1.0 / 27.5e-12,
    parameter real OFFSET_IA_V = 0.0, parameter real OFFSET_IB_V = 0.0,
    parameter real OFFSET_QA_V = 0.0, parameter real OFFSET_QB_V = 0.0,
    parameter real LEAK_IA_PER_S = 0.0, parameter real LEAK_IB_PER_S = 0.0,
    parameter real LEAK_QA_PER_S = 0.0, parameter real LEAK_QB_PER_S = 0.0,
    parameter real READ_IA_GAIN = 1.0, parameter real READ_IB_GAIN = 1.0,
    parameter real READ_QA_GAIN = 1.0, parameter real READ_QB_GAIN = 1.0,
    parameter real READ_IA_TAU_S = 2.0e-9, parameter real READ_IB_TAU_S = 2.0e-9,
    parameter real READ_QA_TAU_S = 2.0e-9, parameter real READ_QB_TAU_S = 2.0e-9
) (
    input  real        emf,
    input  logic       CLK,
    input  logic [2:0] TAPI,
    input  logic       SELI,
    input  logic       RDI,
    input  logic       RSTI,
    input  logic [2:0] TAPQ,
    input  logic       SELQ,
    input  logic       RDQ,
    input  logic       RSTQ,
    output real        out_i,
    output real        out_q
);

    logic [5:0] controls_i = '0;
    logic [5:0] controls_q = '0;

    // RETIME
    always @(posedge CLK) controls_i <= {TAPI, SELI, RDI, RSTI};
    always @(negedge CLK) controls_q <= {TAPQ, SELQ, RDQ, RSTQ};

    // CHANNELS
    gemtap_channel_model #(
        .GM_S(GM_I_S), .GM_POLE_HZ(GM_I_POLE_HZ),
        .SHARE_4(SHARE_I_4), .SHARE_2(SHARE_I_2), .SHARE_1(SHARE_I_1),
        .GAIN_A_V_PER_C(GAIN_IA_V_PER_C), .GAIN_B_V_PER_C(GAIN_IB_V_PER_C),
        .OFFSET_A_V(OFFSET_IA_V), .OFFSET_B_V(OFFSET_IB_V),
        .LEAK_A_PER_S(LEAK_IA_PER_S), .LEAK_B_PER_S(LEAK_IB_PER_S),
        .READ_A_GAIN(READ_IA_GAIN), .READ_B_GAIN(READ_IB_GAIN),
        .READ_A_TAU_S(READ_IA_TAU_S), .READ_B_TAU_S(READ_IB_TAU_S)
    ) channel_i (
        .emf(emf), .tap(controls_i[5:3]), .sel(controls_i[2]), .rd(controls_i[1]), .rst(controls_i[0]),
        .out(out_i)
    );

    gemtap_channel_model #(
        .GM_S(GM_Q_S), .GM_POLE_HZ(GM_Q_POLE_HZ),
        .SHARE_4(SHARE_Q_4), .SHARE_2(SHARE_Q_2), .SHARE_1(SHARE_Q_1),
        .GAIN_A_V_PER_C(GAIN_QA_V_PER_C), .GAIN_B_V_PER_C(GAIN_QB_V_PER_C),
        .OFFSET_A_V(OFFSET_QA_V), .OFFSET_B_V(OFFSET_QB_V),
        .LEAK_A_PER_S(LEAK_QA_PER_S), .LEAK_B_PER_S(LEAK_QB_PER_S),
        .READ_A_GAIN(READ_QA_GAIN), .READ_B_GAIN(READ_QB_GAIN),
        .READ_A_TAU_S(READ_QA_TAU_S), .READ_B_TAU_S(READ_QB_TAU_S)
    ) channel_q (
        .emf(emf), .tap(controls_q[5:3]), .sel(controls_q[2]), .rd(controls_q[1]), .rst(controls_q[0]),
        .out(out_q)
    );

endmodule
