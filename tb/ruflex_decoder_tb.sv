// Self-checking testbench for ruflex_decoder, RTL or gate level
`timescale 1ns/1ps

module ruflex_decoder_tb;

    localparam real PERIOD = 120.0;
    localparam int  RANDOM_CYCLES = 4000;
    localparam int  REPORT_LIMIT = 20;

    logic       CLK = 1'b0;
    logic       RST_N;
    logic [2:0] STEP = 3'bxxx;
    logic [2:0] TRIM6 = 3'bxxx;
    logic [2:0] TRIM12 = 3'bxxx;
    logic [2:0] TRIM18 = 3'bxxx;
    logic [2:0] TRIM24 = 3'bxxx;

    wire       BYP;
    wire       SH_6, SER_6, SH_12, SER_12, SH_18, SER_18, SH_24, SER_24;
    wire [2:0] SEG_6, SEG_12, SEG_18, SEG_24;

    ruflex_decoder dut (
        .CLK(CLK), .RST_N(RST_N), .STEP(STEP),
        .TRIM6(TRIM6), .TRIM12(TRIM12), .TRIM18(TRIM18), .TRIM24(TRIM24),
        .BYP(BYP),
        .SH_6(SH_6),   .SER_6(SER_6),   .SEG_6(SEG_6),
        .SH_12(SH_12), .SER_12(SER_12), .SEG_12(SEG_12),
        .SH_18(SH_18), .SER_18(SER_18), .SEG_18(SEG_18),
        .SH_24(SH_24), .SER_24(SER_24), .SEG_24(SEG_24)
    );

    int failures = 0;
    int unknown_outputs = 0;
    int seed = 20240611;

    // Output vector, BYP first, then SH, SER and SEG of each branch
    function automatic logic [20:0] observed();
        return {BYP, SH_6, SER_6, SEG_6, SH_12, SER_12, SEG_12,
                SH_18, SER_18, SEG_18, SH_24, SER_24, SEG_24};
    endfunction

    function automatic logic [20:0] pack(input logic bypass, input logic [4:1] shunt,
                                         input logic [4:1] series, input logic [4:1][2:0] segment);
        return {bypass, shunt[1], series[1], segment[1], shunt[2], series[2], segment[2],
                shunt[3], series[3], segment[3], shunt[4], series[4], segment[4]};
    endfunction

    function automatic int fold(input logic [2:0] code);
        return (code > 3'd4) ? 4 : int'(code);
    endfunction

    // Settings 0 to 4 are 0, 6, 12, 18 and 24 dB; branch n is setting n
    function automatic logic [2:0] trim_input(input int branch);
        case (branch)
            1: return TRIM6;
            2: return TRIM12;
            3: return TRIM18;
            default: return TRIM24;
        endcase
    endfunction

    // Reference model
    // A trim register per branch and the sequencer as specified, kept apart
    // from the way the RTL stores them.
    int         model_setting;
    int         model_target;
    bit         model_changing;
    logic [2:0] model_trim [1:4];

    task automatic model_reset();
        model_setting = 4;
        model_target = 4;
        model_changing = 1'b0;
        for (int branch = 1; branch <= 4; branch++)
            model_trim[branch] = 3'b100;
    endtask

    task automatic model_edge();
        for (int branch = 1; branch <= 4; branch++)
            model_trim[branch] = trim_input(branch);
        if (model_changing) begin
            model_setting = model_target;
            model_changing = 1'b0;
        end else if (fold(STEP) != model_setting) begin
            model_target = fold(STEP);
            model_changing = 1'b1;
        end
    endtask

    function automatic logic [20:0] model_outputs();
        logic       bypass;
        logic [4:1] shunt;
        logic [4:1] series;
        logic [4:1][2:0] segment;
        bypass = !model_changing && model_setting == 0;
        for (int branch = 1; branch <= 4; branch++) begin
            series[branch] = !model_changing && model_setting == branch;
            shunt[branch] = model_setting == branch || (model_changing && model_target == branch);
            segment[branch] = series[branch] ? model_trim[branch] : 3'b000;
        end
        return pack(bypass, shunt, series, segment);
    endfunction

    // Exact pattern of a settled step, used by the order checks
    function automatic logic [20:0] settled_outputs(input int setting, input logic [2:0] trim);
        logic [4:1] onehot;
        logic [4:1][2:0] segment;
        for (int branch = 1; branch <= 4; branch++) begin
            onehot[branch] = setting == branch;
            segment[branch] = onehot[branch] ? trim : 3'b000;
        end
        return pack(setting == 0, onehot, onehot, segment);
    endfunction

    // Pattern after the first edge of a change from one setting to another
    function automatic logic [20:0] first_edge_outputs(input int from, input int to);
        logic [4:1] shunt;
        logic [4:1][2:0] segment;
        for (int branch = 1; branch <= 4; branch++) begin
            shunt[branch] = branch == from || branch == to;
            segment[branch] = 3'b000;
        end
        return pack(1'b0, shunt, 4'b0000, segment);
    endfunction

    // Checks
    task automatic compare(input string label, input logic [20:0] expected);
        logic [20:0] actual;
        int unknown;
        actual = observed();
        unknown = 0;
        for (int bit_index = 0; bit_index < 21; bit_index++)
            if (actual[bit_index] !== 1'b0 && actual[bit_index] !== 1'b1)
                unknown++;
        unknown_outputs += unknown;
        if (actual !== expected) begin
            failures++;
            if (failures <= REPORT_LIMIT)
                $display("mismatch at %0d ns in %s: got %b, expected %b",
                         $time, label, actual, expected);
        end
    endtask

    task automatic check_model(input string label);
        compare(label, model_outputs());
    endtask

    // One clock cycle, inputs change only while CLK is low
    task automatic cycle(input string label);
        #(PERIOD / 2);
        CLK = 1'b1;
        if (RST_N)
            model_edge();
        #(PERIOD / 4);
        check_model(label);
        #(PERIOD / 4);
        CLK = 1'b0;
    endtask

    task automatic cycles(input int count, input string label);
        repeat (count) cycle(label);
    endtask

    task automatic random_trims();
        TRIM6 = $random(seed);
        TRIM12 = $random(seed);
        TRIM18 = $random(seed);
        TRIM24 = $random(seed);
    endtask

    // Asynchronous reset away from any edge, held over one rising edge
    task automatic reset_pulse(input string label);
        #(PERIOD / 8);
        RST_N = 1'b0;
        model_reset();
        #1;
        compare({label, ", at reset"}, settled_outputs(4, 3'b100));
        cycle({label, ", edge in reset"});
        #(PERIOD / 8);
        RST_N = 1'b1;
        #1;
        compare({label, ", after release"}, settled_outputs(4, 3'b100));
    endtask

    task automatic settle(input logic [2:0] code);
        STEP = code;
        cycles(4, $sformatf("settling at code %0d", code));
    endtask

    initial begin
        model_reset();

        // Reset with unknown inputs and a running clock
        // RST_N starts unknown and falls at 1 ns, so the flip-flops must leave
        // X through the asynchronous reset alone.
        #1;
        RST_N = 1'b0;
        #4;
        compare("reset, no clock", settled_outputs(4, 3'b100));
        cycles(3, "reset, clocked with unknown inputs");
        STEP = 3'd4;
        TRIM6 = 3'd4;
        TRIM12 = 3'd4;
        TRIM18 = 3'd4;
        TRIM24 = 3'd4;
        #(PERIOD / 8);
        RST_N = 1'b1;
        #1;
        compare("reset released", settled_outputs(4, 3'b100));
        cycles(3, "idle after reset");

        // Every STEP code
        for (int code = 0; code < 8; code++) begin
            random_trims();
            STEP = code[2:0];
            cycles(3, $sformatf("code %0d", code));
            compare($sformatf("code %0d settled", code),
                    settled_outputs(fold(code[2:0]), trim_input(fold(code[2:0]))));
        end

        // Every pair of codes, with the two-edge order
        for (int from_code = 0; from_code < 8; from_code++) begin
            for (int to_code = 0; to_code < 8; to_code++) begin
                int from;
                int to;
                string label;
                from = fold(from_code[2:0]);
                to = fold(to_code[2:0]);
                label = $sformatf("code %0d to %0d", from_code, to_code);
                random_trims();
                settle(from_code[2:0]);
                STEP = to_code[2:0];
                cycle({label, ", first edge"});
                if (from != to)
                    compare({label, ", first edge"}, first_edge_outputs(from, to));
                else
                    compare({label, ", first edge"}, settled_outputs(to, trim_input(to)));
                cycle({label, ", second edge"});
                compare({label, ", second edge"}, settled_outputs(to, trim_input(to)));
                cycles(2, {label, ", after"});
            end
        end

        // Trim changes in a settled step
        for (int setting = 0; setting <= 4; setting++) begin
            settle(setting[2:0]);
            for (int change = 0; change < 8; change++) begin
                logic [20:0] previous;
                previous = observed();
                random_trims();
                #1;
                compare($sformatf("setting %0d, trim before edge", setting), previous);
                cycle($sformatf("setting %0d, trim change", setting));
                compare($sformatf("setting %0d, trim after edge", setting),
                        settled_outputs(setting, trim_input(setting)));
            end
        end

        // Trim change between the two edges of a change
        for (int to = 1; to <= 4; to++) begin
            settle(3'd0);
            STEP = to[2:0];
            cycle("trim during change, first edge");
            random_trims();
            cycle("trim during change, second edge");
            compare($sformatf("trim during change to %0d", to), settled_outputs(to, trim_input(to)));
        end

        // STEP change during the first phase waits for the change to end
        settle(3'd1);
        STEP = 3'd3;
        cycle("step in first phase, first edge");
        compare("step in first phase, first edge", first_edge_outputs(1, 3));
        STEP = 3'd0;
        cycle("step in first phase, second edge");
        compare("step in first phase, second edge", settled_outputs(3, trim_input(3)));
        cycle("step in first phase, next first edge");
        compare("step in first phase, next first edge", first_edge_outputs(3, 0));
        cycle("step in first phase, next second edge");
        compare("step in first phase, next second edge", settled_outputs(0, 3'b000));

        settle(3'd2);
        STEP = 3'd4;
        cycle("step in first phase from 12 dB, first edge");
        compare("step in first phase from 12 dB, first edge", first_edge_outputs(2, 4));
        STEP = 3'd1;
        cycle("step in first phase from 12 dB, second edge");
        compare("step in first phase from 12 dB, second edge", settled_outputs(4, trim_input(4)));
        cycle("step in first phase from 12 dB, next first edge");
        compare("step in first phase from 12 dB, next first edge", first_edge_outputs(4, 1));
        cycle("step in first phase from 12 dB, next second edge");
        compare("step in first phase from 12 dB, next second edge", settled_outputs(1, trim_input(1)));

        // Reset in the middle of a change
        for (int point = 0; point < 3; point++) begin
            string label;
            label = $sformatf("reset %0d edges into a change", point + 1);
            random_trims();
            settle(3'd1);
            STEP = 3'd2;
            cycles(point + 1, label);
            STEP = 3'd0;
            reset_pulse(label);
            cycles(4, {label, ", recovery"});
            compare({label, ", recovered"}, settled_outputs(0, 3'b000));
        end

        // Random STEP, TRIM and reset
        for (int count = 0; count < RANDOM_CYCLES; count++) begin
            if ($unsigned($random(seed)) % 3 == 0)
                STEP = $random(seed);
            if ($unsigned($random(seed)) % 4 == 0)
                random_trims();
            if ($unsigned($random(seed)) % 200 == 0)
                reset_pulse("random reset");
            else
                cycle("random");
        end

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
