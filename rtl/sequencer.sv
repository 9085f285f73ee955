// Tap words, integrator phases and test modes for the I and Q channels of gemtap.
module sequencer (
    input  logic       CLK,
    input  logic       RST_N,
    input  logic [1:0] TM,
    output logic [2:0] TAPI,
    output logic       SELI,
    output logic       RDI,
    output logic       RSTI,
    output logic [2:0] TAPQ,
    output logic       SELQ,
    output logic       RDQ,
    output logic       RSTQ
);

    localparam logic [1:0] MODE_NORMAL = 2'b00;
    localparam logic [1:0] MODE_PLUS = 2'b01;
    localparam logic [1:0] MODE_WALK = 2'b10;

    // The synchroniser holds the count two clocks, so the count restarts at
    // clock 2 to keep the reset window 16 clocks long from RST_N.
    localparam logic [3:0] SLOT_AFTER_RESET = 4'd2;

    // QUANTIZED HANN TABLE
    function automatic logic [2:0] hann_code(input logic [3:0] slot);
        case (slot)
            4'd0:  return 3'd4;
            4'd1:  return 3'd3;
            4'd2:  return 3'd4;
            4'd3:  return 3'd2;
            4'd4:  return 3'd6;
            4'd5:  return 3'd1;
            4'd6:  return 3'd7;
            4'd7:  return 3'd0;
            4'd8:  return 3'd7;
            4'd9:  return 3'd0;
            4'd10: return 3'd6;
            4'd11: return 3'd1;
            4'd12: return 3'd5;
            4'd13: return 3'd3;
            4'd14: return 3'd4;
            default: return 3'd3;
        endcase
    endfunction

    function automatic logic [2:0] tap_code(input logic [1:0] mode, input logic [2:0] step, input logic [3:0] slot);
        case (mode)
            MODE_PLUS: return 3'd7;
            MODE_WALK: return step;
            default:   return hann_code(slot);
        endcase
    endfunction

    // RESET SYNCHRONISER
    logic arm, run;

    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            arm <= 1'b0;
            run <= 1'b0;
        end else begin
            arm <= 1'b1;
            run <= arm;
        end
    end

    // WINDOW STATE
    // Everything on the I side is launched on the falling edge, half a clock
    // ahead of the rising edge on which retime passes it.
    logic [3:0] slot;
    logic       sel;
    logic       resetting;
    logic [2:0] step;
    logic [1:0] mode;

    logic [3:0] slot_next;
    logic       boundary;
    logic       sel_next;
    logic       resetting_next;
    logic [2:0] step_next;
    logic [1:0] mode_next;

    always_comb begin
        boundary = (slot == 4'd15);
        slot_next = slot + 4'd1;
        sel_next = boundary ? !sel : sel;
        resetting_next = boundary ? 1'b0 : resetting;
        step_next = (boundary && !resetting) ? step + 3'd1 : step;
        mode_next = boundary ? TM : mode;
    end

    always_ff @(negedge CLK or negedge run) begin
        if (!run) begin
            slot <= SLOT_AFTER_RESET;
            sel <= 1'b0;
            resetting <= 1'b1;
            step <= 3'd0;
            mode <= MODE_NORMAL;
        end else begin
            slot <= slot_next;
            sel <= sel_next;
            resetting <= resetting_next;
            step <= step_next;
            mode <= mode_next;
        end
    end

    // I CONTROLS
    // The reset window reads out and resets both integrators.
    always_ff @(negedge CLK or negedge run) begin
        if (!run) begin
            TAPI <= hann_code(SLOT_AFTER_RESET);
            SELI <= 1'b0;
            RDI <= 1'b1;
            RSTI <= 1'b1;
        end else begin
            TAPI <= tap_code(mode_next, step_next, slot_next);
            SELI <= sel_next;
            RDI <= resetting_next || slot_next <= 4'd7;
            RSTI <= resetting_next || (slot_next >= 4'd8 && slot_next <= 4'd14);
        end
    end

    // Q CONTROLS
    // The same words half a clock later, launched on the rising edge.
    always_ff @(posedge CLK or negedge run) begin
        if (!run) begin
            TAPQ <= hann_code(SLOT_AFTER_RESET);
            SELQ <= 1'b0;
            RDQ <= 1'b1;
            RSTQ <= 1'b1;
        end else begin
            TAPQ <= TAPI;
            SELQ <= SELI;
            RDQ <= RDI;
            RSTQ <= RSTI;
        end
    end

endmodule
