// Self-checking testbench of ctrl against a behavioural model of the sign-magnitude trim decode.
`timescale 1ns / 1ps

module ctrl_tb;

    logic       enable;
    logic       precharge_end;
    logic [4:0] trim;
    logic       ena, ena_n, pre;
    logic [3:0] tp, tn;

    int checks;
    int failures;

    ctrl dut (
        .EN(enable), .END(precharge_end),
        .TRIM4(trim[4]), .TRIM3(trim[3]), .TRIM2(trim[2]), .TRIM1(trim[1]), .TRIM0(trim[0]),
        .ENA(ena), .ENA_N(ena_n), .PRE(pre),
        .TP3(tp[3]), .TP2(tp[2]), .TP1(tp[1]), .TP0(tp[0]),
        .TN3(tn[3]), .TN2(tn[2]), .TN1(tn[1]), .TN0(tn[0])
    );

    // REFERENCE MODEL
    // Outputs packed as {ENA, ENA_N, PRE, TP[3:0], TN[3:0]}. The trim code is taken as a signed
    // offset and split by its sign, so the model shares no gate structure with the design.
    function automatic logic [10:0] reference(input logic en, input logic precharge_done,
                                              input logic [4:0] code);
        int offset;
        logic [3:0] positive;
        logic [3:0] negative;

        if (en !== 1'b1)
            return {1'b0, 1'b1, 1'b0, 4'd0, 4'd0};

        offset = code[4] ? -int'(code[3:0]) : int'(code[3:0]);
        positive = offset > 0 ? 4'(offset) : 4'd0;
        negative = offset < 0 ? 4'(-offset) : 4'd0;
        return {1'b1, 1'b0, precharge_done !== 1'b1, positive, negative};
    endfunction

    task automatic check(input string label);
        logic [10:0] expected;
        logic [10:0] actual;

        #1;
        expected = reference(enable, precharge_end, trim);
        actual = {ena, ena_n, pre, tp, tn};
        checks++;
        if (actual !== expected) begin
            failures++;
            $display("FAIL %s at %t: EN=%b END=%b TRIM=%b got %b expected %b",
                     label, $realtime, enable, precharge_end, trim, actual, expected);
        end
    endtask

    task automatic drive(input logic en, input logic precharge_done, input logic [4:0] code,
                         input string label);
        enable = en;
        precharge_end = precharge_done;
        trim = code;
        check(label);
    endtask

    // EN RISE, PRECHARGE, EN FALL
    task automatic wake_cycle(input logic [4:0] code);
        drive(1'b0, 1'b0, code, "off");
        #20 drive(1'b1, 1'b0, code, "EN rises, precharge");
        #300 drive(1'b1, 1'b1, code, "END rises, precharge over");
        #500 drive(1'b0, 1'b1, code, "EN falls before END");
        #1 drive(1'b0, 1'b0, code, "END follows EN down");
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        checks = 0;
        failures = 0;

        // EVERY INPUT COMBINATION
        for (int vector = 0; vector < 128; vector++)
            drive(vector[6], vector[5], vector[4:0], "exhaustive");

        // WAKE CYCLES
        for (int code = 0; code < 32; code++)
            wake_cycle(5'(code));

        // SHORT LOW PULSES ON EN
        // The timer's END lags a short pulse, so EN drops and returns while END is still high.
        for (int code = 0; code < 32; code += 5) begin
            drive(1'b1, 1'b1, 5'(code), "enabled, settled");
            #50 drive(1'b0, 1'b1, 5'(code), "short low pulse, END still high");
            #3 drive(1'b1, 1'b1, 5'(code), "EN back, no precharge");
            #50 drive(1'b0, 1'b1, 5'(code), "second short pulse");
            #1 drive(1'b0, 1'b0, 5'(code), "END falls inside the pulse");
            #4 drive(1'b1, 1'b0, 5'(code), "EN back, precharge again");
            #300 drive(1'b1, 1'b1, 5'(code), "precharge over");
        end

        // HIGH PULSES SHORTER THAN THE PRECHARGE
        for (int code = 0; code < 32; code += 7) begin
            drive(1'b0, 1'b0, 5'(code), "off");
            #20 drive(1'b1, 1'b0, 5'(code), "EN rises");
            #100 drive(1'b0, 1'b0, 5'(code), "EN falls inside the precharge");
        end

        // LIVE TRIM CHANGES
        drive(1'b1, 1'b1, 5'b00000, "code 0");
        #100 drive(1'b1, 1'b1, 5'b11111, "code -15");
        #100 drive(1'b1, 1'b1, 5'b00111, "code +7");
        #100 drive(1'b1, 1'b1, 5'b10000, "negative zero");
        #100 drive(1'b1, 1'b0, 5'b01111, "code +15 in precharge");

        // UNKNOWN INPUTS WITH EN LOW
        foreach (trim[bit_index]) begin
            drive(1'b0, 1'bx, 5'b10101, "END unknown");
            drive(1'b0, 1'bz, 5'b01010, "END floating");
            drive(1'b0, 1'b1, 5'b11111 ^ (5'b1 << bit_index), "one trim bit low");
        end
        drive(1'b0, 1'b1, 5'bxxxxx, "trim unknown");
        drive(1'b0, 1'b0, 5'bzzzzz, "trim floating");

        $display("checks: %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
