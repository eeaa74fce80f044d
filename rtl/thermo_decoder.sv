// =============================================================================
// thermo_decoder.sv            binary-to-thermometer decoder, registered inputs
// =============================================================================

module thermo_decoder (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        range,
    input  logic [7:0]  code,
    output logic [31:1] t,
    output logic [2:0]  b,
    output logic        range_q
);

    logic [7:0] code_q;

    // Input registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_q  <= '0;
            range_q <= 1'b1;
        end else begin
            code_q  <= code;
            range_q <= range;
        end

    // Thermometer compare
    // The decode may glitch just after the rising edge. The switch driver
    // latches hold while clk is high, so the switches never see it.
    always_comb
        for (int k = 1; k <= 31; k++)
            t[k] = code_q[7:3] >= k;

    assign b = code_q[2:0];

endmodule
