// =============================================================================
// thermo_decoder_tb.sv         decoder against a reference model
// =============================================================================

`timescale 1ns / 1ps

module thermo_decoder_tb;

    localparam real PERIOD        = 100.0;
    localparam real CHECK_DELAY   = 20.0;
    localparam real ASSERT_DELAY  = 60.0;
    localparam real RELEASE_DELAY = 20.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  RESET_START   = 1500;
    localparam int  RESET_CYCLES  = 3;
    localparam int  REPORT_LIMIT  = 5;
    localparam      SEED          = 32'h5eed_d3c0;

    logic        clk = 1'b0;
    logic        rst_n;
    logic [1:0]  range;
    logic [7:0]  code;
    logic [31:1] t;
    logic [2:0]  b;
    logic        en_mid;
    logic        en_low;

    logic [31:1] model_t;
    logic [2:0]  model_b;
    logic        model_en_mid;
    logic        model_en_low;

    logic [31:0] state = SEED;
    int          cycles   = 0;
    int          failures = 0;

    thermo_decoder dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // -------------------------------------------------------------------------
    // Reference model
    // -------------------------------------------------------------------------

    function automatic logic [31:1] thermometer(input logic [4:0] segments);
        return ~({31{1'b1}} << segments);
    endfunction

    // 01 selects the 400 mV range, 00 the 100 mV range, 1x the 200 mV range
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            model_t      <= '0;
            model_b      <= '0;
            model_en_mid <= 1'b0;
            model_en_low <= 1'b0;
        end else begin
            model_t      <= thermometer(code[7:3]);
            model_b      <= code[2:0];
            model_en_mid <= range[1] || !range[0];
            model_en_low <= !range[1] && !range[0];
        end

    // -------------------------------------------------------------------------
    // Comparison
    // -------------------------------------------------------------------------

    always @(posedge clk) begin
        #(CHECK_DELAY);
        cycles++;
        if ({t, b, en_mid, en_low} !== {model_t, model_b, model_en_mid, model_en_low}) begin
            failures++;
            if (failures <= REPORT_LIMIT) begin
                $write("mismatch at %0t, code %0d range %b: ", $time, code, range);
                $display("t %h b %b en_mid %b en_low %b, expected t %h b %b en_mid %b en_low %b",
                         t, b, en_mid, en_low, model_t, model_b, model_en_mid, model_en_low);
            end
        end
    end

    // -------------------------------------------------------------------------
    // Stimulus
    // -------------------------------------------------------------------------

    // xorshift32
    function automatic logic [31:0] next_state(input logic [31:0] value);
        value ^= value << 13;
        value ^= value >> 17;
        value ^= value << 5;
        return value;
    endfunction

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'b0;
        range = 2'b01;
        code  = 8'd0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;

        // every code on every range pattern
        for (int pattern = 0; pattern < 4; pattern++)
            for (int value = 0; value < 256; value++) begin
                @(negedge clk);
                range = pattern[1:0];
                code  = value[7:0];
            end

        // random codes, reset in the middle
        for (int cycle = 0; cycle < RANDOM_CYCLES; cycle++) begin
            @(negedge clk);
            state = next_state(state);
            code  = state[7:0];
            range = state[31:30];

            // Reset is asserted 10 ns after a rising edge, ahead of that
            // cycle's check, so the check sees it act without a clock.
            if (cycle == RESET_START)
                #(ASSERT_DELAY) rst_n = 1'b0;
            if (cycle == RESET_START + RESET_CYCLES)
                #(RELEASE_DELAY) rst_n = 1'b1;
        end

        repeat (2) @(negedge clk);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
