// =============================================================================
// records_tb.sv -- long model records: trim, offsets, mismatch
// =============================================================================
// One CSV row a case to +out=; model/records.py makes the figures.

`timescale 1ns/1ps

module records_tb;

    // ---- fixed values ----
    localparam int  SEED       = 20261226;    // mismatch draw, fixed
    localparam real SIGMA_VOS  = 0.7e-3;      // op1's offset sigma, V
    localparam real SIGMA_SPAN = 8.0;         // offsets: +-8 sigma
    localparam real READY_WAIT = 2_000_000;   // ns after the ramp's end

    // ---- settings ----
    string      record    = "";
    string      out       = "";
    real        vdd_final = 1.2;
    real        temp_c    = 27.0;
    int         steps     = 161;
    int         samples   = 1000;

    // ---- the SAR logic and the model ----
    real        vdd;
    real        temp;
    real        vos;
    real        vref;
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

    // ---- one power-up ----
    // As in wetgap_system.sv: a 10 us ramp from a whole microsecond, RST_N
    // released 0.25 us after it. READY's time counts from the ramp's end.
    task automatic power_up(input  real        offset,
                            output logic       got_ready,
                            output logic [5:0] code,
                            output real        t_ready_us,
                            output real        vref_ready);
        real  ramp_end;
        logic seen;

        // supply off
        rst_n = 1'b0;
        vdd   = 0.0;
        vos   = offset;
        #(2000 - $time % 1000);

        // ramp, reset release
        repeat (1000) begin
            #10;
            vdd = vdd + vdd_final / 1000.0;
        end
        vdd      = vdd_final;
        ramp_end = $realtime;
        #250;
        rst_n    = 1'b1;

        // READY, or the wait's end
        seen = 1'b0;
        fork
            begin
                wait (ready === 1'b1);
                seen = 1'b1;
            end
            #(READY_WAIT);
        join_any
        disable fork;
        got_ready  = seen;
        code       = trim;
        t_ready_us = ($realtime - ramp_end) / 1000.0;
        vref_ready = vref;
    endtask

    // ---- records ----
    int         fd;
    int         seed;
    int         k;
    int         t_index;
    logic       got_ready;
    logic [5:0] code;
    real        offset;
    real        t_ready_us;
    real        vref_ready;
    real        vref_final;
    real        vref_plain;
    real        temps [3] = '{-40.0, 27.0, 125.0};

    task automatic row_of_power_up(input string head);
        if (got_ready)
            $fdisplay(fd, "%s,1,%0d,%.6f,%.9e,%.9e,%.9e", head, code, t_ready_us,
                      vref_ready, vref_final, vref_plain);
        else
            $fdisplay(fd, "%s,0,%0d,,,%.9e,%.9e", head, code, vref_final, vref_plain);
    endtask

    initial begin
        void'($value$plusargs("record=%s", record));
        void'($value$plusargs("out=%s", out));
        void'($value$plusargs("vdd=%f", vdd_final));
        void'($value$plusargs("temp_c=%f", temp_c));
        void'($value$plusargs("steps=%d", steps));
        void'($value$plusargs("samples=%d", samples));
        rst_n = 1'b0;
        vdd   = 0.0;
        vos   = 0.0;
        temp  = temp_c;
        if (out == "") begin
            $display("Error: records_tb: no +out=");
            $fatal(1);
        end
        fd = $fopen(out, "w");
        if (fd == 0) begin
            $display("Error: records_tb: cannot write %s", out);
            $fatal(1);
        end
        // the model reads its parameters at time zero
        #1;

        // Icarus 13 ran every record as the first item of a string case: if, not case
        // trim: static VREF, CAL low, op1's offset zero
        if (record == "trim") begin
            $fdisplay(fd, "temp_c,code,vref_v");
            for (t_index = 0; t_index < 3; t_index++)
                for (k = 0; k < 64; k++)
                    $fdisplay(fd, "%.1f,%0d,%.9e", temps[t_index], k,
                              u_pair.u_model.vref_static(temps[t_index], vdd_final, 6'(k), 0.0));
        end

        // offsets: -8 to +8 sigma; the final VREF is the static value at the code found
        else if (record == "offsets") begin
            if (steps < 2) begin
                $display("Error: records_tb: +steps=%0d, at least 2", steps);
                $fatal(1);
            end
            $fdisplay(fd, "sigmas,vos_v,ready,code,t_ready_us,vref_ready_v,vref_final_v,vref_code32_v");
            for (k = 0; k < steps; k++) begin
                offset = SIGMA_VOS * SIGMA_SPAN * (2.0 * k / (steps - 1) - 1.0);
                power_up(offset, got_ready, code, t_ready_us, vref_ready);
                vref_final = u_pair.u_model.vref_static(temp_c, vdd_final, code, offset);
                vref_plain = u_pair.u_model.vref_static(temp_c, vdd_final, 6'd32, offset);
                row_of_power_up($sformatf("%.4f,%.9e", offset / SIGMA_VOS, offset));
            end
        end

        // mismatch: $dist_normal draws integers, so the offset in nV
        else if (record == "mismatch") begin
            if (samples < 2) begin
                $display("Error: records_tb: +samples=%0d, at least 2", samples);
                $fatal(1);
            end
            seed = SEED;
            $fdisplay(fd, "sample,vos_v,ready,code,t_ready_us,vref_ready_v,vref_final_v,vref_code32_v");
            for (k = 0; k < samples; k++) begin
                offset = $dist_normal(seed, 0, int'(SIGMA_VOS * 1.0e9)) * 1.0e-9;
                power_up(offset, got_ready, code, t_ready_us, vref_ready);
                vref_final = u_pair.u_model.vref_static(temp_c, vdd_final, code, offset);
                vref_plain = u_pair.u_model.vref_static(temp_c, vdd_final, 6'd32, offset);
                row_of_power_up($sformatf("%0d,%.9e", k, offset));
            end
        end

        else begin
            $display("Error: records_tb: +record=%s, not trim, offsets or mismatch", record);
            $fatal(1);
        end
        $fclose(fd);
        $display("records_tb: %s written", out);
        $finish;
    end

endmodule
