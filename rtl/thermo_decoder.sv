// =============================================================================
// thermo_decoder.sv            binary-to-thermometer decoder, registered inputs
// =============================================================================

module thermo_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  range,
    input  logic [7:0]  code,
    output logic [31:1] t,
    output logic [2:0]  b,
    output logic        en_mid,
    output logic        en_low
);

    logic [7:0] code_q;

    // Input registers
    // range 01 is the 400 mV range, 00 the 100 mV range, and 10 or 11 the
    // 200 mV range. With range[1] tied low the decoder keeps the two ranges
    // of the dual-range DAC.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_q <= '0;
            en_mid <= 1'b0;
            en_low <= 1'b0;
        end else begin
            code_q <= code;
            en_mid <= range != 2'b01;
            en_low <= range == 2'b00;
        end

    // Thermometer compare
    // The decode may glitch just after the rising edge. The switch driver
    // latches hold while clk is high, so the switches never see it.
    always_comb
        for (int k = 1; k <= 31; k++)
            t[k] = code_q[7:3] >= k;

    assign b = code_q[2:0];

endmodule
