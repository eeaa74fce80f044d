// =============================================================================
// thermo_decoder.sv            registered binary-to-thermometer decoder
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

    logic [31:1] level;

    // Thermometer compare
    always_comb
        for (int k = 1; k <= 31; k++)
            level[k] = code[7:3] >= k;

    // Output registers
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            t       <= '0;
            b       <= '0;
            range_q <= 1'b1;
        end else begin
            t       <= level;
            b       <= code[2:0];
            range_q <= range;
        end

endmodule
