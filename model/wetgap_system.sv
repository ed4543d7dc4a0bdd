// =============================================================================
// wetgap_system.sv -- the SAR logic around the real-number model
// =============================================================================
// Runs one power-up at +temp_c=, +vdd=, +vos= (op1's offset): a 10 us supply
// ramp, RST_N released at 10.25 us, a 1 MHz clock. It prints the code found and
// READY's time, then holds the code and prints VREF at -40, 27 and 125 C.

`timescale 1ns/1ps

module wetgap_system;

    real        vdd_final = 1.2;
    real        temp_c    = 27.0;
    real        vos       = 0.0;
    real        vdd;
    real        temp;
    real        vref;
    real        t_ready;
    real        vref_ready;
    logic       clk;
    logic       rst_n;
    logic       ready;
    logic       cal;
    logic       cmp_rst;
    logic       cmp;
    logic       core_up;
    logic [5:0] trim;

    wetgap_pair u_pair (
        .clk     (clk),
        .rst_n   (rst_n),
        .vdd     (vdd),
        .temp_c  (temp),
        .vos_op1 (vos),
        .ready   (ready),
        .cal     (cal),
        .cmp_rst (cmp_rst),
        .cmp     (cmp),
        .core_up (core_up),
        .trim    (trim),
        .vref    (vref)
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

    // ---- supply ramp, 0 to vdd in 10 us ----
    initial begin
        void'($value$plusargs("vdd=%f", vdd_final));
        void'($value$plusargs("temp_c=%f", temp_c));
        void'($value$plusargs("vos=%f", vos));
        temp = temp_c;
        vdd  = 0.0;
        repeat (1000) begin
            #10;
            vdd = vdd + vdd_final / 1000.0;
        end
        vdd = vdd_final;
    end

    // ---- reset, released between clock edges ----
    initial begin
        rst_n = 1'b0;
        #10250;
        rst_n = 1'b1;
    end

    // ---- power-up, then the three temperatures ----
    task automatic settle_at(input real t_c, output real v);
        temp = t_c;
        #(400_000);
        v = vref;
    endtask

    real vref_cold, vref_room, vref_hot;

    initial begin
        fork
            begin
                wait (ready === 1'b1);
                t_ready    = $realtime;
                vref_ready = vref;
            end
            begin
                #(2_000_000);
                $display("Error: wetgap_system: no READY within 2 ms");
                $fatal(1);
            end
        join_any
        disable fork;
        #(400_000);
        $display("model_code = %0d", trim);
        $display("model_t_ready_us = %.4f", (t_ready - 10_000.0) / 1000.0);
        $display("model_vref_ready = %.7f", vref_ready);
        $display("model_vref_final = %.7f", vref);
        settle_at(-40.0, vref_cold);
        settle_at(27.0, vref_room);
        settle_at(125.0, vref_hot);
        $display("model_vref_m40 = %.7f", vref_cold);
        $display("model_vref_27 = %.7f", vref_room);
        $display("model_vref_125 = %.7f", vref_hot);
        $finish;
    end

endmodule
