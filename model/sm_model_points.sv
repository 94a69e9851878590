// Points testbench of sm_model: trim search at DC, then one settled V_OD for each input line.
`timescale 1ns / 1ps

// Plusargs: +sm_model_params=FILE, +inputs=FILE (role i0 i1 i2 i3 w0 w1 w2 w3, currents in
// A), +outputs=FILE, and +trim_code=N to replace the search by a fixed code.
module sm_model_points;

    localparam real HOLD_NS = 1000.0;   // 20 output time constants at ss_cold

    real        pixel_ua [0:3];
    logic [3:0] weight [0:3];
    logic [4:0] trim;
    logic       done;
    logic       cmp_clock;
    real        offset_mv;
    real        vod_mv;
    logic       cmp;

    sm_model dut (
        .pixel_ua(pixel_ua), .weight(weight), .trim(trim), .done(done),
        .cmp_clock(cmp_clock), .offset_mv(offset_mv), .vod_mv(vod_mv), .cmp(cmp));

    int    inputs, outputs, count, line_number, role, codes [0:3], code, trial, fixed_code;
    real   currents [0:3];
    string line, word, input_file, output_file;

    initial begin
        if (!$value$plusargs("inputs=%s", input_file) || !$value$plusargs("outputs=%s", output_file))
            $fatal(1, "sm_model_points: +inputs=FILE and +outputs=FILE are needed");
        if (!$value$plusargs("trim_code=%d", fixed_code))
            fixed_code = -1;
        for (int k = 0; k < 4; k++) begin
            pixel_ua[k] = 0.0;
            weight[k] = 4'd0;
        end
        trim = 5'd16;
        done = 1'b0;
        cmp_clock = 1'b0;
        offset_mv = 0.0;

        // TRIM SEARCH
        // As in the transistor grid: zero inputs, the half-step unit on, and a bit kept
        // while the settled V_OD stays positive.
        code = 0;
        for (int bit_index = 4; bit_index >= 0; bit_index--) begin
            trial = code | (1 << bit_index);
            trim = trial[4:0];
            #(HOLD_NS);
            if (vod_mv > 0.0)
                code = trial;
        end
        if (fixed_code > 31)
            $fatal(1, "sm_model_points: trim code %0d is out of range", fixed_code);
        if (fixed_code >= 0)
            code = fixed_code;
        trim = code[4:0];
        done = 1'b1;
        $display("trim_code = %0d", code);

        // POINTS
        inputs = $fopen(input_file, "r");
        if (inputs == 0)
            $fatal(1, "sm_model_points: cannot open %s", input_file);
        outputs = $fopen(output_file, "w");
        if (outputs == 0)
            $fatal(1, "sm_model_points: cannot write %s", output_file);
        $fdisplay(outputs, "role i0 i1 i2 i3 w0 w1 w2 w3 vod");
        line_number = 0;
        while ($fgets(line, inputs) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%d %f %f %f %f %d %d %d %d", role,
                            currents[0], currents[1], currents[2], currents[3],
                            codes[0], codes[1], codes[2], codes[3]);
            if (count != 9)
                $fatal(1, "sm_model_points: %s line %0d not understood: %s", input_file, line_number, line);
            for (int k = 0; k < 4; k++) begin
                if (codes[k] < -8 || codes[k] > 7)
                    $fatal(1, "sm_model_points: %s line %0d has code %0d", input_file, line_number, codes[k]);
                pixel_ua[k] = currents[k] * 1e6;
                weight[k] = codes[k];
            end
            #(HOLD_NS);
            $fdisplay(outputs, "%0d %.6e %.6e %.6e %.6e %0d %0d %0d %0d %.9e", role,
                      currents[0], currents[1], currents[2], currents[3],
                      codes[0], codes[1], codes[2], codes[3], vod_mv * 1e-3);
        end
        $fclose(inputs);
        $fclose(outputs);
        $finish;
    end

endmodule
