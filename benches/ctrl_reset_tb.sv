// Reset test of ctrl: with EN low every output must be known, whatever the other inputs do.
`timescale 1ns / 1ps

module ctrl_reset_tb;

    logic        enable;
    logic        precharge_end;
    logic [4:0]  trim;
    logic [10:0] outputs; // {ENA, ENA_N, PRE, TP[3:0], TN[3:0]}

    int vectors;
    int unknowns;

    ctrl dut (
        .EN(enable), .END(precharge_end),
        .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
        .ENA(outputs[10]), .ENA_N(outputs[9]), .PRE(outputs[8]),
        .TP3(outputs[7]), .TP2(outputs[6]), .TP1(outputs[5]), .TP0(outputs[4]),
        .TN3(outputs[3]), .TN2(outputs[2]), .TN1(outputs[1]), .TN0(outputs[0])
    );

    task automatic count(input string label);
        int found;

        #1;
        vectors++;
        found = 0;
        foreach (outputs[index])
            if ($isunknown(outputs[index]))
                found++;
        if (found > 0)
            $display("UNKNOWN %s: END=%b TRIM=%b outputs %b", label, precharge_end, trim, outputs);
        unknowns += found;
    endtask

    initial begin
        logic [3:0] levels [4];

        vectors = 0;
        unknowns = 0;
        levels = '{4'b0000, 4'b1111, 4'bxxxx, 4'bzzzz};

        // POWER-UP, only EN driven
        enable = 1'b0;
        precharge_end = 1'bx;
        trim = 5'bxxxxx;
        count("power-up");

        // EVERY INPUT AT 0, 1, X AND Z
        for (int end_level = 0; end_level < 4; end_level++)
            for (int code = 0; code < 1024; code++) begin
                precharge_end = levels[end_level][0];
                foreach (trim[bit_index])
                    trim[bit_index] = levels[(code >> (2 * bit_index)) & 3][0];
                count("swept");
            end

        $display("vectors: %0d", vectors);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
