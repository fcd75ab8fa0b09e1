// =============================================================================
// sequencer.sv: training sequence, code selection and time-outs
// =============================================================================
module sequencer #(
    parameter int ACQUIRE_CYCLES  = 3125,
    parameter int RECALL_CYCLES   = 3125,
    parameter int SETTLE_CYCLES   = 300,
    parameter int ADAPT_CYCLES    = 4096,
    parameter int FINAL_CYCLES    = 1600,
    parameter int CHECK_CYCLES    = 3125,
    parameter int WATCHDOG_CYCLES = 78125
) (
    input  logic        clk,
    input  logic        rst,

    input  logic        mode_change,
    input  logic        restart,
    input  logic [2:0]  preset_delay,
    input  logic [23:0] preset_taps,
    input  logic        stored_valid,
    input  logic [2:0]  stored_delay,
    input  logic [23:0] stored_taps,
    input  logic [5:0]  stored_threshold,

    input  logic [23:0] taps,
    input  logic [5:0]  threshold,
    input  logic        margin_done,
    input  logic [5:0]  margin,
    input  logic        synced,

    output logic [2:0]  delay_code,
    output logic        load,
    output logic [23:0] load_taps,
    output logic [5:0]  load_threshold,
    output logic        taps_on,
    output logic        threshold_on,
    output logic        fine,
    output logic        margin_start,
    output logic        cdr_clear,
    output logic        offset_on,
    output logic        capture,
    output logic        restore,
    output logic        checker_on,
    output logic        checker_clear,
    output logic        store,
    output logic        locked,
    output logic        timeout,
    output logic        busy,
    output logic [3:0]  state_code
);

    typedef enum logic [3:0] {
        START   = 4'd0,
        ACQUIRE = 4'd1,
        SETTLE  = 4'd2,
        ADAPT   = 4'd3,
        MARGIN  = 4'd4,
        SELECT  = 4'd5,
        FINAL   = 4'd6,
        RECALL  = 4'd7,
        CHECK   = 4'd8,
        LOCKED  = 4'd9,
        TIMEOUT = 4'd10
    } state_t;

    state_t      state;
    logic [15:0] timer;
    logic [16:0] watchdog;
    logic        recall_next;

    logic [5:0]  best_margin;
    logic [2:0]  best_delay;
    logic [23:0] best_taps;
    logic [5:0]  best_threshold;

    assign state_code = state;
    assign locked     = state == LOCKED;
    assign timeout    = state == TIMEOUT;
    assign busy       = !(locked || timeout);

    // -------------------------------------------------------------------------
    // Loop controls
    // -------------------------------------------------------------------------
    // Acquisition runs its first half as a plain Mueller-Muller loop, see
    // mm_cdr.
    always_comb begin
        taps_on      = 1'b0;
        threshold_on = 1'b1;
        fine         = 1'b1;
        checker_on   = 1'b0;
        offset_on    = 1'b1;
        case (state)
            ACQUIRE: begin
                fine      = 1'b0;
                offset_on = timer >= 16'(ACQUIRE_CYCLES / 2);
            end
            RECALL: offset_on = timer >= 16'(RECALL_CYCLES / 2);
            SETTLE: fine = 1'b0;
            ADAPT: begin
                taps_on = 1'b1;
                fine    = timer >= 16'(ADAPT_CYCLES / 2);
            end
            FINAL:  taps_on = 1'b1;
            CHECK:  checker_on = 1'b1;
            LOCKED: checker_on = 1'b1;
            default: ;
        endcase
    end

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            state          <= START;
            timer          <= '0;
            watchdog       <= '0;
            recall_next    <= 1'b0;
            delay_code     <= '0;
            load           <= 1'b0;
            load_taps      <= '0;
            load_threshold <= '0;
            margin_start   <= 1'b0;
            cdr_clear      <= 1'b0;
            capture        <= 1'b0;
            restore        <= 1'b0;
            checker_clear  <= 1'b0;
            store          <= 1'b0;
            best_margin    <= '0;
            best_delay     <= '0;
            best_taps      <= '0;
            best_threshold <= '0;
        end else begin
            load          <= 1'b0;
            margin_start  <= 1'b0;
            cdr_clear     <= 1'b0;
            capture       <= 1'b0;
            restore       <= 1'b0;
            checker_clear <= 1'b0;
            store         <= 1'b0;
            timer         <= timer + 16'd1;

            if (state != LOCKED && state != TIMEOUT)
                watchdog <= watchdog + 17'd1;

            if (mode_change || restart) begin
                state       <= START;
                watchdog    <= '0;
                recall_next <= mode_change;
            end else if (busy && watchdog == 17'(WATCHDOG_CYCLES - 1)) begin
                state <= TIMEOUT;
            end else begin
                case (state)
                    START: begin
                        cdr_clear     <= 1'b1;
                        checker_clear <= 1'b1;
                        load          <= 1'b1;
                        timer         <= '0;
                        recall_next   <= 1'b0;
                        if (recall_next && stored_valid) begin
                            state          <= RECALL;
                            delay_code     <= stored_delay;
                            load_taps      <= stored_taps;
                            load_threshold <= stored_threshold;
                        end else begin
                            state          <= ACQUIRE;
                            delay_code     <= preset_delay;
                            load_taps      <= preset_taps;
                            load_threshold <= '0;
                        end
                    end

                    ACQUIRE:
                        if (timer == 16'(ACQUIRE_CYCLES - 1)) begin
                            state          <= SETTLE;
                            timer          <= '0;
                            delay_code     <= '0;
                            load           <= 1'b1;
                            load_taps      <= preset_taps;
                            load_threshold <= threshold;
                            capture        <= 1'b1;
                        end

                    SETTLE:
                        if (timer == 16'(SETTLE_CYCLES - 1)) begin
                            state <= ADAPT;
                            timer <= '0;
                        end

                    ADAPT:
                        if (timer == 16'(ADAPT_CYCLES - 1)) begin
                            state        <= MARGIN;
                            timer        <= '0;
                            margin_start <= 1'b1;
                        end

                    // Ties keep the earlier code, so the first code is
                    // always taken.
                    MARGIN:
                        if (margin_done) begin
                            timer <= '0;
                            if (delay_code == 3'd0 || margin > best_margin) begin
                                best_margin    <= margin;
                                best_delay     <= delay_code;
                                best_taps      <= taps;
                                best_threshold <= threshold;
                            end
                            if (delay_code == 3'd7) begin
                                state <= SELECT;
                            end else begin
                                state          <= SETTLE;
                                delay_code     <= delay_code + 3'd1;
                                load           <= 1'b1;
                                load_taps      <= preset_taps;
                                load_threshold <= threshold;
                                restore        <= 1'b1;
                            end
                        end

                    SELECT: begin
                        state          <= FINAL;
                        restore        <= 1'b1;
                        timer          <= '0;
                        delay_code     <= best_delay;
                        load           <= 1'b1;
                        load_taps      <= best_taps;
                        load_threshold <= best_threshold;
                    end

                    FINAL:
                        if (timer == 16'(FINAL_CYCLES - 1)) begin
                            state         <= CHECK;
                            timer         <= '0;
                            checker_clear <= 1'b1;
                        end

                    RECALL:
                        if (timer == 16'(RECALL_CYCLES - 1)) begin
                            state         <= CHECK;
                            timer         <= '0;
                            checker_clear <= 1'b1;
                        end

                    CHECK:
                        if (synced) begin
                            state <= LOCKED;
                            store <= 1'b1;
                        end else if (timer == 16'(CHECK_CYCLES - 1)) begin
                            state <= START;
                        end

                    default: ;
                endcase
            end
        end

endmodule
