// =============================================================================
// wetgap_pair.sv -- the SAR logic wired to the real-number model
// =============================================================================

`timescale 1ns/1ps

module wetgap_pair (
    input  logic       clk,
    input  logic       rst_n,
    input  real        vdd,
    input  real        temp_c,
    input  real        vos_op1,
    output logic       ready,
    output logic       cal,
    output logic       cmp_rst,
    output logic       cmp,
    output logic       core_up,
    output logic [5:0] trim,
    output real        vref
);

    wetgap_ctrl u_ctrl (
        .clk     (clk),
        .rst_n   (rst_n),
        .core_up (core_up),
        .cmp     (cmp),
        .ready   (ready),
        .cal     (cal),
        .cmp_rst (cmp_rst),
        .trim    (trim)
    );

    wetgap_model u_model (
        .vdd     (vdd),
        .temp_c  (temp_c),
        .vos_op1 (vos_op1),
        .cal     (cal),
        .cmp_rst (cmp_rst),
        .trim    (trim),
        .vref    (vref),
        .cmp     (cmp),
        .core_up (core_up)
    );

endmodule
