// =============================================================================
// wetgap_ctrl.sv -- power-up calibration sequencer and 6-bit SAR
// =============================================================================

module wetgap_ctrl #(
    parameter int N_SETTLE   = 30,
    parameter int N_RST      = 1,
    parameter int N_BIT      = 2,
    parameter int N_RESETTLE = 50
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       core_up,
    input  logic       cmp,
    output logic       ready,
    output logic       cal,
    output logic       cmp_rst,
    output logic [5:0] trim
);

    localparam int N_MAX = (N_SETTLE > N_RESETTLE)
                         ? ((N_SETTLE > N_RST + N_BIT) ? N_SETTLE : N_RST + N_BIT)
                         : ((N_RESETTLE > N_RST + N_BIT) ? N_RESETTLE : N_RST + N_BIT);
    localparam int CW = $clog2(N_MAX + 1);

    typedef enum logic [2:0] {
        S_RESET, S_WAIT, S_SETTLE, S_CAL, S_RESETTLE, S_READY
    } state_t;

    state_t        state;
    logic [CW-1:0] count;
    logic [2:0]    bit_index;
    logic [1:0]    reset_sync;
    logic [1:0]    up_sync;
    logic          reset_n;
    logic          up;

    // ---- reset: asynchronous assertion, synchronised release ----
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end
    assign reset_n = reset_sync[1];

    // ---- core-up flag from the start-up circuit ----
    // It is asynchronous to clk and can be slow near its threshold.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) up_sync <= 2'b00;
        else          up_sync <= {up_sync[0], core_up};
    end
    assign up = up_sync[1];

    // ---- sequencer ----
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= S_RESET;
            count     <= '0;
            bit_index <= 3'd5;
            ready     <= 1'b0;
            cal       <= 1'b0;
            cmp_rst   <= 1'b1;
            trim      <= 6'd32;
        end else begin
            case (state)
                S_RESET: begin
                    state <= S_WAIT;
                    count <= '0;
                end

                // SETTLE counts only while the core is up, so the search always
                // starts on a settled core whatever the ramp.
                S_WAIT: begin
                    count <= '0;
                    if (up) state <= S_SETTLE;
                end

                S_SETTLE: begin
                    if (!up) begin
                        state <= S_WAIT;
                        count <= '0;
                    end else if (count == CW'(N_SETTLE - 1)) begin
                        state     <= S_CAL;
                        count     <= '0;
                        bit_index <= 3'd5;
                        cal       <= 1'b1;
                        cmp_rst   <= 1'b1;
                        trim      <= 6'd32;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                // per bit: comparator reset for N_RST cycles, then N_BIT cycles to
                // decide; cmp is sampled on the edge that ends the bit
                S_CAL: begin
                    if (count == CW'(N_RST - 1)) cmp_rst <= 1'b0;
                    if (count == CW'(N_RST + N_BIT - 1)) begin
                        trim[bit_index] <= cmp;
                        count           <= '0;
                        cmp_rst         <= 1'b1;
                        if (bit_index == 3'd0) begin
                            state <= S_RESETTLE;
                            cal   <= 1'b0;
                        end else begin
                            trim[bit_index - 3'd1] <= 1'b1;
                            bit_index              <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                S_RESETTLE: begin
                    if (count == CW'(N_RESETTLE - 1)) begin
                        state <= S_READY;
                        ready <= 1'b1;
                    end else begin
                        count <= count + 1'b1;
                    end
                end

                S_READY: ;

                default: state <= S_RESET;
            endcase
        end
    end

endmodule
