// Real-number model of the skymargin macro at one corner, parameters read from a file.
`timescale 1ns / 1ps

module sm_model #(parameter string PARAMS = "sm_model_tt.txt") (
    input  real        pixel_ua [0:3],  // pixel currents, uA
    input  logic [3:0] weight [0:3],    // two's complement codes
    input  logic [4:0] trim,
    input  logic       done,            // half-step unit on while low
    input  logic       cmp_clock,       // CMP_EN and not CLK; the comparator decides on its rising edge
    input  real        offset_mv,       // extra offset added to V_OD, for testbenches (0 in normal use)
    output real        vod_mv,          // V(OUTP) - V(OUTN)
    output logic       cmp              // SR latch output: 1 when V_OD was above the comparator's threshold
);

    localparam int  CHANNELS = 4;
    localparam real STEP_NS    = 1.0;   // output update interval, well under the output pole
    localparam real SETTLED_MV = 1e-6;

    // PARAMETERS
    // Currents in uA, resistance in kOhm, capacitance in pF and offsets in mV, so that
    // uA times kOhm gives mV and kOhm times pF gives ns. Index [channel*2 + copy - 1].
    real input_plus_gain    [0:7];      // X+ = gain*I_pix + offset
    real input_plus_offset  [0:7];
    real input_minus_gain   [0:7];      // X- = gain*(2 uA - I_pix) + offset
    real input_minus_offset [0:7];
    real weight_plus        [0:127];    // [(channel*2 + copy - 1)*16 + code + 8]
    real weight_minus       [0:127];
    real sac_offset         [1:3];      // O_j of the three splines
    real sac_reference;                 // r
    real sac_c;                         // C
    real sac_gain;                      // output copy gain
    real sac_removal;                   // affine part taken off after the copy
    real load_p, load_n;                // R_L on OUTP and OUTN
    real output_cap;                    // total capacitance on each output
    real trim_p [0:31];                 // current sunk from OUTP at each code, DONE high
    real trim_n [0:31];                 // current sunk from OUTN at each code, DONE high
    real trim_half;                     // extra unit on OUTN while DONE is low
    real comparator_offset;             // trip point of V_OD

    // PARAMETER FILE
    int seen_input_plus, seen_input_minus, seen_weight, seen_sac, seen_trim, seen_other;
    string path;
    string given [$];

    // Stops on a second line for the same entry, so a repeated line cannot stand in for a
    // missing one.
    task automatic once(input string key, input int line_number);
        foreach (given[k])
            if (given[k] == key)
                $fatal(1, "sm_model: %s line %0d repeats %s", path, line_number, key);
        given.push_back(key);
    endtask

    function automatic bit valid_copy(input int channel, input int copy);
        return channel >= 0 && channel < CHANNELS && (copy == 1 || copy == 2);
    endfunction

    // Icarus passes a string parameter to an instance only as a literal, so a testbench
    // may name the file with +sm_model_params=FILE instead.
    task automatic read_parameters;
        int    file, count, line_number, channel, copy, code, j, index;
        string line, name, rest;
        real   first, second;

        path = PARAMS;
        void'($value$plusargs("sm_model_params=%s", path));
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "sm_model: cannot open parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) > 0) begin
            line_number++;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#")
                continue;

            // Each format ends in %s, so a line with anything after its numbers has one
            // field too many and stops the run.

            if (name == "input_plus" || name == "input_minus") begin
                count = $sscanf(line, "%s %d %d %f %f %s", name, channel, copy, first, second, rest);
                if (count != 5 || !valid_copy(channel, copy))
                    $fatal(1, "sm_model: %s line %0d not understood: %s", path, line_number, line);
                index = channel*2 + copy - 1;
                once($sformatf("%s %0d %0d", name, channel, copy), line_number);
                if (name == "input_plus") begin
                    input_plus_gain[index] = first;
                    input_plus_offset[index] = second;
                    seen_input_plus++;
                end else begin
                    input_minus_gain[index] = first;
                    input_minus_offset[index] = second;
                    seen_input_minus++;
                end
            end else if (name == "weight") begin
                count = $sscanf(line, "%s %d %d %d %f %f %s", name, channel, copy, code, first, second, rest);
                if (count != 6 || !valid_copy(channel, copy) || code < -8 || code > 7)
                    $fatal(1, "sm_model: %s line %0d not understood: %s", path, line_number, line);
                index = channel*2 + copy - 1;
                once($sformatf("weight %0d %0d %0d", channel, copy, code), line_number);
                weight_plus[index*16 + code + 8] = first;
                weight_minus[index*16 + code + 8] = second;
                seen_weight++;
            end else if (name == "sac_offset") begin
                count = $sscanf(line, "%s %d %f %s", name, j, first, rest);
                if (count != 3 || j < 1 || j > 3)
                    $fatal(1, "sm_model: %s line %0d not understood: %s", path, line_number, line);
                once($sformatf("sac_offset %0d", j), line_number);
                sac_offset[j] = first;
                seen_sac++;
            end else if (name == "trim") begin
                count = $sscanf(line, "%s %d %f %f %s", name, code, first, second, rest);
                if (count != 4 || code < 0 || code > 31)
                    $fatal(1, "sm_model: %s line %0d not understood: %s", path, line_number, line);
                once($sformatf("trim %0d", code), line_number);
                trim_p[code] = first;
                trim_n[code] = second;
                seen_trim++;
            end else begin
                count = $sscanf(line, "%s %f %s", name, first, rest);
                if (count != 2)
                    $fatal(1, "sm_model: %s line %0d not understood: %s", path, line_number, line);
                once(name, line_number);
                if (name == "sac_reference_ua")          sac_reference = first;
                else if (name == "sac_c_ua")             sac_c = first;
                else if (name == "sac_gain")             sac_gain = first;
                else if (name == "sac_removal_ua")       sac_removal = first;
                else if (name == "load_p_kohm")          load_p = first;
                else if (name == "load_n_kohm")          load_n = first;
                else if (name == "output_cap_pf")        output_cap = first;
                else if (name == "trim_half_ua")         trim_half = first;
                else if (name == "comparator_offset_mv") comparator_offset = first;
                else
                    $fatal(1, "sm_model: %s line %0d has unknown name %s", path, line_number, name);
                seen_other++;
            end
        end
        $fclose(file);

        // A short file stops here.
        if (seen_input_plus != 8 || seen_input_minus != 8 || seen_weight != 128
                || seen_sac != 3 || seen_trim != 32 || seen_other != 9)
            $fatal(1, "sm_model: %s is incomplete (%0d %0d %0d %0d %0d %0d entries)", path,
                   seen_input_plus, seen_input_minus, seen_weight, seen_sac, seen_trim, seen_other);
        if (sac_c <= 0.0 || load_p <= 0.0 || load_n <= 0.0 || output_cap <= 0.0)
            $fatal(1, "sm_model: %s has a C, load or capacitance that is not positive", path);
    endtask

    // S-AC UNIT
    // h solves sum over j of [a + O_j - h]+ + [r + O_j - h]+ = C. With the six branch
    // currents sorted, the k largest conduct and h = (their sum - C)/k for the first k
    // at which h stays at or above the next branch.
    function automatic real sac_h(input real a);
        real branch [0:5];
        real swap, total, h;
        for (int j = 1; j <= 3; j++) begin
            branch[2*j - 2] = a + sac_offset[j];
            branch[2*j - 1] = sac_reference + sac_offset[j];
        end
        for (int i = 1; i < 6; i++)
            for (int k = i; k > 0 && branch[k] > branch[k - 1]; k--) begin
                swap = branch[k];
                branch[k] = branch[k - 1];
                branch[k - 1] = swap;
            end
        total = 0.0;
        for (int k = 1; k <= 6; k++) begin
            total += branch[k - 1];
            h = (total - sac_c) / k;
            if (k == 6 || h >= branch[k])
                return h;
        end
        return h;
    endfunction

    // The output copy cannot source current, so a unit whose G h falls below the removed
    // part delivers nothing.
    function automatic real sac_out(input real a);
        real out;
        out = sac_gain * sac_h(a) - sac_removal;
        return out > 0.0 ? out : 0.0;
    endfunction

    // SIGNAL PATH
    function automatic real x_plus(input int channel, input int copy);
        int index = channel*2 + copy - 1;
        return input_plus_gain[index] * pixel_ua[channel] + input_plus_offset[index];
    endfunction

    function automatic real x_minus(input int channel, input int copy);
        int index = channel*2 + copy - 1;
        return input_minus_gain[index] * (2.0 - pixel_ua[channel]) + input_minus_offset[index];
    endfunction

    function automatic real w_plus(input int channel, input int copy);
        return weight_plus[(channel*2 + copy - 1)*16 + $signed(weight[channel]) + 8];
    endfunction

    function automatic real w_minus(input int channel, input int copy);
        return weight_minus[(channel*2 + copy - 1)*16 + $signed(weight[channel]) + 8];
    endfunction

    // Quarter-square combination: h(W+ + X+) + h(W- + X-) sinks from OUTN and
    // h(W+ + X-) + h(W- + X+) from OUTP, with the copies wired as in the macro.
    function automatic real settled_vod;
        real sink_p, sink_n;
        sink_p = trim_p[trim];
        sink_n = trim_n[trim] + (done ? 0.0 : trim_half);
        for (int channel = 0; channel < CHANNELS; channel++) begin
            sink_n += sac_out(w_plus(channel, 1) + x_plus(channel, 1));
            sink_n += sac_out(w_minus(channel, 1) + x_minus(channel, 1));
            sink_p += sac_out(w_plus(channel, 2) + x_minus(channel, 2));
            sink_p += sac_out(w_minus(channel, 2) + x_plus(channel, 2));
        end
        return load_n * sink_n - load_p * sink_p + offset_mv;
    endfunction

    function automatic bit inputs_unknown;
        bit unknown = $isunknown(trim) || $isunknown(done);
        for (int channel = 0; channel < CHANNELS; channel++)
            unknown |= $isunknown(weight[channel]);
        return unknown;
    endfunction

    // OUTPUT POLE
    // The output moves exponentially from the value it had at the last change of the
    // settled value, so it is exact at any sample time. It is updated every STEP_NS only
    // while it settles, and the model schedules nothing once it has settled.
    real     target, start;
    realtime changed;
    real     tau;
    event    moved;

    function automatic real output_now;
        return target + (start - target) * $exp(-($realtime - changed) / tau);
    endfunction

    // Unknown inputs hold the last settled value. Inputs set at time zero leave the output
    // settled, so a testbench starts without a transient.
    bit ready = 1'b0;

    task automatic follow_inputs;
        real next;
        if (!ready || inputs_unknown())
            return;
        next = settled_vod();
        if ($realtime == 0) begin
            target = next;
            start = next;
            changed = 0;
            vod_mv = next;
        end else if (next != target) begin
            start = output_now();
            changed = $realtime;
            target = next;
            vod_mv = start;
            -> moved;
        end
    endtask

    initial begin
        read_parameters();
        tau = 0.5 * (load_p + load_n) * output_cap;
        target = 0.0;
        start = 0.0;
        changed = 0;
        vod_mv = 0.0;
        cmp = 1'b0;
        ready = 1'b1;
        follow_inputs();
    end

    always begin
        @(moved);
        while ((output_now() - target) ** 2 > SETTLED_MV ** 2) begin
            #(STEP_NS);
            vod_mv = output_now();
        end
        vod_mv = target;
    end

    always @(pixel_ua[0] or pixel_ua[1] or pixel_ua[2] or pixel_ua[3] or weight[0] or weight[1]
             or weight[2] or weight[3] or trim or done or offset_mv)
        follow_inputs();

    // COMPARATOR
    // StrongARM decision on the rising edge, held by the SR latch until the next one.
    always @(posedge cmp_clock) begin
        follow_inputs();
        if (inputs_unknown())
            cmp <= 1'bx;
        else
            cmp <= output_now() > comparator_offset;
    end

endmodule
