// Reset test of sm_cal: every output is known from the first reset assertion onwards.
`timescale 1ns / 1ps

module sm_cal_reset_tb;

    localparam real PERIOD = 100.0;   // 10 MHz
    localparam real RESPONSE = 1.0;   // from the first assertion to known outputs, for gate delays

    logic       CLK = 1'b0;
    logic       RST_N;                // undriven at power-up
    logic       CMP;                  // the SR latch powers up unknown
    logic [4:0] TRIM;
    logic       CMP_EN;
    logic       DONE;

    sm_cal dut (.CLK(CLK), .RST_N(RST_N), .CMP(CMP), .TRIM(TRIM), .CMP_EN(CMP_EN), .DONE(DONE));

    always #(PERIOD / 2) CLK = ~CLK;

    // COMPARATOR
    // Decides on the rising edge of CMP_EN and not CLK, from a fixed pseudo-random sequence.
    logic [7:0] lfsr = 8'hA5;
    wire        cmp_clock = CMP_EN & ~CLK;

    always @(posedge cmp_clock) begin
        #2 CMP = lfsr[0];
        lfsr = {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    end

    // UNKNOWN OUTPUTS
    logic       checking = 1'b0;
    logic [6:0] unknown = '0;         // {DONE, CMP_EN, TRIM[4:0]}, once unknown
    wire  [6:0] outputs = {DONE, CMP_EN, TRIM};

    always #0.1
        if (checking)
            for (int bit_index = 0; bit_index < 7; bit_index++)
                if ($isunknown(outputs[bit_index]) && !unknown[bit_index]) begin
                    unknown[bit_index] = 1'b1;
                    $display("unknown output bit %0d at %0.1f ns (TRIM %b CMP_EN %b DONE %b)",
                             bit_index, $realtime, TRIM, CMP_EN, DONE);
                end

    // SEQUENCE
    task automatic reset_for(input int cycles);
        RST_N = 1'b0;
        #(cycles * PERIOD);
        RST_N = 1'b1;
    endtask

    initial begin
        #100us;
        $fatal(1, "sm_cal_reset_tb: still running at 100 us");
    end

    int count;

    initial begin
        // power-up with the clock running
        #(3.3 * PERIOD);
        RST_N = 1'b0;
        #RESPONSE checking = 1'b1;
        #(5 * PERIOD);
        RST_N = 1'b1;

        // reset during the search, at bit 2
        #(8.4 * PERIOD);
        reset_for(3);

        // whole calibration, then reset once more after DONE
        #(20 * PERIOD);
        reset_for(2);
        #(20 * PERIOD);

        count = 0;
        for (int bit_index = 0; bit_index < 7; bit_index++)
            count += unknown[bit_index];
        $display("unknown_outputs = %0d", count);
        $finish;
    end

endmodule
