// Residual offset of sm_model after the sm_cal search, one drawn offset pair a line.
`timescale 1ns / 1ps

// Plusargs: +sm_model_params=FILE, +offsets=FILE (seed, offset before trim and comparator
// offset, both in mV, a line) and +outputs=FILE.
module sm_model_yield;

    localparam real PERIOD_NS = 100.0;      // 10 MHz
    localparam int  CYCLES    = 40;         // the specification's calibration limit

    real        pixel_ua [0:3];
    logic [3:0] weight [0:3];
    logic [4:0] trim;
    logic       done, cmp_en, cmp, clk, rst_n;
    real        offset_mv, vod_mv;

    sm_model plant (
        .pixel_ua(pixel_ua), .weight(weight), .trim(trim), .done(done),
        .cmp_clock(cmp_en & ~clk), .offset_mv(offset_mv), .vod_mv(vod_mv), .cmp(cmp));

    sm_cal controller (.CLK(clk), .RST_N(rst_n), .CMP(cmp), .TRIM(trim), .CMP_EN(cmp_en), .DONE(done));

    initial clk = 1'b0;
    always #(PERIOD_NS / 2) clk = ~clk;

    int    offsets, outputs, count, line_number, seed, cycles;
    real   pretrim_mv, comparator_mv, full_scale_mv, plus_mv;
    string line, word, offset_file, output_file;

    initial begin
        if (!$value$plusargs("offsets=%s", offset_file) || !$value$plusargs("outputs=%s", output_file))
            $fatal(1, "sm_model_yield: +offsets=FILE and +outputs=FILE are needed");
        for (int k = 0; k < 4; k++) begin
            pixel_ua[k] = 0.0;
            weight[k] = 4'd0;
        end
        offset_mv = 0.0;
        rst_n = 1'b0;

        // FULL SCALE
        for (int k = 0; k < 4; k++)
            weight[k] = 4'b1000;
        #(10 * PERIOD_NS);
        plus_mv = vod_mv;
        for (int k = 0; k < 4; k++)
            pixel_ua[k] = 2.0;
        #(10 * PERIOD_NS);
        full_scale_mv = (plus_mv - vod_mv) / 2.0;
        for (int k = 0; k < 4; k++) begin
            pixel_ua[k] = 0.0;
            weight[k] = 4'd0;
        end

        offsets = $fopen(offset_file, "r");
        if (offsets == 0)
            $fatal(1, "sm_model_yield: cannot open %s", offset_file);
        outputs = $fopen(output_file, "w");
        if (outputs == 0)
            $fatal(1, "sm_model_yield: cannot write %s", output_file);
        $fdisplay(outputs, "seed pretrim_mv comparator_mv code cycles residual_mv full_scale_mv");

        // SEEDS
        // A comparator offset c shifts every decision like an output offset of -c, so the
        // search runs with the output offset less c, and the residual is read with the
        // output offset alone.
        line_number = 0;
        while ($fgets(line, offsets) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", word) != 1 || word.substr(0, 0) == "#")
                continue;
            count = $sscanf(line, "%d %f %f", seed, pretrim_mv, comparator_mv);
            if (count != 3)
                $fatal(1, "sm_model_yield: %s line %0d not understood: %s", offset_file, line_number, line);

            @(negedge clk);
            rst_n = 1'b0;
            offset_mv = pretrim_mv - comparator_mv;
            #(PERIOD_NS * 3);
            @(negedge clk);
            rst_n = 1'b1;
            cycles = 0;
            while (!done && cycles < CYCLES) begin
                @(posedge clk);
                cycles++;
            end
            offset_mv = pretrim_mv;
            #(10 * PERIOD_NS);
            $fdisplay(outputs, "%0d %.6f %.6f %0d %0d %.6f %.6f", seed, pretrim_mv, comparator_mv,
                      done ? int'(trim) : -1, cycles, vod_mv, full_scale_mv);
        end
        $fclose(offsets);
        $fclose(outputs);
        $finish;
    end

endmodule
