// Reset test of the sequencer from unknown registers, one instance for each TM case.
`timescale 1ns / 1ps
module sequencer_reset;

    localparam int CASES = 8;         // TM 00 to 11 from power-up, then the same after an unknown TM
    localparam int OUTPUT_BITS = 12;
    localparam int WINDOWS = 20;      // after the reset window
    localparam realtime RELEASE = 12; // ns

    // No edge at time zero, so only the falling CLK edge at 5 ns, inside the
    // low RST_N, can bring the registers out of their unknown state.
    logic CLK = 1'b1;
    logic RST_N = 1'b0;
    logic [CASES-1:0][1:0] modes;
    wire [CASES*OUTPUT_BITS-1:0] outputs;  // bit b of case c at c OUTPUT_BITS + b

    always #5 CLK = !CLK;

    for (genvar index = 0; index < CASES; index++) begin : run
        sequencer dut (
            .CLK(CLK),
            .RST_N(RST_N),
            .TM(modes[index]),
            .TAPI(outputs[index*OUTPUT_BITS+9 +: 3]),
            .SELI(outputs[index*OUTPUT_BITS+8]),
            .RDI(outputs[index*OUTPUT_BITS+7]),
            .RSTI(outputs[index*OUTPUT_BITS+6]),
            .TAPQ(outputs[index*OUTPUT_BITS+3 +: 3]),
            .SELQ(outputs[index*OUTPUT_BITS+2]),
            .RDQ(outputs[index*OUTPUT_BITS+1]),
            .RSTQ(outputs[index*OUTPUT_BITS])
        );
    end

    // MODES
    initial begin
        for (int index = 0; index < CASES / 2; index++) begin
            modes[index] = index[1:0];
            modes[index + CASES / 2] = 2'bxx;
        end
        #(RELEASE) RST_N = 1'b1;
        for (int index = 0; index < CASES / 2; index++)
            modes[index + CASES / 2] = index[1:0];
    end

    // CHECKS
    // An output bit counts once, however many edges find it unknown.
    function automatic string bit_name(input int bit_index);
        case (bit_index)
            0: return "RSTQ";
            1: return "RDQ";
            2: return "SELQ";
            6: return "RSTI";
            7: return "RDI";
            8: return "SELI";
            default: return $sformatf("%s[%0d]", bit_index > 8 ? "TAPI" : "TAPQ", bit_index % 3);
        endcase
    endfunction

    logic [CASES*OUTPUT_BITS-1:0] unknown = '0;
    int checked_edges = 0;
    logic output_bit;

    always @(CLK) begin
        if (RST_N === 1'b1) begin
            #1;
            // Icarus 13 reads $isunknown of a computed bit select as 1, so the
            // bit is copied first.
            for (int position = 0; position < CASES * OUTPUT_BITS; position++) begin
                output_bit = outputs[position];
                if ($isunknown(output_bit))
                    unknown[position] = 1'b1;
            end
            checked_edges++;
        end
    end

    initial begin
        int count;
        #(RELEASE + (WINDOWS + 1) * 160);

        count = 0;
        for (int index = 0; index < CASES; index++)
            for (int bit_index = 0; bit_index < OUTPUT_BITS; bit_index++)
                if (unknown[index*OUTPUT_BITS+bit_index]) begin
                    count++;
                    if (index < CASES / 2)
                        $display("unknown: %s with TM %02b", bit_name(bit_index), index[1:0]);
                    else
                        $display("unknown: %s with TM unknown, then %02b", bit_name(bit_index), index[1:0]);
                end

        // A run that checked fewer edges than it should counts every output as unknown.
        if (checked_edges < 2 * 16 * (WINDOWS + 1)) begin
            $display("only %0d edges checked", checked_edges);
            count = CASES * OUTPUT_BITS;
        end

        $display("checked edges: %0d", checked_edges);
        $display("unknown_outputs = %0d", count);
        $finish(0);
    end

endmodule
