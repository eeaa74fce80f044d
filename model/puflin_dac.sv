// =============================================================================
// puflin_dac.sv                real-number model of the three-range DAC
// =============================================================================
// The cell table comes from python3 -m tools.model, which characterises the
// transistor core at the same corner and seed. It is named by +cells=FILE.

`timescale 1ns / 1ps

module puflin_dac (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] range,
    input  logic [7:0] code,
    output real        out
);

    localparam int CELLS  = 34;
    localparam int RANGES = 3;

    // -------------------------------------------------------------------------
    // Cell table
    // -------------------------------------------------------------------------
    // Index [range][cell] by the value of the range pins (1 is 400 mV, 2 is
    // 200 mV, 0 is 100 mV), cells t1 to t31, b2, b1, b0 in that order. The
    // file lists the ranges in the order 1, 2, 0.

    real g_load      [0:RANGES-1];
    real current     [0:RANGES-1][0:CELLS-1];
    real conductance [0:RANGES-1][0:CELLS-1];
    bit  loaded = 1'b0;

    function automatic int file_range(input int position);
        case (position)
            0:       return 1;
            1:       return 2;
            default: return 0;
        endcase
    endfunction

    initial begin
        string path, line, extra;
        int    file, count, r, range_read, cell_read;
        real   current_read, conductance_read;

        if (!$value$plusargs("cells=%s", path))
            $fatal(1, "puflin_dac: no cell table, give +cells=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "puflin_dac: cannot open cell table %s", path);
        count = $fgets(line, file);

        for (int position = 0; position < RANGES; position++) begin
            r = file_range(position);
            count = $fscanf(file, " load %d %g", range_read, conductance_read);
            if (count != 2 || range_read != r)
                $fatal(1, "puflin_dac: %s: load row of range %0d missing or garbled", path, r);
            g_load[r] = conductance_read;
        end

        for (int position = 0; position < RANGES; position++) begin
            r = file_range(position);
            for (int k = 0; k < CELLS; k++) begin
                count = $fscanf(file, "%d %d %g %g", range_read, cell_read, current_read,
                                conductance_read);
                if (count != 4 || range_read != r || cell_read != k + 1)
                    $fatal(1, "puflin_dac: %s: row of range %0d cell %0d missing or garbled",
                           path, r, k + 1);
                current[r][k]     = current_read;
                conductance[r][k] = conductance_read;
            end
        end

        if ($fscanf(file, " %s", extra) == 1)
            $fatal(1, "puflin_dac: %s: more than %0d cell rows", path, RANGES * CELLS);
        $fclose(file);
        loaded = 1'b1;
    end

    // -------------------------------------------------------------------------
    // Decoder registers and driver latches
    // -------------------------------------------------------------------------
    // range 2'b01 selects 400 mV, 2'b00 100 mV, and 2'b10 and 2'b11 200 mV.

    logic [7:0] code_q, code_l;
    logic       en_mid_q, en_low_q, en_mid_l, en_low_l;
    logic [1:0] range_l;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            code_q   <= '0;
            en_mid_q <= 1'b0;
            en_low_q <= 1'b0;
        end else begin
            code_q   <= code;
            en_mid_q <= range != 2'b01;
            en_low_q <= range == 2'b00;
        end

    always_latch
        if (!clk) begin
            code_l   = code_q;
            en_mid_l = en_mid_q;
            en_low_l = en_low_q;
        end

    assign range_l = en_low_l ? 2'd0 : en_mid_l ? 2'd2 : 2'd1;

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
