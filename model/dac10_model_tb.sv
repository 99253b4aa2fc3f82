// Model outputs at a list of codes in time, and its static transfer at every code.
`timescale 1ns/1ps

// Icarus takes a string parameter of an instance only as a literal, so the path comes in as a macro.
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "model/params_tt.txt"
`endif

module dac10_model_tb;

    logic [9:0] code;
    logic en_bias, en_ref, en_buf;
    logic en_range = 1'b0;
    real vout, vrefp, vrefn;

    dac10_model #(.PARAMS(`MODEL_PARAMS), .SEED(0)) dut (.*);

    initial begin
        string path;
        int fd, value, index, range;

        if (!$value$plusargs("codes=%s", path)) $fatal(1, "dac10_model_tb: no +codes=FILE");
        if (!$value$plusargs("range=%d", range)) range = 0;
        en_range = range != 0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "dac10_model_tb: cannot open %s", path);

        // Wake-up in the sequencer's order
        code = 0;
        en_bias = 0;
        en_ref = 0;
        en_buf = 0;
        #100 en_bias = 1;
        #1000 en_ref = 1;
        #3000 en_buf = 1;
        #5000;

        // Each code held for 5 us, read at the end
        index = 0;
        while ($fscanf(fd, "%d", value) == 1) begin
            code = value[9:0];
            #5000;
            $display("model_%0d = %.10f", index, vout);
            index++;
        end
        $fclose(fd);

        for (int k = 0; k < 1024; k++) $display("static_%0d = %.10f", k, dut.vout_dc(k, en_range));
        $finish;
    end

endmodule
