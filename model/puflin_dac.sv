// =============================================================================
// puflin_dac.sv                real-number model of the dual-range DAC
// =============================================================================
// The cell table comes from python3 -m tools.model, which characterises the
// transistor core at the same corner and seed. It is named by +cells=FILE.

`timescale 1ns / 1ps

module puflin_dac (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       range,
    input  logic [7:0] code,
    output real        out
);

    localparam int CELLS = 34;

    // -------------------------------------------------------------------------
    // Cell table
    // -------------------------------------------------------------------------
    // Index [range][cell], cells t1 to t31, b2, b1, b0 in that order.

    real g_load      [0:1];
    real current     [0:1][0:CELLS-1];
    real conductance [0:1][0:CELLS-1];
    bit  loaded = 1'b0;

    initial begin
        string path, line, extra;
        int    file, count, range_read, cell_read;
        real   current_read, conductance_read;

        if (!$value$plusargs("cells=%s", path))
            $fatal(1, "puflin_dac: no cell table, give +cells=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "puflin_dac: cannot open cell table %s", path);
        count = $fgets(line, file);

        for (int r = 1; r >= 0; r--) begin
            count = $fscanf(file, " load %d %g", range_read, conductance_read);
            if (count != 2 || range_read != r)
                $fatal(1, "puflin_dac: %s: load row of range %0d missing or garbled", path, r);
            g_load[r] = conductance_read;
        end

        for (int r = 1; r >= 0; r--)
            for (int k = 0; k < CELLS; k++) begin
                count = $fscanf(file, "%d %d %g %g", range_read, cell_read, current_read,
                                conductance_read);
                if (count != 4 || range_read != r || cell_read != k + 1)
                    $fatal(1, "puflin_dac: %s: row of range %0d cell %0d missing or garbled",
                           path, r, k + 1);
                current[r][k]     = current_read;
                conductance[r][k] = conductance_read;
            end

        if ($fscanf(file, " %s", extra) == 1)
            $fatal(1, "puflin_dac: %s: more than %0d cell rows", path, 2 * CELLS);
        $fclose(file);
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Decoder registers and driver latches
    // -------------------------------------------------------------------------

    logic [7:0] code_q, code_l;
    logic       range_q, range_l;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_q  <= '0;
            range_q <= 1'b1;
        end else begin
            code_q  <= code;
            range_q <= range;
        end

    always_latch
        if (!clk) begin
            code_l  = code_q;
            range_l = range_q;
        end

    // -------------------------------------------------------------------------
    // Output
    // -------------------------------------------------------------------------

    function automatic bit cell_on(input logic [7:0] value, input int k);
        if (k < 31)
            return value[7:3] >= k + 1;
        return value[33 - k];
    endfunction

    always @(code_l, range_l, loaded) begin
        real on_current, on_conductance;

        on_current     = 0.0;
        on_conductance = 0.0;
        for (int k = 0; k < CELLS; k++)
            if (cell_on(code_l, k)) begin
                on_current     += current[range_l][k];
                on_conductance += conductance[range_l][k];
            end

        out = on_current / (g_load[range_l] + on_conductance);
    end

endmodule
