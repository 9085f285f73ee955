// Self-checking bench of the sequencer against a reference built from the tap definition.
`timescale 1ns / 1ps
module sequencer_tb;

    localparam real PI = 3.14159265358979;
    localparam int CLOCKS_PER_WINDOW = 16;
    localparam int RESET_WINDOW = -1;
    localparam int REPORTED = 20;  // failures printed in full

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

    // CLOCK
    // High from t = 0, falling at 5 ns, so clock k starts at the rising edge 10 ns k.
    initial CLK <= 1'b1;
    always #5 CLK = !CLK;

    // FAILURES
    int failures = 0;

    function automatic void fail(input string message);
        failures++;
        if (failures <= REPORTED)
            $display("FAIL at %0t ps: %s", $time, message);
    endfunction

    // REFERENCE TAP TABLE
    // Magnitudes are the nearest odd eighth of 7/8 sin^2(pi (k + 1/2)/16), signs
    // alternate from +, and a level of m/8 is code (m + 7)/2.
    int hann[CLOCKS_PER_WINDOW];

    initial begin
        for (int k = 0; k < CLOCKS_PER_WINDOW; k++) begin
            real eighths;
            int magnitude;
            eighths = 7.0 * $pow($sin(PI * (k + 0.5) / CLOCKS_PER_WINDOW), 2.0);
            magnitude = 2 * $rtoi($floor(eighths / 2.0)) + 1;
            hann[k] = (k % 2 == 0) ? (7 + magnitude) / 2 : (7 - magnitude) / 2;
        end
    end

    function automatic int reference_code(input logic [1:0] mode, input int window, input int clock);
        case (mode)
            2'b01:   return 7;
            2'b10:   return window % 8;
            default: return hann[clock];
        endcase
    endfunction

    // REFERENCE SEQUENCE
    // The word launched on a falling edge is the one for the clock that starts at
    // the next rising edge. The first 15 falling edges after RST_N rises launch
    // the reset window, and the 16th launches clock 0 of counted window 0.
    int         edges_since_release = -1;  // -1 while RST_N is low
    int         window = RESET_WINDOW;      // of the word launched last
    int         clock = 0;
    logic [1:0] window_mode = 2'b00;
    logic [2:0] expected_tap;
    logic       expected_sel = 1'b0;
    logic       expected_rd = 1'b1;
    logic       expected_rst = 1'b1;
    bit         started = 0;
    realtime    last_fall = -1;
    realtime    last_rise = -1;
    realtime    last_reset = -1;
    int         checked_clocks[4];          // by TM
    int         checked_reset_clocks = 0;

    initial
        foreach (checked_clocks[mode])
            checked_clocks[mode] = 0;

    function automatic void reset_word();
        window = RESET_WINDOW;
        expected_tap = 3'bxxx;
        expected_sel = 1'b0;
        expected_rd = 1'b1;
        expected_rst = 1'b1;
    endfunction

    always @(negedge RST_N) begin
        last_reset = $realtime;
        edges_since_release = -1;
        reset_word();
    end

    always @(posedge RST_N) begin
        edges_since_release = 0;
        started = 1;
    end

    always @(negedge CLK) begin
        int counted;
        last_fall = $realtime;
        if (RST_N === 1'b1)
            edges_since_release++;
        if (edges_since_release < CLOCKS_PER_WINDOW) begin
            reset_word();
        end else begin
            counted = edges_since_release - CLOCKS_PER_WINDOW;
            window = counted / CLOCKS_PER_WINDOW;
            clock = counted % CLOCKS_PER_WINDOW;
            if (clock == 0)
                window_mode = TM;
            expected_tap = reference_code(window_mode, window, clock);
            expected_sel = (window % 2 == 0);
            expected_rd = (clock <= 7);
            expected_rst = (clock >= 8 && clock <= 14);
        end
        #1 if (started) check_i();
    end

    always @(posedge CLK) begin
        last_rise = $realtime;
        #1 if (started) check_q();
    end

    // CHECKS
    function automatic string word_text(input logic [2:0] tap, input logic sel, rd, rst);
        return $sformatf("TAP %0d SEL %0b RD %0b RST %0b", tap, sel, rd, rst);
    endfunction

    function automatic string place();
        if (window == RESET_WINDOW)
            return "reset window";
        return $sformatf("window %0d clock %0d, TM %02b", window, clock, window_mode);
    endfunction

    // Both integrators are held in reset through the reset window, so its taps
    // are free and need only be known.
    function automatic bit word_matches(input logic [2:0] tap, input logic sel, rd, rst);
        if (window == RESET_WINDOW && $isunknown(tap))
            return 0;
        if (window != RESET_WINDOW && tap !== expected_tap)
            return 0;
        return sel === expected_sel && rd === expected_rd && rst === expected_rst;
    endfunction

    function automatic void check_i();
        if (!word_matches(TAPI, SELI, RDI, RSTI))
            fail($sformatf("I word %s, expected %s (%s)", word_text(TAPI, SELI, RDI, RSTI),
                           word_text(expected_tap, expected_sel, expected_rd, expected_rst), place()));
        if (window == RESET_WINDOW)
            checked_reset_clocks++;
        else
            checked_clocks[window_mode]++;
    endfunction

    // Half a clock after the I word takes effect, Q must carry the same word.
    function automatic void check_q();
        if (!word_matches(TAPQ, SELQ, RDQ, RSTQ) || {TAPQ, SELQ, RDQ, RSTQ} !== {TAPI, SELI, RDI, RSTI})
            fail($sformatf("Q word %s against I word %s (%s)", word_text(TAPQ, SELQ, RDQ, RSTQ),
                           word_text(TAPI, SELI, RDI, RSTI), place()));
    endfunction

    // LAUNCH EDGES
    // Apart from an asynchronous reset, the I controls move only on falling
    // edges and the Q controls only on rising edges.
    always @(TAPI or SELI or RDI or RSTI)
        if (started && $realtime != last_fall && $realtime != last_reset)
            fail($sformatf("I controls changed to %s away from a falling edge", word_text(TAPI, SELI, RDI, RSTI)));

    always @(TAPQ or SELQ or RDQ or RSTQ)
        if (started && $realtime != last_rise && $realtime != last_reset)
            fail($sformatf("Q controls changed to %s away from a rising edge", word_text(TAPQ, SELQ, RDQ, RSTQ)));

    // STIMULUS
    // Waits for the rising edge that starts the given clock of a counted window.
    task automatic wait_for(input int target_window, input int target_clock);
        do @(posedge CLK);
        while (window != target_window || clock != target_clock);
    endtask

    string vcd;

    initial begin
        RST_N <= 1'b0;
        TM <= 2'b00;
        #1 RST_N = 1'b1;

        // Normal, changed in the middle of window 4, so plus mode starts at window 5
        wait_for(4, 7);
        #2 TM = 2'b01;

        // Plus, changed 3 ns before the falling edge that launches window 8
        wait_for(7, 15);
        #2 TM = 2'b10;

        // Walk through n = 8 to 17, changed 2 ns after window 17 is launched
        wait_for(17, 0);
        #2 TM = 2'b11;

        // TM = 11 in windows 18 to 20, then two changes in window 20, of which the last counts
        wait_for(20, 3);
        #2 TM = 2'b01;
        wait_for(20, 9);
        #2 TM = 2'b10;

        // Walk from window 21, reset in the middle of window 23 across two rising edges
        wait_for(23, 5);
        #3 RST_N = 1'b0;
        #24 RST_N = 1'b1;

        // A pulse of RST_N that meets no clock edge
        wait_for(3, 10);
        #1 RST_N = 1'b0;
        #2 RST_N = 1'b1;

        // Normal from window 2, dumped for six windows
        wait_for(1, 4);
        #2 TM = 2'b00;
        wait_for(2, 0);
        if ($value$plusargs("vcd=%s", vcd)) begin
            $dumpfile(vcd);
            $dumpvars(0, sequencer_tb.dut);
        end
        wait_for(8, 0);

        // COVERAGE
        // A mode that was never checked over two whole windows counts as a failure.
        foreach (checked_clocks[mode])
            if (checked_clocks[mode] < 2 * CLOCKS_PER_WINDOW)
                fail($sformatf("TM %02b checked on %0d clocks only", mode[1:0], checked_clocks[mode]));
        if (checked_reset_clocks < 3 * CLOCKS_PER_WINDOW)
            fail($sformatf("reset windows checked on %0d clocks only", checked_reset_clocks));

        $display("checked clocks: TM 00 %0d, 01 %0d, 10 %0d, 11 %0d, reset %0d", checked_clocks[0],
                 checked_clocks[1], checked_clocks[2], checked_clocks[3], checked_reset_clocks);
        $display("failures = %0d", failures);
        $finish(0);
    end

    initial begin
        #100us;
        $fatal(1, "the stimulus did not finish");
    end

endmodule
