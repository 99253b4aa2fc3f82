// Real-number model of the 10-bit threshold DAC macro, built from its measured block parameters.
`timescale 1ns/1ps
module dac10_model #(
    parameter string PARAMS = "model/params_tt.txt",  // parameter file, name = value lines
    parameter int    SEED   = 0                        // 0: nominal, no mismatch draw
) (
    input  logic [9:0] code,
    input  logic       en_bias,
    input  logic       en_ref,
    input  logic       en_buf,
    input  logic       en_range,                       // second output range, VCM +- (VREFIN - VCM) / 4
    output real        vout,
    output real        vrefp,
    output real        vrefn
);

    localparam real LSB = 1.6 / 1024.0;
    localparam real STEP_NS = 1.0;                     // integration step
    localparam int  SEGMENTS = 32;
    localparam int  UNITS = 32;
    localparam int  TABLE_MAX = 64;
    localparam int  MODES_MAX = 64;

    // MEASURED PARAMETERS
    real vrefin_v, vcm_v, refp_offset_v, refn_offset_v;
    real segment_r_nominal [SEGMENTS];
    real unit_r_nominal [SEGMENTS * UNITS];
    int  switch_points, buffer_points;
    real switch_v [TABLE_MAX];
    real switch_r [TABLE_MAX];
    real buffer_v [TABLE_MAX];
    real buffer_offset [TABLE_MAX];
    real out_min_v, out_max_v, bus_c_f;
    real slew_up, slew_down, tau_buffer_ns;
    real kick_ratio, tau_recovery_ns;
    real t_bias_ns, t_ref_ns, t_buffer_ns, t_off_ns;
    real sigma_segment, sigma_unit, sigma_refp_v, sigma_refn_v;
    real sigma_buffer_low_v, sigma_buffer_mid_v, sigma_buffer_high_v;
    real rho_low_mid, rho_low_high, rho_mid_high;     // buffer offset correlation between the levels
    int  shape_points, shape_modes;
    real shape_level_v [TABLE_MAX];
    real shape_mode_v [MODES_MAX][TABLE_MAX];         // one measured sample's deviation a mode, over sqrt(n - 1)

    // SECOND RANGE PARAMETERS
    real range_ratio, source_r;                        // divider tap from VCM to VREFIN, the pins' source
    real vrefin_current_a, vcm_current_a;              // drawn from each pin by the second range
    real refp_range_offset_v, refn_range_offset_v;
    real slew_range_up, slew_range_down, tau_buffer_range_ns;
    real t_ref_range_ns, kick_range_ratio, tau_recovery_range_ns;
    int  range_points, range_shape_points, range_shape_modes;
    real buffer_range_v [TABLE_MAX];
    real buffer_range_offset [TABLE_MAX];              // the NMOS pair alone with the whole tail
    real range_shape_level_v [TABLE_MAX];
    real range_shape_mode_v [MODES_MAX][TABLE_MAX];
    logic has_range;

    // DRAWN VALUES AND THE SOLVED LADDER
    real segment_r [SEGMENTS];
    real unit_r [SEGMENTS * UNITS];
    real refp_error_v, refn_error_v;
    real buffer_error_low_v, buffer_error_mid_v, buffer_error_high_v;
    real shape_error_v [TABLE_MAX];
    real vrefp_dc, vrefn_dc, vmid_dc;
    real vrefp_range_dc, vrefn_range_dc, vmid_range_dc; // the same in the second range
    real vrefin_range_pin, vcm_range_pin;
    real mode_weight [MODES_MAX];
    real range_shape_error_v [TABLE_MAX];
    real buffer_error_range_v;
    real fraction [SEGMENTS * UNITS];                  // tap position between VREFN and VREFP

    // PARAMETER FILE
    // Splits a name such as unit_r_ohm_3_17 into its stem and up to two trailing indices.
    task automatic split_name(input string name, output string stem, output int first, output int second,
                              output int count);
        int cut;
        string digits;
        stem = name;
        first = -1;
        second = -1;
        count = 0;
        repeat (2) begin
            cut = stem.len() - 1;
            while (cut >= 0 && stem[cut] >= 48 && stem[cut] <= 57) cut--;
            if (cut <= 0 || cut == stem.len() - 1 || stem[cut] != 95) break;
            second = first;
            digits = stem.substr(cut + 1, stem.len() - 1);
            first = digits.atoi();
            stem = stem.substr(0, cut - 1);
            count++;
        end
    endtask

    task automatic read_params(input string path);
        int fd, index, position, found, numbers;
        string line, name, stem;
        real value;
        int segments_found, units_found, switch_found, buffer_found, scalars_found, shape_found;
        int range_found, range_table_found, range_shape_found;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dac10_model: cannot open %s", path);
        segments_found = 0;
        units_found = 0;
        switch_found = 0;
        buffer_found = 0;
        scalars_found = 0;
        shape_found = 0;
        shape_points = 0;
        shape_modes = 0;
        switch_points = 0;
        buffer_points = 0;
        range_found = 0;
        range_table_found = 0;
        range_shape_found = 0;
        range_points = 0;
        range_shape_points = 0;
        range_shape_modes = 0;
        while (!$feof(fd)) begin
            line = "";
            if ($fgets(line, fd) == 0) break;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
            found = $sscanf(line, "%s = %f", name, value);
            if (found != 2) $fatal(1, "dac10_model: %s: unreadable line '%s'", path, line);
            split_name(name, stem, index, position, numbers);
            if ((stem == "buffer_shape_v" || stem == "buffer_range_shape_v") && numbers == 2) begin
                if (index < 0 || index >= MODES_MAX || position < 0 || position >= TABLE_MAX)
                    $fatal(1, "dac10_model: %s: %s out of range", path, name);
            end else if (numbers > 0 && (index < 0 || index >= (numbers == 2 || stem == "segment_r_ohm" ? SEGMENTS : TABLE_MAX)
                                || (numbers == 2 && position >= UNITS)))
                $fatal(1, "dac10_model: %s: %s out of range", path, name);
            if (numbers == 2 && stem == "unit_r_ohm") begin
                unit_r_nominal[index * UNITS + position] = value;
                units_found++;
            end else if (numbers == 1 && stem == "segment_r_ohm") begin
                segment_r_nominal[index] = value;
                segments_found++;
            end else if (numbers == 1 && stem == "switch_v") begin
                switch_v[index] = value;
                switch_found++;
                if (index + 1 > switch_points) switch_points = index + 1;
            end else if (numbers == 1 && stem == "switch_r_ohm") begin
                switch_r[index] = value;
                switch_found++;
            end else if (numbers == 1 && stem == "buffer_v") begin
                buffer_v[index] = value;
                buffer_found++;
                if (index + 1 > buffer_points) buffer_points = index + 1;
            end else if (numbers == 1 && stem == "buffer_offset_v") begin
                buffer_offset[index] = value;
                buffer_found++;
            end else if (numbers == 1 && stem == "buffer_shape_level_v") begin
                shape_level_v[index] = value;
                shape_found++;
                if (index + 1 > shape_points) shape_points = index + 1;
            end else if (numbers == 2 && stem == "buffer_shape_v") begin
                shape_mode_v[index][position] = value;
                shape_found++;
                if (index + 1 > shape_modes) shape_modes = index + 1;
            end else if (numbers == 1 && stem == "buffer_range_v") begin
                buffer_range_v[index] = value;
                range_table_found++;
                if (index + 1 > range_points) range_points = index + 1;
            end else if (numbers == 1 && stem == "buffer_range_offset_v") begin
                buffer_range_offset[index] = value;
                range_table_found++;
            end else if (numbers == 1 && stem == "buffer_range_shape_level_v") begin
                range_shape_level_v[index] = value;
                range_shape_found++;
                if (index + 1 > range_shape_points) range_shape_points = index + 1;
            end else if (numbers == 2 && stem == "buffer_range_shape_v") begin
                range_shape_mode_v[index][position] = value;
                range_shape_found++;
                if (index + 1 > range_shape_modes) range_shape_modes = index + 1;
            end else if (name == "range_ratio") begin
                range_ratio = value;
                range_found++;
            end else if (name == "range_vrefin_current_a") begin
                vrefin_current_a = value;
                range_found++;
            end else if (name == "range_vcm_current_a") begin
                vcm_current_a = value;
                range_found++;
            end else if (name == "source_r_ohm") begin
                source_r = value;
                range_found++;
            end else if (name == "refp_range_offset_v") begin
                refp_range_offset_v = value;
                range_found++;
            end else if (name == "refn_range_offset_v") begin
                refn_range_offset_v = value;
                range_found++;
            end else if (name == "slew_range_up_v_per_ns") begin
                slew_range_up = value;
                range_found++;
            end else if (name == "slew_range_down_v_per_ns") begin
                slew_range_down = value;
                range_found++;
            end else if (name == "tau_buffer_range_ns") begin
                tau_buffer_range_ns = value;
                range_found++;
            end else if (name == "t_ref_range_ns") begin
                t_ref_range_ns = value;
                range_found++;
            end else if (name == "kick_range_ratio") begin
                kick_range_ratio = value;
                range_found++;
            end else if (name == "tau_recovery_range_ns") begin
                tau_recovery_range_ns = value;
                range_found++;
            end else begin
                scalars_found++;
                if (name == "vrefin_v") vrefin_v = value;
                else if (name == "vcm_v") vcm_v = value;
                else if (name == "refp_offset_v") refp_offset_v = value;
                else if (name == "refn_offset_v") refn_offset_v = value;
                else if (name == "out_min_v") out_min_v = value;
                else if (name == "out_max_v") out_max_v = value;
                else if (name == "bus_c_f") bus_c_f = value;
                else if (name == "slew_up_v_per_ns") slew_up = value;
                else if (name == "slew_down_v_per_ns") slew_down = value;
                else if (name == "tau_buffer_ns") tau_buffer_ns = value;
                else if (name == "kick_ratio") kick_ratio = value;
                else if (name == "tau_recovery_ns") tau_recovery_ns = value;
                else if (name == "t_bias_ns") t_bias_ns = value;
                else if (name == "t_ref_ns") t_ref_ns = value;
                else if (name == "t_buffer_ns") t_buffer_ns = value;
                else if (name == "t_off_ns") t_off_ns = value;
                else if (name == "sigma_segment_rel") sigma_segment = value;
                else if (name == "sigma_unit_rel") sigma_unit = value;
                else if (name == "sigma_refp_v") sigma_refp_v = value;
                else if (name == "sigma_refn_v") sigma_refn_v = value;
                else if (name == "sigma_buffer_low_v") sigma_buffer_low_v = value;
                else if (name == "sigma_buffer_mid_v") sigma_buffer_mid_v = value;
                else if (name == "sigma_buffer_high_v") sigma_buffer_high_v = value;
                else if (name == "rho_buffer_low_mid") rho_low_mid = value;
                else if (name == "rho_buffer_low_high") rho_low_high = value;
                else if (name == "rho_buffer_mid_high") rho_mid_high = value;
                else if (name == "temp_c" || name == "vdd_v") scalars_found--;  // for the reader only
                else $fatal(1, "dac10_model: %s: unknown parameter %s", path, name);
            end
        end
        $fclose(fd);

        if (segments_found != SEGMENTS || units_found != SEGMENTS * UNITS)
            $fatal(1, "dac10_model: %s has %0d segments and %0d units", path, segments_found, units_found);
        if (switch_points < 2 || switch_found != 2 * switch_points)
            $fatal(1, "dac10_model: %s has an incomplete switch table", path);
        if (buffer_points < 2 || buffer_found != 2 * buffer_points)
            $fatal(1, "dac10_model: %s has an incomplete buffer table", path);
        if (shape_found > 0 && (shape_points < 2 || shape_modes < 1 || shape_found != (shape_modes + 1) * shape_points))
            $fatal(1, "dac10_model: %s has an incomplete buffer shape table", path);
        if (scalars_found != 26)
            $fatal(1, "dac10_model: %s has %0d of 26 scalar parameters", path, scalars_found);

        // A file from before the second range has none of its parameters, and RANGE = 1 then stops the run.
        has_range = range_found > 0;
        if (has_range && range_found != 12)
            $fatal(1, "dac10_model: %s has %0d of 12 second-range parameters", path, range_found);
        if (has_range && (range_points < 2 || range_table_found != 2 * range_points))
            $fatal(1, "dac10_model: %s has an incomplete second-range buffer table", path);
        if (!has_range && range_table_found > 0)
            $fatal(1, "dac10_model: %s has a second-range buffer table without the range's parameters", path);
        if (range_shape_found > 0 && (range_shape_points < 2 || range_shape_modes < 1
                                      || range_shape_found != (range_shape_modes + 1) * range_shape_points))
            $fatal(1, "dac10_model: %s has an incomplete second-range shape table", path);
    endtask

    // GAUSSIAN DRAWS
    // A private xorshift generator keeps the draws the same in every simulator.
    int unsigned random_state;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return (real'(random_state) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real first, second;
        first = uniform();
        second = uniform();
        return $sqrt(-2.0 * $ln(first)) * $cos(6.283185307179586 * second);
    endfunction

    task automatic draw(input int seed);
        random_state = 32'h9e3779b9 ^ (seed * 32'h85ebca6b);
        if (random_state == 0) random_state = 1;
        for (int warm = 0; warm < 8; warm++) void'(uniform());
        for (int j = 0; j < SEGMENTS; j++)
            segment_r[j] = segment_r_nominal[j] * (1.0 + (seed == 0 ? 0.0 : sigma_segment * gaussian()));
        for (int k = 0; k < SEGMENTS * UNITS; k++)
            unit_r[k] = unit_r_nominal[k] * (1.0 + (seed == 0 ? 0.0 : sigma_unit * gaussian()));
        refp_error_v = seed == 0 ? 0.0 : sigma_refp_v * gaussian();
        refn_error_v = seed == 0 ? 0.0 : sigma_refn_v * gaussian();
        draw_buffer(seed);
        draw_range_buffer(seed);
        solve_ladder();
    endtask

    // The same devices set the buffer's offset at all three levels, so the three draws are correlated
    // through the Cholesky factor of their measured correlation matrix. A shape table replaces them.
    // Each of its modes is one measured sample's offset curve about the mean, so a normal weight on each
    // gives a curve with the measured covariance at every level, the handover between the pairs included.
    task automatic draw_buffer(input int seed);
        real first, second, third, l21, l22, l31, l32, l33, weight;
        if (shape_modes > 0) begin
            for (int i = 0; i < shape_points; i++) shape_error_v[i] = 0.0;
            for (int m = 0; m < shape_modes; m++) begin
                weight = seed == 0 ? 0.0 : gaussian();
                mode_weight[m] = weight;
                for (int i = 0; i < shape_points; i++) shape_error_v[i] += weight * shape_mode_v[m][i];
            end
            buffer_error_low_v = shape_error(0.7);
            buffer_error_mid_v = shape_error(1.5);
            buffer_error_high_v = shape_error(2.3);
            return;
        end
        first = gaussian();
        second = gaussian();
        third = gaussian();
        l21 = rho_low_mid;
        l22 = $sqrt(1.0 - l21 * l21);
        l31 = rho_low_high;
        l32 = (rho_mid_high - l31 * l21) / l22;
        if (1.0 - l31 * l31 - l32 * l32 <= 0.0)
            $fatal(1, "dac10_model: the buffer offset correlations do not form a valid matrix");
        l33 = $sqrt(1.0 - l31 * l31 - l32 * l32);
        buffer_error_low_v = seed == 0 ? 0.0 : sigma_buffer_low_v * first;
        buffer_error_mid_v = seed == 0 ? 0.0 : sigma_buffer_mid_v * (l21 * first + l22 * second);
        buffer_error_high_v = seed == 0 ? 0.0 : sigma_buffer_high_v * (l31 * first + l32 * second + l33 * third);
    endtask

    // In the second range the buffer runs on its NMOS pair alone. Its modes come from the same samples as
    // the first range's, in the same order, so they share the weights and the two curves of one draw belong
    // to the same devices. Without them the draw holds the NMOS pair's offset from the top of the first
    // range's curve over the whole span. The extra weights are drawn last to keep the first range's draw.
    task automatic draw_range_buffer(input int seed);
        real weight;
        buffer_error_range_v = shape_modes > 0 ? shape_error_v[shape_points - 1] : buffer_error_high_v;
        for (int i = 0; i < range_shape_points; i++) range_shape_error_v[i] = 0.0;
        for (int m = 0; m < range_shape_modes; m++) begin
            weight = m < shape_modes ? mode_weight[m] : (seed == 0 ? 0.0 : gaussian());
            for (int i = 0; i < range_shape_points; i++) range_shape_error_v[i] += weight * range_shape_mode_v[m][i];
        end
    endtask

    // LADDER
    // Each fine string lies across its coarse segment, and no current leaves a tap at DC. refn_amp holds
    // VMID at VCM plus its offset, so VREFN follows from the two loaded halves.
    task automatic solve_ladder();
        real loaded [SEGMENTS];
        real string_r [SEGMENTS];
        real low_r, high_r, total_r, node, above, span;

        low_r = 0.0;
        high_r = 0.0;
        for (int j = 0; j < SEGMENTS; j++) begin
            string_r[j] = 0.0;
            for (int k = 0; k < UNITS; k++) string_r[j] += unit_r[j * UNITS + k];
            loaded[j] = segment_r[j] * string_r[j] / (segment_r[j] + string_r[j]);
            if (j < SEGMENTS / 2) low_r += loaded[j];
            else high_r += loaded[j];
        end
        total_r = low_r + high_r;

        vrefp_dc = vrefin_v + refp_offset_v + refp_error_v;
        vmid_dc = vcm_v + refn_offset_v + refn_error_v;
        vrefn_dc = vmid_dc - (vrefp_dc - vmid_dc) * low_r / high_r;

        // The currents that the divider draws drop across the pins' sources, so the tap and VMID move with them.
        if (has_range) begin
            vrefin_range_pin = vrefin_v - vrefin_current_a * source_r;
            vcm_range_pin = vcm_v - vcm_current_a * source_r;
            vrefp_range_dc = vcm_range_pin + range_ratio * (vrefin_range_pin - vcm_range_pin)
                             + refp_range_offset_v + refp_error_v;
            vmid_range_dc = vcm_range_pin + refn_range_offset_v + refn_error_v;
            vrefn_range_dc = vmid_range_dc - (vrefp_range_dc - vmid_range_dc) * low_r / high_r;
        end

        node = 0.0;
        for (int j = 0; j < SEGMENTS; j++) begin
            span = loaded[j] / total_r;
            above = 0.0;
            for (int k = 0; k < UNITS; k++) begin
                fraction[j * UNITS + k] = node + span * above / string_r[j];
                above += unit_r[j * UNITS + k];
            end
            node += span;
        end
    endtask

    // TABLES
    // Piecewise linear in the level, held flat beyond the ends
    function automatic real buffer_table(input real level);
        if (level <= buffer_v[0]) return buffer_offset[0];
        for (int i = 1; i < buffer_points; i++)
            if (level <= buffer_v[i])
                return buffer_offset[i - 1] + (buffer_offset[i] - buffer_offset[i - 1])
                       * (level - buffer_v[i - 1]) / (buffer_v[i] - buffer_v[i - 1]);
        return buffer_offset[buffer_points - 1];
    endfunction

    function automatic real range_table(input real level);
        if (level <= buffer_range_v[0]) return buffer_range_offset[0];
        for (int i = 1; i < range_points; i++)
            if (level <= buffer_range_v[i])
                return buffer_range_offset[i - 1] + (buffer_range_offset[i] - buffer_range_offset[i - 1])
                       * (level - buffer_range_v[i - 1]) / (buffer_range_v[i] - buffer_range_v[i - 1]);
        return buffer_range_offset[range_points - 1];
    endfunction

    function automatic real switch_resistance(input real level);
        if (level <= switch_v[0]) return switch_r[0];
        for (int i = 1; i < switch_points; i++)
            if (level <= switch_v[i])
                return switch_r[i - 1] + (switch_r[i] - switch_r[i - 1]) * (level - switch_v[i - 1]) / (switch_v[i] - switch_v[i - 1]);
        return switch_r[switch_points - 1];
    endfunction

    function automatic real shape_error(input real level);
        if (level <= shape_level_v[0]) return shape_error_v[0];
        for (int i = 1; i < shape_points; i++)
            if (level <= shape_level_v[i])
                return shape_error_v[i - 1] + (shape_error_v[i] - shape_error_v[i - 1])
                       * (level - shape_level_v[i - 1]) / (shape_level_v[i] - shape_level_v[i - 1]);
        return shape_error_v[shape_points - 1];
    endfunction

    function automatic real range_shape_error(input real level);
        if (range_shape_modes == 0) return buffer_error_range_v;
        if (level <= range_shape_level_v[0]) return range_shape_error_v[0];
        for (int i = 1; i < range_shape_points; i++)
            if (level <= range_shape_level_v[i])
                return range_shape_error_v[i - 1] + (range_shape_error_v[i] - range_shape_error_v[i - 1])
                       * (level - range_shape_level_v[i - 1]) / (range_shape_level_v[i] - range_shape_level_v[i - 1]);
        return range_shape_error_v[range_shape_points - 1];
    endfunction

    // Drawn buffer offset, spread between the three levels that the mismatch runs give
    function automatic real buffer_error(input real level);
        if (shape_modes > 0) return shape_error(level);
        if (level <= 0.7) return buffer_error_low_v;
        if (level <= 1.5) return buffer_error_low_v + (buffer_error_mid_v - buffer_error_low_v) * (level - 0.7) / 0.8;
        if (level <= 2.3) return buffer_error_mid_v + (buffer_error_high_v - buffer_error_mid_v) * (level - 1.5) / 0.8;
        return buffer_error_high_v;
    endfunction

    function automatic real clamp(input real level);
        return level < out_min_v ? out_min_v : (level > out_max_v ? out_max_v : level);
    endfunction

    function automatic real buffer_dc(input real level, input logic range);
        if (range) return clamp(level + range_table(level) + range_shape_error(level));
        return clamp(level + buffer_table(level) + buffer_error(level));
    endfunction

    // STATIC TRANSFER
    function automatic real tap_dc(input int value, input logic range);
        if (range && !has_range) $fatal(1, "dac10_model: %s has no second-range parameters (make model-params)", PARAMS);
        if (range) return vrefn_range_dc + (vrefp_range_dc - vrefn_range_dc) * fraction[value];
        return vrefn_dc + (vrefp_dc - vrefn_dc) * fraction[value];
    endfunction

    function automatic real vout_dc(input int value, input logic range);
        return buffer_dc(tap_dc(value, range), range);
    endfunction


    // TIME RESPONSE
    real vrefp_state, vrefn_state, vbus_state, vout_state, kick_state;
    real bias_rise_ns, buffer_rise_ns, buffer_start_ns, tau_ref_ns, tau_ref_range_ns, tau_off_ns;
    int  code_last;

    initial begin
        read_params(PARAMS);
        draw(SEED);

        // Reference start as one time constant that meets the measured settling to 1 LSB
        tau_ref_ns = t_ref_ns / $ln(vrefp_dc / LSB);
        if (has_range) tau_ref_range_ns = t_ref_range_ns / $ln(vrefp_range_dc / (LSB / 4.0));
        tau_off_ns = t_off_ns / $ln(7.0);

        // The buffer is idle for the part of its measured start that its slew and settling do not explain.
        buffer_start_ns = t_buffer_ns - ((0.7 - slew_up * tau_buffer_ns) / slew_up
                                         + tau_buffer_ns * $ln(slew_up * tau_buffer_ns / LSB));
        if (buffer_start_ns < 0.0) buffer_start_ns = 0.0;

        vrefp_state = 0.0;
        vrefn_state = 0.0;
        vbus_state = 0.0;
        vout_state = 0.0;
        kick_state = 0.0;
        bias_rise_ns = 0.0;
        buffer_rise_ns = 0.0;
        code_last = -1;
    end

    always @(posedge en_bias) bias_rise_ns = $realtime;
    always @(posedge en_buf) buffer_rise_ns = $realtime;

    // Buffer start, counted from the later of EN_BUF and the bias being ready
    function automatic logic buffer_active(input real now);
        real ready;
        ready = bias_rise_ns + t_bias_ns;
        return now - (buffer_rise_ns > ready ? buffer_rise_ns : ready) >= buffer_start_ns;
    endfunction

    always begin
        real now, target, tau, change, limit, tap, rise, fall, settle, reference, kick, recovery;
        logic bias_ready, ref_on, buffer_on, range;
        int value;

        #(STEP_NS);
        now = $realtime;
        bias_ready = en_bias === 1'b1 && now - bias_rise_ns >= t_bias_ns;
        ref_on = bias_ready && en_ref === 1'b1;
        buffer_on = bias_ready && en_buf === 1'b1;
        value = $isunknown(code) ? 0 : int'(code);
        range = en_range === 1'b1;
        if (range && !has_range) $fatal(1, "dac10_model: %s has no second-range parameters (make model-params)", PARAMS);

        // References
        reference = range ? tau_ref_range_ns : tau_ref_ns;
        kick = range ? kick_range_ratio : kick_ratio;
        recovery = range ? tau_recovery_range_ns : tau_recovery_ns;
        vrefp_state += ((ref_on ? (range ? vrefp_range_dc : vrefp_dc) : 0.0) - vrefp_state)
                       * (1.0 - $exp(-STEP_NS / reference));
        vrefn_state += ((ref_on ? (range ? vrefn_range_dc : vrefn_dc) : 0.0) - vrefn_state)
                       * (1.0 - $exp(-STEP_NS / reference));

        // Tap and BUS
        // A new code connects BUS, still at the old level, to the new tap. The shared charge kicks the
        // ladder, and the reference loop takes it back.
        tap = vrefn_state + (vrefp_state - vrefn_state) * fraction[value];
        if (value != code_last) begin
            if (code_last >= 0 && ref_on) kick_state += kick * (vbus_state - tap);
            code_last = value;
        end
        kick_state *= $exp(-STEP_NS / recovery);
        tau = switch_resistance(tap) * bus_c_f * 1e9;
        vbus_state += (tap + kick_state - vbus_state) * (1.0 - $exp(-STEP_NS / tau));

        // Buffer
        rise = range ? slew_range_up : slew_up;
        fall = range ? slew_range_down : slew_down;
        settle = range ? tau_buffer_range_ns : tau_buffer_ns;
        if (buffer_on && buffer_active(now)) begin
            target = buffer_dc(vbus_state, range);
            change = (target - vout_state) * (1.0 - $exp(-STEP_NS / settle));
            limit = (change > 0.0 ? rise : fall) * STEP_NS;
            if (change > limit) change = limit;
            if (change < -limit) change = -limit;
            vout_state += change;
        end else begin
            vout_state -= vout_state * (1.0 - $exp(-STEP_NS / tau_off_ns));
        end

        vrefp = vrefp_state;
        vrefn = vrefn_state;
        vout = vout_state;
    end

endmodule
