// =============================================================================
// puflin_dac_tb.sv             every code of the three ranges through the model
// =============================================================================

`timescale 1ns / 1ps

module puflin_dac_tb;

    localparam real PERIOD       = 100.0;
    localparam real SETTLE_DELAY = 25.0;
    localparam int  CODES        = 256;
    localparam int  RANGES       = 3;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic [1:0] range = 2'b01;
    logic [7:0] code = '0;
    real        out;

    puflin_dac dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // 400 mV, 200 mV, then 100 mV
    function automatic logic [1:0] step_range(input int step);
        case (step / CODES)
            0:       return 2'b01;
            1:       return 2'b10;
            default: return 2'b00;
        endcase
    endfunction

    function automatic logic [7:0] step_code(input int step);
        return step % CODES;
    endfunction

    // -------------------------------------------------------------------------
    // Sweep
    // -------------------------------------------------------------------------
    // A code is applied on a falling edge, registered on the next rising edge
    // and reaches out on the falling edge after that, one period later.

    initial begin
        string path;
        int    file;

        if (!$value$plusargs("levels=%s", path))
            $fatal(1, "puflin_dac_tb: no output file, give +levels=FILE");

        // reset, asserted while clk is low
        // The file is opened after the model has read its cell table, so a
        // fatal table error leaves no output behind.
        #(PERIOD / 10) rst_n = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "puflin_dac_tb: cannot write %s", path);
        $fdisplay(file, "step range code out");

        for (int step = 0; step <= RANGES * CODES; step++) begin
            @(negedge clk);
            if (step < RANGES * CODES) begin
                range = step_range(step);
                code  = step_code(step);
            end
            if (step > 0) begin
                #(SETTLE_DELAY);
                $fdisplay(file, "%0d %0d %0d %.12e", step - 1, step_range(step - 1),
                          step_code(step - 1), out);
            end
        end

        $fclose(file);
        $finish;
    end

endmodule
