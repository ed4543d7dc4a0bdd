// =============================================================================
// reset_tb.sv -- SAR logic outputs after reset from unknown state
// =============================================================================

`timescale 1ns/1ps

module reset_tb;

    import sar_reference::*;

    localparam int TIMEOUT = 400;     // cycles from a release to READY
    localparam int HOLD    = 20;      // cycles watched after READY
    localparam int SHOWN   = 20;      // unknown samples printed

    real        vdd;
    real        temp;
    real        vos;
    real        vref;
    logic       clk;
    logic       rst_n;                // X until the first assertion
    logic       ready;
    logic       cal;
    logic       cmp_rst;
    logic [5:0] trim;
    logic       model_cmp;
    logic       model_core_up;
    logic       core_up_unknown;
    logic       cmp_open;
    logic       core_up;
    logic       cmp;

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
        .temp_c  (temp),
        .vos_op1 (vos),
        .cal     (cal),
        .cmp_rst (cmp_rst),
        .trim    (trim),
        .vref    (vref),
        .cmp     (model_cmp),
        .core_up (model_core_up)
    );

    // ---- clock: rising edges at 0.5 us + k us ----
    initial begin
        clk = 1'b0;
        #500;
        forever begin
            clk = 1'b1;
            #500;
            clk = 1'b0;
            #500;
        end
    end

    // ---- inputs unknown where the logic must not read them ----
    // core_up: while RST_N is low and over the two edges that release it.
    // cmp: everywhere but the half cycle before a decision edge; it goes
    // unknown again as CMP_RST rises on that edge.
    int low_halves = 0;

    always @(negedge clk) begin
        if (cal === 1'b1 && cmp_rst === 1'b0) low_halves = low_halves + 1;
        else                                  low_halves = 0;
        cmp_open = (low_halves == N_BIT);
    end

    assign core_up = core_up_unknown ? 1'bx : model_core_up;
    assign cmp     = (cmp_open === 1'b1 && cal === 1'b1 && cmp_rst === 1'b0) ? model_cmp : 1'bx;

    // ---- outputs on every clock edge ----
    bit    armed           = 1'b0;
    int    unknown_outputs = 0;
    int    samples         = 0;

    task automatic sample(input string moment);
        int n;
        n = unknown_bits({ready, cal, cmp_rst, trim});
        samples = samples + 1;
        if (n > 0) begin
            if (unknown_outputs < SHOWN)
                $display("unknown at %.1f us, %s: ready %b cal %b cmp_rst %b trim %b",
                         $realtime / 1000.0, moment, ready, cal, cmp_rst, trim);
            unknown_outputs = unknown_outputs + n;
        end
    endtask

    always @(posedge clk) if (armed) sample("rising edge");
    always @(negedge clk) if (armed) sample("falling edge");

    // ---- stimulus ----
    task automatic after_edges(input int n);
        repeat (n) @(posedge clk);
        #300;
    endtask

    // RST_N low from 300 ns after an edge; core_up known again after the
    // second edge that sees RST_N high
    task automatic reset_for(input int edges);
        rst_n           = 1'b0;
        core_up_unknown = 1'b1;
        after_edges(edges);
        rst_n = 1'b1;
        after_edges(RELEASE);
        core_up_unknown = 1'b0;
    endtask

    task automatic short_reset();
        rst_n           = 1'b0;
        core_up_unknown = 1'b1;
        #400;
        rst_n = 1'b1;
        after_edges(RELEASE);
        core_up_unknown = 1'b0;
    endtask

    task automatic wait_ready(input string run);
        int n;
        n = 0;
        while (ready !== 1'b1 && n < TIMEOUT) begin
            @(posedge clk);
            #1;
            n = n + 1;
        end
        if (ready !== 1'b1) $fatal(1, "reset_tb: no READY within %0d cycles (%s)", TIMEOUT, run);
        after_edges(HOLD);
        $display("run   %s: READY, code %0d", run, trim);
    endtask

    task automatic wait_cal(input int edges);
        int n;
        n = 0;
        while (cal !== 1'b1 && n < TIMEOUT) begin
            @(posedge clk);
            #1;
            n = n + 1;
        end
        if (cal !== 1'b1) $fatal(1, "reset_tb: no CAL within %0d cycles", TIMEOUT);
        if (edges > 0) after_edges(edges);
        else           #299;
    endtask

    // ---- runs ----
    initial begin
        core_up_unknown = 1'b1;
        cmp_open        = 1'b0;
        vdd             = 0.0;
        temp            = 27.0;
        vos             = 1.03e-3;

        // supply ramp under an unknown RST_N, then reset from the unknown state
        after_edges(2);
        #3;
        repeat (1000) begin
            #10;
            vdd = vdd + 1.2 / 1000.0;
        end
        vdd = 1.2;
        after_edges(1);
        if (unknown_bits({ready, cal, cmp_rst, trim}) != 9)
            $fatal(1, "reset_tb: outputs known before the first reset (ready %b cal %b cmp_rst %b trim %b)",
                   ready, cal, cmp_rst, trim);
        rst_n = 1'b0;
        #0.001;
        armed = 1'b1;
        sample("as RST_N falls");
        core_up_unknown = 1'b1;
        after_edges(3);
        rst_n = 1'b1;
        after_edges(RELEASE);
        core_up_unknown = 1'b0;
        wait_ready("from the unknown state");

        // reset mid-CAL, in a decision cycle
        reset_for(3);
        wait_cal(2 * BIT_CYCLES + N_RST);
        reset_for(2);
        wait_ready("reset in a decision cycle");

        // short resets mid-settle and in CAL's first comparator reset
        reset_for(1);
        after_edges(SYNC + N_SETTLE / 2);
        short_reset();
        wait_ready("short reset mid-settle");
        reset_for(1);
        wait_cal(0);
        short_reset();
        wait_ready("short reset in CAL's first cycle");

        // short reset after READY
        short_reset();
        wait_ready("short reset after READY");

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
