// =============================================================================
// sar_reference_case.sv -- known answers for the SAR bench's reference
// =============================================================================

`timescale 1ns/1ps

module sar_reference_case;

    import sar_reference::*;

    localparam real LSB = 0.19e-3;

    int  passed = 0;
    int  failed = 0;
    real zero   = 0.0;
    real nan;
    real inf;

    task automatic expect_int(input string name, input int got, input int expected);
        if (got == expected) begin
            passed = passed + 1;
            $display("PASS  %s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL  %s -- expected %0d, got %0d", name, expected, got);
        end
    endtask

    task automatic expect_volts(input string name, input real got, input real expected);
        if (got - expected < 1.0e-12 && expected - got < 1.0e-12) begin
            passed = passed + 1;
            $display("PASS  %s", name);
        end else begin
            failed = failed + 1;
            $display("FAIL  %s -- expected %.6e V, got %.6e V", name, expected, got);
        end
    endtask

    // binary weights, 0.19 mV a step
    function automatic int ideal(input real vos, input real v_cal);
        return ideal_code(vos, v_cal, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0);
    endfunction

    function automatic int at_end(input real vos);
        return end_code(vos, 0.0, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0);
    endfunction

    initial begin
        nan = zero / zero;
        inf = 1.0 / zero;

        // ---- schedule ----
        expect_int("READY 100 cycles after core_up is seen", READY_AT, 100);
        expect_int("CAL from cycle 32", CAL_START, 32);
        expect_int("CAL to cycle 50", CAL_END, 50);
        expect_int("cal at 31", cal_expected(31), 0);
        expect_int("cal at 32", cal_expected(32), 1);
        expect_int("cal at 49", cal_expected(49), 1);
        expect_int("cal at 50", cal_expected(50), 0);
        expect_int("cal before core_up", cal_expected(-1), 0);
        expect_int("cmp_rst before core_up", cmp_rst_expected(-1), 1);
        expect_int("cmp_rst at 31", cmp_rst_expected(31), 1);
        expect_int("cmp_rst at 32, first reset", cmp_rst_expected(32), 1);
        expect_int("cmp_rst at 33, first decision cycle", cmp_rst_expected(33), 0);
        expect_int("cmp_rst at 34, second decision cycle", cmp_rst_expected(34), 0);
        expect_int("cmp_rst at 35, second reset", cmp_rst_expected(35), 1);
        expect_int("cmp_rst at 47, last reset", cmp_rst_expected(47), 1);
        expect_int("cmp_rst at 49, last decision cycle", cmp_rst_expected(49), 0);
        expect_int("cmp_rst at 50, after CAL", cmp_rst_expected(50), 1);
        expect_int("ready at 99", ready_expected(99), 0);
        expect_int("ready at 100", ready_expected(100), 1);
        expect_int("ready before core_up", ready_expected(-1), 0);
        expect_int("trial bit at 31", trial_bit(31), -1);
        expect_int("trial bit at 32", trial_bit(32), 5);
        expect_int("trial bit at 34", trial_bit(34), 5);
        expect_int("trial bit at 35", trial_bit(35), 4);
        expect_int("trial bit at 49", trial_bit(49), 0);
        expect_int("trial bit at 50", trial_bit(50), -1);
        expect_int("decision at 32", decision_cycle(32), 0);
        expect_int("decision at 33", decision_cycle(33), 0);
        expect_int("decision at 34", decision_cycle(34), 1);
        expect_int("decision at 37", decision_cycle(37), 1);
        expect_int("decision at 49", decision_cycle(49), 1);
        expect_int("decision at 50", decision_cycle(50), 0);

        // ---- unknown output bits ----
        expect_int("unknown bits, none", unknown_bits(9'b1_0_1_100000), 0);
        expect_int("unknown bits, ready X", unknown_bits(9'bx_0_1_100000), 1);
        expect_int("unknown bits, trim[0] Z", unknown_bits(9'b0_0_1_10000z), 1);
        expect_int("unknown bits, cal X and trim[5] Z", unknown_bits(9'b0_x_1_z00000), 2);
        expect_int("unknown bits, all X", unknown_bits(9'bxxxxxxxxx), 9);

        // ---- trim offset: bit 0 carries w0 ----
        expect_volts("trim at code 32", trim_volts(32, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), 0.0);
        expect_volts("trim at code 0", trim_volts(0, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -32.0 * LSB);
        expect_volts("trim at code 63", trim_volts(63, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), 31.0 * LSB);
        expect_volts("trim at code 1", trim_volts(1, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -31.0 * LSB);
        expect_volts("trim at code 1, w0 3", trim_volts(1, LSB, 3.0, 2.0, 4.0, 8.0, 16.0, 32.0), -29.0 * LSB);

        // ---- ideal code: nearest below and nearest above, both signs ----
        expect_int("ideal, no offset", ideal(0.0, 0.0), 32);
        expect_int("ideal, +0.3 LSB", ideal(0.3 * LSB, 0.0), 32);
        expect_int("ideal, +0.7 LSB", ideal(0.7 * LSB, 0.0), 31);
        expect_int("ideal, -0.3 LSB", ideal(-0.3 * LSB, 0.0), 32);
        expect_int("ideal, -0.7 LSB", ideal(-0.7 * LSB, 0.0), 33);
        expect_int("ideal, -0.5 LSB, a tie, takes the lower", ideal(-0.5 * LSB, 0.0), 32);
        expect_int("ideal, +10 LSB", ideal(1.9e-3, 0.0), 22);
        expect_int("ideal, -10 LSB", ideal(-1.9e-3, 0.0), 42);
        expect_int("ideal, comparator offset +5 LSB", ideal(0.0, 5.0 * LSB), 27);
        expect_int("ideal, +10 LSB at twice the step",
                   ideal_code(1.9e-3, 0.0, 2.0 * LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), 27);
        expect_int("ideal, MSB weight 30",
                   ideal_code(0.0, 0.0, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 30.0), 34);
        expect_int("ideal, LSB weight 3, -3 LSB",
                   ideal_code(-3.0 * LSB, 0.0, LSB, 3.0, 2.0, 4.0, 8.0, 16.0, 32.0), 33);
        expect_int("ideal, +6.4 mV", ideal(6.4e-3, 0.0), 0);
        expect_int("ideal, -6.2 mV", ideal(-6.2e-3, 0.0), 63);

        // ---- range ends ----
        expect_int("end, +6.4 mV", at_end(6.4e-3), 0);
        expect_int("end, -6.2 mV", at_end(-6.2e-3), 63);
        expect_int("end, +5.8 mV inside", at_end(5.8e-3), -1);
        expect_int("end, -5.8 mV inside", at_end(-5.8e-3), -1);
        expect_int("end, 0.1 LSB above code 0's reach", at_end(32.1 * LSB), 0);
        expect_int("end, 0.1 LSB within code 0's reach", at_end(31.9 * LSB), -1);
        expect_int("end, 0.1 LSB beyond code 63's reach", at_end(-31.1 * LSB), 63);
        expect_int("end, 0.1 LSB within code 63's reach", at_end(-30.9 * LSB), -1);
        expect_int("end, comparator offset -1 LSB moves the end",
                   end_code(31.9 * LSB, -LSB, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -1);
        expect_int("end, comparator offset +1 LSB moves the end",
                   end_code(31.9 * LSB, LSB, LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), 0);

        // ---- parameters that give no code ----
        expect_int("no code, step 0",
                   ideal_code(0.0, 0.0, 0.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -1);
        expect_int("no code, negative step",
                   ideal_code(0.0, 0.0, -LSB, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -1);
        expect_int("no code, step NaN",
                   ideal_code(0.0, 0.0, nan, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -1);
        expect_int("no code, offset NaN", ideal(nan, 0.0), -1);
        expect_int("no code, comparator offset infinite", ideal(0.0, inf), -1);
        expect_int("no code, weight NaN",
                   ideal_code(0.0, 0.0, LSB, 1.0, 2.0, 4.0, nan, 16.0, 32.0), -1);
        expect_int("no code, weight 0",
                   ideal_code(0.0, 0.0, LSB, 1.0, 2.0, 0.0, 8.0, 16.0, 32.0), -1);
        expect_int("no end code, offset NaN", at_end(nan), -2);
        expect_int("no end code, step 0",
                   end_code(1.0, 0.0, 0.0, 1.0, 2.0, 4.0, 8.0, 16.0, 32.0), -2);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed > 0) $fatal(1, "sar_reference_case: %0d failed", failed);
        $finish(0);
    end

endmodule
