// =============================================================================
// sar_tb.sv -- self-checking bench of the SAR logic around the model
// =============================================================================

`timescale 1ns/1ps

module sar_tb;

    import sar_reference::*;

    localparam real PERIOD     = 1000.0;     // ns, 1 MHz
    localparam real FIRST_EDGE = 500.0;      // ns
    localparam real GUARD      = 50.0;       // ns kept clear of every clock edge
    localparam int  HOLD       = 20;         // cycles watched after READY
    localparam int  TIMEOUT    = 400;        // cycles from a run's start to READY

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
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2.0);
            clk = 1'b0;
            #(PERIOD / 2.0);
        end
    end

    // ---- checks ----
    int checks   = 0;
    int failures = 0;

    task automatic check(input bit passed, input string what);
        checks = checks + 1;
        if (!passed) begin
            failures = failures + 1;
            $display("FAIL  %s", what);
        end
    endtask

    function automatic real edge_time(input int index);
        return FIRST_EDGE + PERIOD * index;
    endfunction

    function automatic string time_us(input real t);
        string text;
        if (t < 0.0) text = "never";
        else         text = $sformatf("%.3f us", t / 1000.0);
        return text;
    endfunction

    // ---- stimulus kept clear of the clock edges ----
    // The bench's own record of which edge saw core_up needs RST_N and core_up
    // steady at each edge, as the logic's flops have them.
    function automatic real from_edge(input real t);
        real phase;
        phase = t - FIRST_EDGE - PERIOD * $floor((t - FIRST_EDGE) / PERIOD);
        return (phase < PERIOD - phase) ? phase : PERIOD - phase;
    endfunction

    always @(rst_n or core_up) begin
        if ($realtime > 0.0 && from_edge($realtime) < GUARD)
            check(1'b0, $sformatf("stimulus: RST_N or core_up changed %.0f ns from a clock edge at %.3f us",
                                  from_edge($realtime), $realtime / 1000.0));
    end

    // ---- reference: the edge that first sees core_up ----
    int edge_index = -1;     // index of the last rising edge
    int released   = 0;      // rising edges since RST_N rose
    int seen_edge  = -1;     // edge whose sample of core_up first read high
    int restarts   = 0;      // settle counts that core_up's fall restarted
    int kept       = 0;      // trim bits the comparator kept so far
    int decisions  = 0;      // decision edges of this calibration

    always @(negedge rst_n) begin
        released  = 0;
        seen_edge = -1;
    end

    always @(posedge clk) begin
        edge_index = edge_index + 1;
        if (rst_n !== 1'b1) begin
            released  = 0;
            seen_edge = -1;
        end else begin
            released = released + 1;
            if (released > RELEASE) begin
                if (core_up === 1'b1) begin
                    if (seen_edge < 0) begin
                        seen_edge = edge_index;
                        kept      = 0;
                        decisions = 0;
                    end
                end else if (seen_edge >= 0 && edge_index - seen_edge <= N_SETTLE) begin
                    // the sequencer sees the fall SYNC edges later, still in SETTLE
                    seen_edge = -1;
                    restarts  = restarts + 1;
                end
            end
        end
    end

    function automatic int cycle_now();
        return (seen_edge < 0) ? -1 : edge_index - seen_edge;
    endfunction

    // ---- per-run record ----
    string run_name;
    bit    watching = 1'b0;
    int    ready_bad,   cal_bad,   cmp_rst_bad,   trim_bad;
    string ready_first, cal_first, cmp_rst_first, trim_first;
    real   ready_rise, cal_rise, cal_fall;

    task automatic begin_run(input string name);
        run_name      = name;
        kept          = 0;
        decisions     = 0;
        ready_bad     = 0;
        cal_bad       = 0;
        cmp_rst_bad   = 0;
        trim_bad      = 0;
        ready_first   = "";
        cal_first     = "";
        cmp_rst_first = "";
        trim_first    = "";
        ready_rise    = -1.0;
        cal_rise      = -1.0;
        cal_fall      = -1.0;
        watching      = 1'b1;
    endtask

    always @(posedge ready) if (watching) ready_rise = $realtime;
    always @(posedge cal)   if (watching) cal_rise   = $realtime;
    always @(negedge cal)   if (watching) cal_fall   = $realtime;

    function automatic string at_cycle(input int cycle);
        string where;
        if (cycle < 0) where = $sformatf("at %.1f us, before core_up was seen", $realtime / 1000.0);
        else           where = $sformatf("at %.1f us, cycle %0d after core_up was seen",
                                         $realtime / 1000.0, cycle);
        return where;
    endfunction

    // ---- outputs against the schedule, mid-cycle ----
    always @(negedge clk) begin
        int cycle, trial, expected_trim;
        if (watching) begin
            cycle = cycle_now();
            if (ready !== ready_expected(cycle)) begin
                if (ready_bad == 0) ready_first = $sformatf("%s: expected %0d, seen %b",
                                                            at_cycle(cycle), ready_expected(cycle), ready);
                ready_bad = ready_bad + 1;
            end
            if (cal !== cal_expected(cycle)) begin
                if (cal_bad == 0) cal_first = $sformatf("%s: expected %0d, seen %b",
                                                        at_cycle(cycle), cal_expected(cycle), cal);
                cal_bad = cal_bad + 1;
            end
            if (cmp_rst !== cmp_rst_expected(cycle)) begin
                if (cmp_rst_bad == 0) cmp_rst_first = $sformatf("%s: expected %0d, seen %b",
                                                                at_cycle(cycle), cmp_rst_expected(cycle), cmp_rst);
                cmp_rst_bad = cmp_rst_bad + 1;
            end
            // before CAL mid-scale; in CAL the bits decided and the trial bit; then the code
            trial = trial_bit(cycle);
            if (cycle < CAL_START)  expected_trim = MID_CODE;
            else if (trial >= 0)    expected_trim = kept | (1 << trial);
            else                    expected_trim = kept;
            if (trim !== 6'(expected_trim)) begin
                if (trim_bad == 0) trim_first = $sformatf("%s: expected %0d, seen %0d",
                                                          at_cycle(cycle), expected_trim, trim);
                trim_bad = trim_bad + 1;
            end
            // the edge that closes this cycle keeps the trial bit when CMP is high
            if (decision_cycle(cycle)) begin
                if (cmp === 1'b1) kept = kept | (1 << trial);
                decisions = decisions + 1;
            end
        end
    end

    // ---- end of a run: schedule, edges, code ----
    // Returns the code found; the edges are those of the last calibration.
    task automatic end_run(output int code);
        int first;
        watching = 1'b0;
        first    = seen_edge;
        code     = trim;
        check(ready_bad == 0, $sformatf("%s: READY off the schedule in %0d cycle(s), first %s",
                                        run_name, ready_bad, ready_first));
        check(cal_bad == 0, $sformatf("%s: CAL off the schedule in %0d cycle(s), first %s",
                                      run_name, cal_bad, cal_first));
        check(cmp_rst_bad == 0, $sformatf("%s: CMP_RST off the schedule in %0d cycle(s), first %s",
                                          run_name, cmp_rst_bad, cmp_rst_first));
        check(trim_bad == 0, $sformatf("%s: trim off the SAR's trials in %0d cycle(s), first %s",
                                       run_name, trim_bad, trim_first));
        if (first < 0) begin
            check(1'b0, $sformatf("%s: core_up never seen", run_name));
        end else begin
            check(ready_rise == edge_time(first + READY_AT),
                  $sformatf("%s: READY rose %s, expected at %s (%0d cycles after core_up was seen)",
                            run_name, time_us(ready_rise), time_us(edge_time(first + READY_AT)), READY_AT));
            check(cal_rise == edge_time(first + CAL_START),
                  $sformatf("%s: CAL rose %s, expected at %s",
                            run_name, time_us(cal_rise), time_us(edge_time(first + CAL_START))));
            check(cal_fall == edge_time(first + CAL_END),
                  $sformatf("%s: CAL fell %s, expected at %s (the sixth decision)",
                            run_name, time_us(cal_fall), time_us(edge_time(first + CAL_END))));
        end
        check(decisions == N_BITS, $sformatf("%s: %0d decisions in the last calibration, expected %0d",
                                             run_name, decisions, N_BITS));
        check(code == kept, $sformatf("%s: code %0d, expected %0d from the comparator's decisions",
                                      run_name, code, kept));
        $display("case  %s: code %0d", run_name, code);
    endtask

    // ---- code against the ideal code from the model's parameters ----
    int inside_low = 0, inside_high = 0, beyond_low = 0, beyond_high = 0;

    task automatic check_code(input int code);
        int ideal, end_of_range;
        ideal = ideal_code(vos, u_pair.u_model.v_cal, u_pair.u_model.v_lsb, u_pair.u_model.w0, u_pair.u_model.w1,
                           u_pair.u_model.w2, u_pair.u_model.w3, u_pair.u_model.w4, u_pair.u_model.w5);
        end_of_range = end_code(vos, u_pair.u_model.v_cal, u_pair.u_model.v_lsb, u_pair.u_model.w0, u_pair.u_model.w1,
                                u_pair.u_model.w2, u_pair.u_model.w3, u_pair.u_model.w4, u_pair.u_model.w5);
        if (ideal < 0 || end_of_range < -1) begin
            check(1'b0, $sformatf("%s: the model's parameters give no ideal code", run_name));
        end else if (end_of_range >= 0) begin
            if (end_of_range == 0) beyond_low  = beyond_low + 1;
            else                   beyond_high = beyond_high + 1;
            check(code == end_of_range, $sformatf("%s: beyond the trim range: code %0d, expected %0d",
                                                  run_name, code, end_of_range));
        end else begin
            if (ideal < MID_CODE) inside_low  = inside_low + 1;
            else                  inside_high = inside_high + 1;
            check(code >= ideal - 1 && code <= ideal + 1,
                  $sformatf("%s: code %0d, ideal %0d, more than 1 LSB apart", run_name, code, ideal));
        end
    endtask

    // ---- stimulus ----
    task automatic after_edges(input int n);
        repeat (n) @(posedge clk);
        #300;
    endtask

    task automatic wait_cycle(input int cycle);
        int n;
        n = 0;
        do begin
            @(posedge clk);
            #1;
            n = n + 1;
        end while (cycle_now() != cycle && n < TIMEOUT);
        if (cycle_now() != cycle)
            check(1'b0, $sformatf("%s: cycle %0d after core_up not reached in %0d cycles",
                                  run_name, cycle, TIMEOUT));
        #299;
    endtask

    task automatic wait_ready(input int limit);
        int n;
        n = 0;
        while (ready !== 1'b1 && n < limit) begin
            @(posedge clk);
            n = n + 1;
        end
        if (ready !== 1'b1)
            check(1'b0, $sformatf("%s: no READY within %0d cycles", run_name, limit));
        after_edges(HOLD);
    endtask

    // RST_N low between two edges; the outputs take their reset values at once
    task automatic pulse_reset(input real low_ns, input string where);
        rst_n = 1'b0;
        #0.001;
        check(ready === 1'b0 && cal === 1'b0 && cmp_rst === 1'b1 && trim === 6'(MID_CODE),
              $sformatf("%s: RST_N fell %s; outputs ready %b cal %b cmp_rst %b trim %0d, expected 0 0 1 32",
                        run_name, where, ready, cal, cmp_rst, trim));
        #(low_ns - 0.001);
        rst_n = 1'b1;
    endtask

    // supply off and RST_N low, then a 10 us ramp; RST_N released after it
    task automatic power_up(input real offset);
        rst_n = 1'b0;
        vdd   = 0.0;
        vos   = offset;
        after_edges(3);
        // the supply moves 3 ns off the model's 10 ns steps
        #3;
        repeat (1000) begin
            #10;
            vdd = vdd + 1.2 / 1000.0;
        end
        vdd = 1.2;
        after_edges(1);
        rst_n = 1'b1;
    endtask

    // ---- cases ----
    real offsets_mv [0:18] = '{0.0, 0.05, -0.05, 0.29, -0.29, 1.03, -1.03, 2.5, -2.5,
                               4.37, -4.37, 5.8, -5.8, 6.4, -6.2, 10.0, -10.0, 50.0, -50.0};

    int code, code_first;

    initial begin
        rst_n = 1'b0;
        vdd   = 0.0;
        temp  = 27.0;
        vos   = 0.0;

        // op1's offset across and beyond the trim range
        foreach (offsets_mv[i]) begin
            begin_run($sformatf("offset %+.3f mV", offsets_mv[i]));
            power_up(offsets_mv[i] * 1.0e-3);
            wait_ready(TIMEOUT);
            end_run(code);
            check_code(code);
        end
        check(inside_low > 0 && inside_high > 0 && beyond_low > 0 && beyond_high > 0,
              $sformatf("offsets: %0d and %0d inside the range below and above mid-code, %0d and %0d beyond it; each needs one",
                        inside_low, inside_high, beyond_low, beyond_high));

        // RST_N pulsed at each step of the sequence
        begin_run("reset while core_up is low");
        power_up(1.03e-3);
        after_edges(10);
        check(seen_edge < 0 && core_up === 1'b0,
              $sformatf("%s: core_up already seen 10 cycles after release", run_name));
        pulse_reset(2300.0, "while core_up is low");
        wait_ready(TIMEOUT);
        end_run(code_first);
        check_code(code_first);

        begin_run("reset after READY");
        pulse_reset(3300.0, "after READY");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: recalibration found code %0d, the first %0d",
                                            run_name, code, code_first));

        begin_run("reset mid-settle");
        pulse_reset(2300.0, "after READY");
        wait_cycle(15);
        pulse_reset(2300.0, "mid-settle");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        begin_run("reset in a decision cycle");
        pulse_reset(300.0, "after READY");
        wait_cycle(CAL_START + 2 * BIT_CYCLES + N_RST);
        pulse_reset(2300.0, "in a decision cycle");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        begin_run("reset in a comparator reset cycle");
        pulse_reset(300.0, "after READY");
        wait_cycle(CAL_START + 4 * BIT_CYCLES);
        pulse_reset(300.0, "in a comparator reset cycle");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        begin_run("reset in the last decision cycle");
        pulse_reset(300.0, "after READY");
        wait_cycle(CAL_END - 1);
        pulse_reset(1300.0, "in the last decision cycle");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        begin_run("reset while VREF resettles");
        pulse_reset(300.0, "after READY");
        wait_cycle(CAL_END + N_RESETTLE / 2);
        pulse_reset(2300.0, "while VREF resettles");
        wait_ready(TIMEOUT);
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        // core_up falls mid-settle: the settle count starts over
        begin_run("core_up falls mid-settle");
        pulse_reset(300.0, "after READY");
        wait_cycle(12);
        restarts = 0;
        #3 vdd = 1.0;
        after_edges(3);
        #3 vdd = 1.2;
        wait_ready(TIMEOUT);
        check(restarts == 1, $sformatf("%s: core_up's fall seen in SETTLE %0d times, expected once",
                                       run_name, restarts));
        end_run(code);
        check(code == code_first, $sformatf("%s: code %0d, the first %0d", run_name, code, code_first));

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
