// Self-checking bench of sm_cal calibrating the real-number model of the macro.
`timescale 1ns / 1ps

// Icarus passes no string parameter down a level, so the parameter file comes as a macro.
`ifndef SM_MODEL_PARAMS
`define SM_MODEL_PARAMS "sm_model_tt.txt"
`endif

module sm_cal_tb;

    localparam real PERIOD      = 100.0;  // 10 MHz
    localparam real SETTLE      = 2000.0; // plant settling before a probe decision
    localparam real NEAR_MV     = 0.01;   // distance of the boundary cases
    localparam int  RESET_CYCLES = 10;
    localparam int  CYCLES      = 17;     // checked after each release
    localparam int  DONE_CYCLE  = 13;
    localparam logic [CYCLES-1:0] ENABLED = 17'b00000_1010_1010_1000;  // cycles 3, 5, 7, 9, 11

    // Codes that the search tries at bit 4 or bit 0, so the trial code follows a step of
    // at most one code (at 16, none) and has settled far inside NEAR_MV at the decision.
    localparam int BOUNDARIES = 6;

    function automatic int boundary_code(input int index);
        case (index)
            0: return 16;
            1: return 1;
            2: return 5;
            3: return 11;
            4: return 21;
            default: return 31;
        endcase
    endfunction

    // PLANT
    logic       CLK = 1'b0;
    logic       RST_N = 1'b0;
    logic       CMP;
    logic [4:0] TRIM;
    logic       CMP_EN;
    logic       DONE;

    real        pixel_ua [0:3];
    logic [3:0] weight [0:3];
    real        offset_mv = 0.0;
    real        vod_mv;

    // The bench drives the plant's trim, DONE and comparator clock while it probes the levels.
    logic       probing = 1'b0;
    logic [4:0] probe_code = 5'd16;
    logic       probe_clock = 1'b0;
    wire  [4:0] plant_trim  = probing ? probe_code : TRIM;
    wire        plant_done  = probing ? 1'b0 : DONE;
    wire        plant_clock = probing ? probe_clock : CMP_EN & ~CLK;

    sm_cal dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .TRIM(TRIM), .CMP_EN(CMP_EN), .DONE(DONE));

    sm_model #(.PARAMS(`SM_MODEL_PARAMS)) plant (
        .pixel_ua(pixel_ua), .weight(weight), .trim(plant_trim), .done(plant_done),
        .cmp_clock(plant_clock), .offset_mv(offset_mv), .vod_mv(vod_mv), .cmp(CMP)
    );

    always #(PERIOD / 2) CLK = ~CLK;

    initial
        for (int channel = 0; channel < 4; channel++) begin
            pixel_ua[channel] = 0.0;
            weight[channel] = 4'd0;
        end

    // FAILURES
    int failures = 0;
    int runs = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL %s", message);
    endtask

    // LEVELS AND THRESHOLD
    // level[code] is V_OD with the half step on and no added offset, and the comparator
    // decides 1 when level + offset_mv lies above threshold.
    real level [0:31];
    real threshold;

    task automatic probe_decision(input real offset, output logic decision);
        offset_mv = offset;
        #(SETTLE);
        probe_clock = 1'b1;
        #10;
        decision = CMP;
        probe_clock = 1'b0;
        #10;
    endtask

    task automatic probe_plant;
        real low, high, middle;
        logic decision;

        probing = 1'b1;
        offset_mv = 0.0;
        for (int code = 0; code < 32; code++) begin
            probe_code = code;
            #(SETTLE);
            level[code] = vod_mv;
        end

        // bisection at code 16 for the offset at which the decision turns
        probe_code = 5'd16;
        low = -1000.0;
        high = 1000.0;
        probe_decision(low, decision);
        if (decision !== 1'b0)
            fail($sformatf("probe: comparator gives %b at %0.1f mV of offset", decision, low));
        probe_decision(high, decision);
        if (decision !== 1'b1)
            fail($sformatf("probe: comparator gives %b at %0.1f mV of offset", decision, high));
        repeat (48) begin
            middle = 0.5 * (low + high);
            probe_decision(middle, decision);
            if (decision === 1'b1)
                high = middle;
            else
                low = middle;
        end
        threshold = level[16] + 0.5 * (low + high);

        offset_mv = 0.0;
        probing = 1'b0;
    endtask

    // Offset at which code turns from code - 1 to code
    function automatic real boundary(input int code);
        return threshold - level[code];
    endfunction

    // The highest code whose level lies above the threshold, 0 if none does.
    function automatic int expected_code(input real offset);
        int code = 0;
        for (int candidate = 0; candidate < 32; candidate++)
            if (level[candidate] + offset > threshold)
                code = candidate;
        return code;
    endfunction

    // CALIBRATION RUN
    task automatic hold_reset(input string label, input int cycles);
        string wrong = "";
        RST_N = 1'b0;
        #1;
        if (TRIM !== 5'd16 || CMP_EN !== 1'b0 || DONE !== 1'b0)
            wrong = $sformatf("TRIM %0d CMP_EN %b DONE %b 1 ns after assertion", TRIM, CMP_EN, DONE);
        repeat (cycles) begin
            @(negedge CLK);
            #10;
            if (wrong == "" && (TRIM !== 5'd16 || CMP_EN !== 1'b0 || DONE !== 1'b0))
                wrong = $sformatf("TRIM %0d CMP_EN %b DONE %b in reset", TRIM, CMP_EN, DONE);
        end
        if (wrong != "")
            fail($sformatf("%s: %s", label, wrong));
        #20 RST_N = 1'b1;  // 20 ns ahead of the next rising edge
    endtask

    task automatic check_search(input string label, input real offset, input int cycles);
        logic [CYCLES-1:0] enable = '0;
        logic [CYCLES-1:0] done = '0;
        logic [CYCLES-1:0] done_expected;
        int code;

        for (int cycle = 0; cycle < cycles; cycle++) begin
            @(posedge CLK);
            #60;
            enable[cycle] = CMP_EN;
            done[cycle] = DONE;
        end

        for (int cycle = 0; cycle < CYCLES; cycle++)
            done_expected[cycle] = cycle >= DONE_CYCLE;
        if (cycles < CYCLES) begin
            done_expected &= (1 << cycles) - 1;
            enable &= (1 << cycles) - 1;
        end

        if (enable !== (ENABLED & ((1 << cycles) - 1)))
            fail($sformatf("%s: CMP_EN high in cycles %s", label, cycle_list(enable)));
        if (done !== done_expected)
            fail($sformatf("%s: DONE high in cycles %s", label, cycle_list(done)));
        if (cycles == CYCLES) begin
            code = expected_code(offset);
            if (TRIM !== code)
                fail($sformatf("%s: code %0d, expected %0d", label, TRIM, code));
        end
    endtask

    // Cycles at 1, and at x or z marked with a question mark
    function automatic string cycle_list(input logic [CYCLES-1:0] bits);
        string text = "";
        for (int cycle = 0; cycle < CYCLES; cycle++)
            if (bits[cycle] === 1'b1)
                text = {text, $sformatf(" %0d", cycle)};
            else if (bits[cycle] !== 1'b0)
                text = {text, $sformatf(" %0d?", cycle)};
        if (text == "")
            return "none";
        return text.substr(1, text.len() - 1);
    endfunction

    // Reset for RESET_CYCLES, release, then check CYCLES cycles. With abort_cycle >= 0 the
    // reset is asserted again in that cycle and held for three, and the search checked again.
    task automatic calibrate(input string label, input real offset, input int abort_cycle = -1);
        string name = $sformatf("%s at %0.4f mV", label, offset);
        runs++;
        offset_mv = offset;
        @(negedge CLK);
        hold_reset(name, RESET_CYCLES);
        if (abort_cycle >= 0) begin
            check_search({name, ", before the reset"}, offset, abort_cycle);
            @(posedge CLK);
            #30;
            hold_reset({name, ", reset during the search"}, 3);
        end
        check_search(name, offset, CYCLES);
    endtask

    // SEQUENCE
    initial begin
        #2ms;
        $fatal(1, "sm_cal_tb: still running at 2 ms");
    end

    real step;
    int  code;

    initial begin
        probe_plant();
        step = (level[0] - level[31]) / 31.0;
        $display("threshold %0.4f mV, code 16 at %0.4f mV, step %0.4f mV", threshold, level[16], step);

        // whole range and beyond both ends, a quarter, half and three quarters into each window
        for (int extra = 8; extra > 0; extra--)
            calibrate("below the range", boundary(1) - extra * step);
        for (int window = 1; window < 31; window++)
            for (int quarter = 1; quarter < 4; quarter++)
                calibrate("inside the range",
                          boundary(window) + 0.25 * quarter * (boundary(window + 1) - boundary(window)));
        for (int extra = 1; extra <= 8; extra++)
            calibrate("above the range", boundary(31) + extra * step);

        // either side of code boundaries
        for (int index = 0; index < BOUNDARIES; index++) begin
            code = boundary_code(index);
            calibrate($sformatf("just below the boundary of code %0d", code), boundary(code) - NEAR_MV);
            calibrate($sformatf("just above the boundary of code %0d", code), boundary(code) + NEAR_MV);
        end

        // reset during the search
        calibrate("reset in cycle 4", 0.5 * (boundary(3) + boundary(4)), 4);
        calibrate("reset in cycle 8", 0.5 * (boundary(12) + boundary(13)), 8);
        calibrate("reset in cycle 11", 0.5 * (boundary(27) + boundary(28)), 11);

        $display("calibrations %0d", runs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
