// Monte Carlo of the model's static transfer over fixed seeds, with DNL and INL of every draw.
`timescale 1ns/1ps

// Icarus takes a string parameter of an instance only as a literal, so both paths come in as macros.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif
`ifndef MODEL_MC_OUT
`define MODEL_MC_OUT "build/model/mc.txt"
`endif

module dac10_model_mc #(
    parameter int SEEDS = 1000
);

    localparam real LSB = 1.6 / 1024.0;

    logic [9:0] code = 0;
    logic en_bias = 0, en_ref = 0, en_buf = 0, en_range = 0;
    real vout, vrefp, vrefn;

    dac10_model #(.PARAMS(`MODEL_PARAMS), .SEED(0)) dut (.*);

    real levels [1024];
    real taps [1024];

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    real boundary_inl, full_inl, worst_dnl, ladder_inl, tap256_error;

    // Signed worst INL at the 33 coarse boundaries and at every code, and signed worst DNL
    task automatic linearity();
        real step, error, boundary_step;
        step = (levels[1023] - levels[0]) / 1023.0;
        full_inl = 0.0;
        worst_dnl = 0.0;
        for (int k = 0; k < 1024; k++) begin
            error = (levels[k] - levels[0]) / step - k;
            if (magnitude(error) > magnitude(full_inl)) full_inl = error;
            if (k > 0) begin
                error = (levels[k] - levels[k - 1]) / step - 1.0;
                if (magnitude(error) > magnitude(worst_dnl)) worst_dnl = error;
            end
        end
        boundary_inl = 0.0;
        for (int j = 0; j <= 32; j++) begin
            int k;
            k = j == 32 ? 1023 : 32 * j;
            error = (levels[k] - levels[0]) / step - k;
            if (magnitude(error) > magnitude(boundary_inl)) boundary_inl = error;
        end
    endtask

    // The ladder's own INL at the 33 boundaries, from the taps without the buffer
    task automatic ladder_linearity();
        real step, error;
        step = (taps[1023] - taps[0]) / 1023.0;
        ladder_inl = 0.0;
        for (int j = 0; j <= 32; j++) begin
            int k;
            k = j == 32 ? 1023 : 32 * j;
            error = (taps[k] - taps[0]) / step - k;
            if (magnitude(error) > magnitude(ladder_inl)) ladder_inl = error;
            if (k == 256) tap256_error = error;
        end
    endtask

    // The second range's transfer of the current draw, with its INL in its own LSB
    real range_boundary_inl, range_full_inl, range_dnl, range_ladder_inl;

    task automatic range_linearity();
        for (int k = 0; k < 1024; k++) levels[k] = dut.vout_dc(k, 1'b1);
        for (int k = 0; k < 1024; k++) taps[k] = dut.tap_dc(k, 1'b1);
        linearity();
        ladder_linearity();
        range_boundary_inl = boundary_inl;
        range_full_inl = full_inl;
        range_dnl = worst_dnl;
        range_ladder_inl = ladder_inl;
    endtask

    initial begin
        int fd, within_two, within_one, range_two, range_one;
        real worst_boundary, worst_full, worst_step, range_worst, range_worst_full, range_worst_step;

        #1;
        dut.draw(0);
        if (dut.has_range) range_linearity();
        for (int k = 0; k < 1024; k++) levels[k] = dut.vout_dc(k, 1'b0);
        linearity();
        $display("nominal_inl_lsb = %.6f", boundary_inl);
        $display("nominal_full_inl_lsb = %.6f", full_inl);
        $display("nominal_dnl_lsb = %.6f", worst_dnl);
        if (dut.has_range) begin
            $display("range_nominal_inl_lsb = %.6f", range_boundary_inl);
            $display("range_nominal_full_inl_lsb = %.6f", range_full_inl);
            $display("range_nominal_dnl_lsb = %.6f", range_dnl);
        end

        fd = $fopen(`MODEL_MC_OUT, "w");
        if (fd == 0) $fatal(1, "dac10_model_mc: cannot write %s", `MODEL_MC_OUT);
        $fwrite(fd, "seed inl_worst_lsb dnl_worst_lsb ladder_inl_lsb tap256_error_lsb buffer_low_mv buffer_mid_mv buffer_high_mv refp_mv refn_mv");
        if (dut.has_range) $fwrite(fd, " range_inl_worst_lsb range_dnl_worst_lsb range_ladder_inl_lsb range_buffer_low_mv range_buffer_high_mv");
        $fwrite(fd, "\n");
        within_two = 0;
        within_one = 0;
        range_two = 0;
        range_one = 0;
        worst_boundary = 0.0;
        worst_full = 0.0;
        worst_step = 0.0;
        range_worst = 0.0;
        range_worst_full = 0.0;
        range_worst_step = 0.0;
        for (int seed = 1; seed <= SEEDS; seed++) begin
            dut.draw(seed);
            for (int k = 0; k < 1024; k++) levels[k] = dut.vout_dc(k, 1'b0);
            for (int k = 0; k < 1024; k++) taps[k] = dut.tap_dc(k, 1'b0);
            linearity();
            ladder_linearity();
            $fwrite(fd, "%0d %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f %.6f", seed, boundary_inl, worst_dnl, ladder_inl,
                    tap256_error, 1e3 * dut.buffer_error_low_v, 1e3 * dut.buffer_error_mid_v,
                    1e3 * dut.buffer_error_high_v, 1e3 * dut.refp_error_v, 1e3 * dut.refn_error_v);
            if (magnitude(boundary_inl) <= 2.0) within_two++;
            if (magnitude(boundary_inl) <= 1.0) within_one++;
            if (magnitude(boundary_inl) > magnitude(worst_boundary)) worst_boundary = boundary_inl;
            if (magnitude(full_inl) > magnitude(worst_full)) worst_full = full_inl;
            if (magnitude(worst_dnl) > magnitude(worst_step)) worst_step = worst_dnl;
            if (dut.has_range) begin
                range_linearity();
                $fwrite(fd, " %.6f %.6f %.6f %.6f %.6f", range_boundary_inl, range_dnl, range_ladder_inl,
                        1e3 * dut.range_shape_error(1.3), 1e3 * dut.range_shape_error(1.7));
                if (magnitude(range_boundary_inl) <= 2.0) range_two++;
                if (magnitude(range_boundary_inl) <= 1.0) range_one++;
                if (magnitude(range_boundary_inl) > magnitude(range_worst)) range_worst = range_boundary_inl;
                if (magnitude(range_full_inl) > magnitude(range_worst_full)) range_worst_full = range_full_inl;
                if (magnitude(range_dnl) > magnitude(range_worst_step)) range_worst_step = range_dnl;
            end
            $fwrite(fd, "\n");
        end
        $fclose(fd);

        $display("seeds = %0d", SEEDS);
        $display("inl_worst_lsb = %.4f", worst_boundary);
        $display("full_inl_worst_lsb = %.4f", worst_full);
        $display("dnl_worst_lsb = %.4f", worst_step);
        $display("yield_inl_2lsb_pct = %.2f", 100.0 * within_two / SEEDS);
        $display("yield_inl_1lsb_pct = %.2f", 100.0 * within_one / SEEDS);
        if (dut.has_range) begin
            $display("range_inl_worst_lsb = %.4f", range_worst);
            $display("range_full_inl_worst_lsb = %.4f", range_worst_full);
            $display("range_dnl_worst_lsb = %.4f", range_worst_step);
            $display("range_yield_inl_2lsb_pct = %.2f", 100.0 * range_two / SEEDS);
            $display("range_yield_inl_1lsb_pct = %.2f", 100.0 * range_one / SEEDS);
        end
        $finish;
    end

endmodule
