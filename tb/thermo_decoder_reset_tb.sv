// =============================================================================
// thermo_decoder_reset_tb.sv   decoder outputs known from reset
// =============================================================================

`timescale 1ns / 1ps

module thermo_decoder_reset_tb;

    localparam real PERIOD        = 100.0;
    localparam real FIRST_CHECK   = 5.0;
    localparam real CHECK_STEP    = 25.0;
    localparam real RELEASE_TIME  = 320.0;
    localparam int  CHECKS        = 32;

    logic        clk   = 1'b0;
    logic        rst_n;
    logic [1:0]  range = 2'b00;
    logic [7:0]  code  = 8'ha5;
    logic [31:1] t;
    logic [2:0]  b;
    logic        en_mid;
    logic        en_low;

    logic [35:0] outputs;
    int          checks          = 0;
    int          unknown_outputs = 0;
    int          unknown_bits;

    thermo_decoder dut (.*);

    assign outputs = {t, b, en_mid, en_low};

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reset
    // -------------------------------------------------------------------------

    initial begin
        rst_n = 1'b0;
        #(RELEASE_TIME) rst_n = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------

    // The first two checks come before the first rising edge (50 ns), where
    // only the reset can have set the registers. Later ones would pass on a
    // decoder without reset, because the edge loads the known inputs.
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #(FIRST_CHECK);
        repeat (CHECKS) begin
            unknown_bits = 0;
            for (int bit_index = 0; bit_index < $bits(outputs); bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1)
                    unknown_bits++;
            if (unknown_bits > 0 && unknown_outputs == 0)
                $display("first unknown at %0t: t %b b %b en_mid %b en_low %b",
                         $time, t, b, en_mid, en_low);
            unknown_outputs += unknown_bits;
            checks++;
            #(CHECK_STEP);
        end

        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
