// =============================================================================
// sar_reference.sv -- SAR benches' schedule, ideal trim code, unknown bits
// =============================================================================

package sar_reference;

    // ---- the logic's counts (its defaults) ----
    localparam int N_SETTLE   = 30;
    localparam int N_RST      = 1;
    localparam int N_BIT      = 2;
    localparam int N_RESETTLE = 50;
    localparam int N_BITS     = 6;
    localparam int SYNC       = 2;     // core_up's two flops ahead of the sequencer
    localparam int RELEASE    = 2;     // RST_N's two flops; core_up is sampled after them
    localparam int BIT_CYCLES = N_RST + N_BIT;
    localparam int CAL_START  = SYNC + N_SETTLE;
    localparam int CAL_END    = CAL_START + N_BITS * BIT_CYCLES;
    localparam int READY_AT   = CAL_END + N_RESETTLE;
    localparam int MID_CODE   = 32;

    // ---- schedule ----
    // cycle: clock edges after the edge whose sample of core_up first reads high;
    // an output's value after that edge. Negative: before it, or no such edge yet.
    function automatic bit cal_expected(input int cycle);
        return cycle >= CAL_START && cycle < CAL_END;
    endfunction

    function automatic bit cmp_rst_expected(input int cycle);
        return !(cal_expected(cycle) && (cycle - CAL_START) % BIT_CYCLES >= N_RST);
    endfunction

    function automatic bit ready_expected(input int cycle);
        return cycle >= READY_AT;
    endfunction

    // trim bit on trial in this cycle, 5 down to 0; -1 outside CAL
    function automatic int trial_bit(input int cycle);
        if (!cal_expected(cycle)) return -1;
        return N_BITS - 1 - (cycle - CAL_START) / BIT_CYCLES;
    endfunction

    // the cycle whose closing edge samples cmp
    function automatic bit decision_cycle(input int cycle);
        return cal_expected(cycle) && (cycle - CAL_START) % BIT_CYCLES == BIT_CYCLES - 1;
    endfunction

    // ---- outputs: ready, cal, cmp_rst, trim[5:0] ----
    function automatic int unknown_bits(input logic [8:0] outputs);
        int n;
        n = 0;
        for (int i = 0; i < 9; i = i + 1)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz) n = n + 1;
        return n;
    endfunction

    // ---- trim code against op1's offset ----
    function automatic bit finite(input real x);
        return x == x && x < 1.0e300 && x > -1.0e300;
    endfunction

    // offset the code adds at op1's input, V; code 32 adds nothing at binary weights
    function automatic real trim_volts(input int code, input real v_lsb,
                                       input real w0, input real w1, input real w2,
                                       input real w3, input real w4, input real w5);
        return v_lsb * (w0 * code[0] + w1 * code[1] + w2 * code[2]
                      + w3 * code[3] + w4 * code[4] + w5 * code[5] - 32.0);
    endfunction

    function automatic bit usable(input real vos, input real v_cal, input real v_lsb,
                                  input real w0, input real w1, input real w2,
                                  input real w3, input real w4, input real w5);
        return finite(vos) && finite(v_cal) && finite(v_lsb) && v_lsb > 0.0
            && finite(w0) && finite(w1) && finite(w2) && finite(w3) && finite(w4)
            && finite(w5) && w0 > 0.0 && w1 > 0.0 && w2 > 0.0 && w3 > 0.0
            && w4 > 0.0 && w5 > 0.0;
    endfunction

    // code that brings op1's input (vos + v_cal + trim) nearest zero, the lower
    // on a tie; -1 for parameters that give no code
    function automatic int ideal_code(input real vos, input real v_cal, input real v_lsb,
                                      input real w0, input real w1, input real w2,
                                      input real w3, input real w4, input real w5);
        real residual, best;
        int  code;
        if (!usable(vos, v_cal, v_lsb, w0, w1, w2, w3, w4, w5)) return -1;
        ideal_code = 0;
        best       = -1.0;
        for (code = 0; code < 64; code = code + 1) begin
            residual = vos + v_cal + trim_volts(code, v_lsb, w0, w1, w2, w3, w4, w5);
            if (residual < 0.0) residual = -residual;
            if (best < 0.0 || residual < best) begin
                best       = residual;
                ideal_code = code;
            end
        end
    endfunction

    // beyond the trim range: 0 when code 0 still leaves op1's input above zero,
    // 63 when code 63 still leaves it below (the comparator keeps every bit);
    // -1 inside the range, -2 for parameters that give no code
    function automatic int end_code(input real vos, input real v_cal, input real v_lsb,
                                    input real w0, input real w1, input real w2,
                                    input real w3, input real w4, input real w5);
        if (!usable(vos, v_cal, v_lsb, w0, w1, w2, w3, w4, w5)) return -2;
        if (vos + v_cal + trim_volts(0, v_lsb, w0, w1, w2, w3, w4, w5) > 0.0)  return 0;
        if (vos + v_cal + trim_volts(63, v_lsb, w0, w1, w2, w3, w4, w5) < 0.0) return 63;
        return -1;
    endfunction

endpackage
