// =============================================================================
// wetgap_ctrl_cosim.v -- wetgap_ctrl wrapped for ngspice d_cosim
// =============================================================================
// d_cosim maps the ports in declaration order, each vector MSB first:
// inputs [core_up cmp rst_n clk], outputs [ready cal cmp_rst trim5 .. trim0].
// One input and one output vector, because Verilator's vlnggen reorders ports.

`timescale 1ns/1ns

module wetgap_ctrl_cosim #(
    parameter int N_SETTLE   = 30,
    parameter int N_RST      = 1,
    parameter int N_BIT      = 2,
    parameter int N_RESETTLE = 50
) (
    input  wire [3:0] din,
    output wire [8:0] dout
);

    wetgap_ctrl #(
        .N_SETTLE   (N_SETTLE),
        .N_RST      (N_RST),
        .N_BIT      (N_BIT),
        .N_RESETTLE (N_RESETTLE)
    ) u_ctrl (
        .clk     (din[0]),
        .rst_n   (din[1]),
        .cmp     (din[2]),
        .core_up (din[3]),
        .ready   (dout[8]),
        .cal     (dout[7]),
        .cmp_rst (dout[6]),
        .trim    (dout[5:0])
    );

endmodule
