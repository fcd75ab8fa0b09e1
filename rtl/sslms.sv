// =============================================================================
// sslms.sv: sign-sign LMS of taps 1 to 4 and threshold, margin search
// =============================================================================
module sslms #(
    parameter int TAP_FRACTION      = 8,
    parameter int THRESHOLD_FRACTION = 8,
    parameter int COARSE_SHIFT      = 3,
    parameter int FINE_SHIFT        = 1,
    parameter int RELOCK_CYCLES     = 96,
    parameter int MEASURE_CYCLES    = 160,
    parameter int GUARD_CYCLES      = 8
) (
    input  logic        clk,
    input  logic        rst,
    input  logic [63:0] data,
    input  logic [7:0]  err,
    input  logic [2:0]  delay_code,
    input  logic        load,
    input  logic [23:0] load_taps,
    input  logic [5:0]  load_threshold,
    input  logic        taps_on,
    input  logic        threshold_on,
    input  logic        fine,
    input  logic        margin_start,
    output logic        margin_busy,
    output logic        margin_done,
    output logic [5:0]  margin,
    output logic        votes_off,
    output logic [23:0] taps,
    output logic [5:0]  threshold,
    output logic [5:0]  adapted_threshold
);

    // -------------------------------------------------------------------------
    // Tap references
    // -------------------------------------------------------------------------
    // Tap k sees the input k section delays late, and its pulse spreads over
    // about three UI. The sign of its input is estimated as the majority of
    // the decisions j - 1, j and j + 1 UI before the sample, with j the UI
    // nearest k section delays plus half a UI (section group delays of each
    // delay code at 1 GHz).
    function automatic logic [2:0] centre(input logic [2:0] code, input int tap);
        logic [11:0] row;
        case (code)
            3'd0:    row = {3'd3, 3'd2, 3'd2, 3'd1};
            3'd1,
            3'd2:    row = {3'd4, 3'd3, 3'd2, 3'd1};
            3'd3:    row = {3'd5, 3'd4, 3'd3, 3'd2};
            3'd4,
            3'd5:    row = {3'd6, 3'd5, 3'd3, 3'd2};
            default: row = {3'd7, 3'd5, 3'd4, 3'd2};
        endcase
        return row[3*(tap - 1) +: 3];
    endfunction

    // -------------------------------------------------------------------------
    // Gradients
    // -------------------------------------------------------------------------
    // Only UI 8m + 1 with d(k) = 1 carries an error sample: the error slicer
    // compares with the positive threshold alone. Each gradient is the count
    // of agreeing samples less the disagreeing ones.
    function automatic logic [3:0] ones(input logic [7:0] byte_in);
        logic [7:0] count;
        count = byte_in - ((byte_in >> 1) & 8'h55);
        count = (count & 8'h33) + ((count >> 2) & 8'h33);
        count = (count + (count >> 4)) & 8'h0f;
        return count[3:0];
    endfunction

    function automatic logic [7:0] lane_one(input logic [70:0] vector);
        return {vector[56], vector[48], vector[40], vector[32],
                vector[24], vector[16], vector[8],  vector[0]};
    endfunction

    logic [6:0]  tail;
    logic [70:0] bits;
    logic [70:0] majority;
    logic [7:0]  ones_sampled;
    logic [7:0]  reference [4];

    // bits[u + 7] is UI u of the word; majority[p] is the majority of bits
    // p - 1, p and p + 1.
    assign bits         = {data, tail};
    assign majority     = ((bits << 1) & bits) | (bits & (bits >> 1)) | ((bits << 1) & (bits >> 1));
    assign ones_sampled = lane_one(bits >> 8);

    for (genvar k = 0; k < 4; k++) begin : g_reference
        assign reference[k] = lane_one(majority >> (4'd8 - 4'(centre(delay_code, k + 1))));
    end

    logic signed [4:0] tap_gradient [4];
    logic signed [4:0] threshold_gradient;
    logic [3:0]        sampled;

    assign sampled            = ones(ones_sampled);
    assign threshold_gradient = 5'(2 * ones(ones_sampled & err)) - 5'(sampled);

    for (genvar k = 0; k < 4; k++) begin : g_gradient
        assign tap_gradient[k] = 5'(2 * ones(ones_sampled & ~(err ^ reference[k]))) - 5'(sampled);
    end

    // -------------------------------------------------------------------------
    // Margin search
    // -------------------------------------------------------------------------
    // Six steps from the top bit down. Each step first re-locks for
    // RELOCK_CYCLES with the adapted threshold, then holds the trial
    // threshold with the phase-detector votes stopped. The first
    // GUARD_CYCLES of each part carry samples taken under the other
    // threshold and are ignored.
    typedef enum logic [1:0] {IDLE, RELOCK, MEASURE} search_t;

    search_t     search;
    logic [7:0]  count;
    logic [2:0]  bit_index;
    logic [5:0]  result;
    logic        failed;
    logic [5:0]  trial;
    logic        guarded;
    logic        missed;

    assign trial   = result | (6'd1 << bit_index);
    assign guarded = count < 8'(GUARD_CYCLES);

    assign missed = |(ones_sampled & ~err);

    assign margin_busy = search != IDLE;
    assign votes_off   = (search == MEASURE) || (search == RELOCK && guarded);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            search      <= IDLE;
            count       <= '0;
            bit_index   <= '0;
            result      <= '0;
            failed      <= 1'b0;
            margin      <= '0;
            margin_done <= 1'b0;
        end else begin
            margin_done <= 1'b0;
            case (search)
                IDLE:
                    if (margin_start) begin
                        search    <= RELOCK;
                        count     <= '0;
                        bit_index <= 3'd5;
                        result    <= '0;
                    end
                RELOCK:
                    if (count == 8'(RELOCK_CYCLES - 1)) begin
                        search <= MEASURE;
                        count  <= '0;
                        failed <= 1'b0;
                    end else begin
                        count <= count + 8'd1;
                    end
                default: begin
                    if (!guarded && missed) failed <= 1'b1;
                    if (count == 8'(MEASURE_CYCLES - 1)) begin
                        count <= '0;
                        if (!(failed || (!guarded && missed))) result <= trial;
                        if (bit_index == 3'd0) begin
                            search      <= IDLE;
                            margin      <= (failed || (!guarded && missed)) ? result : trial;
                            margin_done <= 1'b1;
                        end else begin
                            search    <= RELOCK;
                            bit_index <= bit_index - 3'd1;
                        end
                    end else begin
                        count <= count + 8'd1;
                    end
                end
            endcase
        end

    // -------------------------------------------------------------------------
    // Accumulators
    // -------------------------------------------------------------------------
    localparam int TAP_WIDTH = 6 + TAP_FRACTION + 1;
    localparam int THR_WIDTH = 6 + THRESHOLD_FRACTION + 1;
    localparam int TAP_WIDE  = TAP_WIDTH + 2;
    localparam int THR_WIDE  = THR_WIDTH + 2;
    localparam logic signed [TAP_WIDTH-1:0] TAP_MAX = TAP_WIDTH'((32 << TAP_FRACTION) - 1);
    localparam logic signed [TAP_WIDTH-1:0] TAP_MIN = -TAP_WIDTH'(31 << TAP_FRACTION);
    localparam logic signed [THR_WIDTH-1:0] THR_MAX = THR_WIDTH'((64 << THRESHOLD_FRACTION) - 1);
    localparam logic signed [THR_WIDTH-1:0] THR_HALF = THR_WIDTH'(1 << (THRESHOLD_FRACTION - 1));

    logic signed [TAP_WIDTH-1:0] tap_sum [4];
    logic signed [THR_WIDTH-1:0] threshold_sum;
    logic                        tap_update;
    logic                        threshold_update;

    assign tap_update       = taps_on && !margin_busy;
    assign threshold_update = threshold_on && (!margin_busy || (search == RELOCK && !guarded));

    function automatic logic signed [TAP_WIDE-1:0] scaled(input logic signed [4:0] gradient,
                                                           input logic fine_step);
        logic signed [TAP_WIDE-1:0] wide;
        wide = TAP_WIDE'(gradient);
        return fine_step ? (wide <<< FINE_SHIFT) : (wide <<< COARSE_SHIFT);
    endfunction

    function automatic logic signed [TAP_WIDTH-1:0] clamp_tap(input logic signed [TAP_WIDE-1:0] value);
        if (value > TAP_WIDE'(TAP_MAX)) return TAP_MAX;
        if (value < TAP_WIDE'(TAP_MIN)) return TAP_MIN;
        return TAP_WIDTH'(value);
    endfunction

    function automatic logic signed [THR_WIDTH-1:0] clamp_threshold(input logic signed [THR_WIDE-1:0] value);
        if (value > THR_WIDE'(THR_MAX)) return THR_MAX;
        if (value < 0) return '0;
        return THR_WIDTH'(value);
    endfunction

    // Gradient stage
    // The gradients and their update controls are registered together, so
    // each word still updates under the controls of its own cycle, one cycle
    // later. A load drops the update of the word taken with it.
    logic signed [4:0] tap_step [4];
    logic signed [4:0] threshold_step;
    logic              tap_pending;
    logic              threshold_pending;
    logic              fine_pending;

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            tap_pending       <= 1'b0;
            threshold_pending <= 1'b0;
            fine_pending      <= 1'b0;
            threshold_step    <= '0;
            for (int k = 0; k < 4; k++) tap_step[k] <= '0;
        end else begin
            tap_pending       <= tap_update && !load;
            threshold_pending <= threshold_update && !load;
            fine_pending      <= fine;
            threshold_step    <= threshold_gradient;
            for (int k = 0; k < 4; k++) tap_step[k] <= tap_gradient[k];
        end

    // Accumulate
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            tail          <= '0;
            threshold_sum <= '0;
            for (int k = 0; k < 4; k++) tap_sum[k] <= '0;
        end else begin
            tail <= data[63:57];
            if (load) begin
                threshold_sum <= (THR_WIDTH'(load_threshold) <<< THRESHOLD_FRACTION) + THR_HALF;
                for (int k = 0; k < 4; k++)
                    tap_sum[k] <= TAP_WIDTH'($signed(load_taps[6*k +: 6])) <<< TAP_FRACTION;
            end else begin
                if (threshold_pending)
                    threshold_sum <= clamp_threshold(THR_WIDE'(threshold_sum) +
                        (THR_WIDE'(threshold_step) <<< (fine_pending ? FINE_SHIFT : COARSE_SHIFT)));
                // Tap weights move against the correlation of error and data.
                if (tap_pending)
                    for (int k = 0; k < 4; k++)
                        tap_sum[k] <= clamp_tap(TAP_WIDE'(tap_sum[k]) - scaled(tap_step[k], fine_pending));
            end
        end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------
    always_comb
        for (int k = 0; k < 4; k++)
            taps[6*k +: 6] = 6'(tap_sum[k] >>> TAP_FRACTION);

    assign adapted_threshold = 6'(threshold_sum >>> THRESHOLD_FRACTION);
    assign threshold         = (search == MEASURE) ? trial : adapted_threshold;

endmodule
