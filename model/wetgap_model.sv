// =============================================================================
// wetgap_model.sv -- real-number model of the Wetgap analog top
// =============================================================================

`timescale 1ns/1ps

module wetgap_model (
    input  real        vdd,
    input  real        temp_c,
    input  real        vos_op1,
    input  logic       cal,
    input  logic       cmp_rst,
    input  logic [5:0] trim,
    output real        vref,
    output logic       cmp,
    output logic       core_up
);

    // ---- physics ----
    localparam real K_OVER_Q = 8.617333e-5;
    localparam real T0       = 300.15;
    localparam real N_AREA   = 8.0;
    localparam real SUB      = 0.875;

    // ---- parameters ----
    // Defaults: the model bench's fit at tt (2026-12-27); benches/model.sh fits
    // them at each corner and passes them as plusargs.
    // core: Q1's V_BE law, the resistors that turn it and delta V_BE into VREF
    real vbe0     = 0.5225;      // V_BE of Q1 at T0, V
    real vg0      = 0.9395;      // extrapolated bandgap voltage, V
    real eta      = 6.198;       // V_BE curvature order
    real r2       = 400.3e3;     // R2, ohm (kept at its drawn value)
    real r1       = 312.9e3;     // R1, ohm (fitted)
    real rf       = 230.5e3;     // RF, ohm (RF/R2 drawn)
    real v_sys    = -15.43e-3;   // offsets of the loops referred to VREF, V
    real v_sys2   = 0.375e-6;    // and their change over temperature, V/K^2
    real vdd0     = 1.2;         // supply of the block runs, V
    real k_line   = 5.6e-3;      // dVREF/dVDD
    // op1's offset x to VREF: g_os(T) x + h_os(T) x^2, with
    // g_os = g0 (1 + g1 dT + g2 dT^2) and h_os = h0 + h1 dT + h2 dT^2
    real g0       = -20.27;      // V/V
    real g1       = 2.297e-3;    // 1/K
    real g2       = 11.24e-6;    // 1/K^2
    real h0       = -753.3;      // 1/V
    real h1       = -1.698;      // 1/(V K)
    real h2       = -30.51e-3;   // 1/(V K^2)
    // trim DAC, referred to op1's input: one LSB, the bits' weights in LSB
    real v_lsb    = 106.6e-6;    // V
    real w0 = 1.0, w1 = 2.0, w2 = 4.0, w3 = 8.0, w4 = 16.0, w5 = 32.0;
    // op1 as comparator in CAL: its own offset, gm, and the O2 node
    real v_cal    = -13.6e-6;    // V at op1's input
    real gm1      = 79.35e-6;    // A/V at O2
    real c_o2     = 0.1e-12;     // F, estimated, not fitted
    real o2_swing = 0.5;         // V either side of PG, estimated
    // timing
    real t_up     = 17.76e3;     // core up, after the supply passes 90 %, ns
    real tau_up   = 5.997e3;     // VREF's settling after core up, ns
    real tau_cal  = 9.206e3;     // VREF's settling after CAL, ns
    real step_ns  = 10.0;

    initial begin
        void'($value$plusargs("vbe0=%f", vbe0));
        void'($value$plusargs("vg0=%f", vg0));
        void'($value$plusargs("eta=%f", eta));
        void'($value$plusargs("r2=%f", r2));
        void'($value$plusargs("r1=%f", r1));
        void'($value$plusargs("rf=%f", rf));
        void'($value$plusargs("v_sys=%f", v_sys));
        void'($value$plusargs("v_sys2=%f", v_sys2));
        void'($value$plusargs("vdd0=%f", vdd0));
        void'($value$plusargs("k_line=%f", k_line));
        void'($value$plusargs("g0=%f", g0));
        void'($value$plusargs("g1=%f", g1));
        void'($value$plusargs("g2=%f", g2));
        void'($value$plusargs("h0=%f", h0));
        void'($value$plusargs("h1=%f", h1));
        void'($value$plusargs("h2=%f", h2));
        void'($value$plusargs("v_lsb=%f", v_lsb));
        void'($value$plusargs("w0=%f", w0));
        void'($value$plusargs("w1=%f", w1));
        void'($value$plusargs("w2=%f", w2));
        void'($value$plusargs("w3=%f", w3));
        void'($value$plusargs("w4=%f", w4));
        void'($value$plusargs("w5=%f", w5));
        void'($value$plusargs("v_cal=%f", v_cal));
        void'($value$plusargs("gm1=%f", gm1));
        void'($value$plusargs("c_o2=%f", c_o2));
        void'($value$plusargs("t_up=%f", t_up));
        void'($value$plusargs("tau_up=%f", tau_up));
        void'($value$plusargs("tau_cal=%f", tau_cal));
    end

    // ---- static equations ----
    function automatic real vbe(input real t_kelvin);
        real vt;
        vt  = K_OVER_Q * t_kelvin;
        vbe = vg0 - (vg0 - vbe0) * t_kelvin / T0 - (eta - 1.0) * vt * $ln(t_kelvin / T0);
    endfunction

    // trim code as an offset at op1's input; code 32 adds nothing
    function automatic real v_trim(input logic [5:0] code);
        v_trim = v_lsb * (w0 * code[0] + w1 * code[1] + w2 * code[2]
                        + w3 * code[3] + w4 * code[4] + w5 * code[5] - 32.0);
    endfunction

    function automatic real vref_static(input real t_c, input real supply,
                                        input logic [5:0] code, input real offset);
        real t_kelvin, vt, dt, i_ctat, i_ptat, i_core, g_os, h_os, x;
        t_kelvin = t_c + 273.15;
        vt       = K_OVER_Q * t_kelvin;
        dt       = t_kelvin - T0;
        // CTAT branch, PTAT pair, and the subtraction's gain on the PTAT part
        i_ctat   = vbe(t_kelvin) / r2;
        i_ptat   = vt * $ln(N_AREA) / r1;
        i_core   = i_ctat + i_ptat / (1.0 - SUB);
        // op1's offset moves the PTAT pair's delta V_BE; op1's tail follows the
        // bipolar current, so the trim's step at VREF grows as VREF falls
        x        = offset + v_trim(code);
        g_os     = g0 * (1.0 + g1 * dt + g2 * dt * dt);
        h_os     = h0 + h1 * dt + h2 * dt * dt;
        vref_static = rf * i_core + v_sys + v_sys2 * dt * dt + g_os * x + h_os * x * x
                    + k_line * (supply - vdd0);
    endfunction

    // ---- dynamics ----
    // Before core up VREF is held at zero; after it, VREF settles on its static
    // value. In CAL the core's PG is held, so VREF holds its value from CAL's rise.
    real  o2;
    real  i_o2;
    real  t_power;
    real  target;
    real  tau;
    logic cal_seen;

    initial begin
        vref     = 0.0;
        o2       = 0.0;
        cmp      = 1'b0;
        core_up  = 1'b0;
        t_power  = -1.0;
        cal_seen = 1'b0;
        forever begin
            #(step_ns);

            // a supply loss starts the next power-up afresh
            if (vdd < 0.9 * vdd0) begin
                t_power  = -1.0;
                core_up  = 1'b0;
                cal_seen = 1'b0;
            end else if (t_power < 0.0) begin
                t_power = $realtime;
            end
            if (t_power >= 0.0 && $realtime - t_power >= t_up) core_up = 1'b1;

            target = vref_static(temp_c, vdd, trim, vos_op1);
            tau    = cal_seen ? tau_cal : tau_up;
            if (!core_up)  vref = 0.0;
            else if (!cal) vref = vref + (target - vref) * (1.0 - $exp(-step_ns / tau));
            if (cal) cal_seen = 1'b1;

            // comparator: O2 integrates op1's output current, CMPRST ties it to PG
            i_o2 = gm1 * (vos_op1 + v_trim(trim) + v_cal);
            if (!cal || cmp_rst) o2 = 0.0;
            else                 o2 = o2 + i_o2 * step_ns * 1.0e-9 / c_o2;
            if (o2 >  o2_swing) o2 =  o2_swing;
            if (o2 < -o2_swing) o2 = -o2_swing;
            cmp = cal && (o2 < 0.0);
        end
    end

endmodule
