// =============================================================================
// mm_cdr.sv: Mueller-Muller phase detector, loop filter, interpolator drive
// =============================================================================
module mm_cdr #(
    parameter int KP_SHIFT = 8,
    parameter int KI_SHIFT = 0
) (
    input  logic              clk,
    input  logic              rst,
    input  logic              clear,
    input  logic              votes_on,
    input  logic              offset_on,
    input  logic              capture,
    input  logic              restore,
    input  logic signed [7:0] vote_offset,
    input  logic [63:0]       data,
    input  logic [7:0]        err,
    output logic [5:0]        code,
    output logic              si,
    output logic              sq,
    output logic [15:0]       a,
    output logic signed [17:0] frequency
);

    // Fixed point: one interpolator code is 2^16. A vote weighs 64 before
    // the shifts, so KI_SHIFT = 0 gives 2^-10 code a cycle per vote.
    //
    // The offset is not balanced while the loop slips, so out of lock it
    // walks the integral path away. The sequencer therefore acquires with
    // the offset off, keeps the frequency found, and restores it at each
    // delay code.
    localparam int FRACTION = 16;
    localparam int ONE_CODE = 1 << FRACTION;

    // -------------------------------------------------------------------------
    // Phase detector
    // -------------------------------------------------------------------------
    // e(k) (d(k-1) - d(k+1)) on UI 8m + 1 where d(k) = 1 and the neighbours
    // differ; e(k) is +1 when the error slicer saw the input above threshold.
    // A positive sum means the samples are early. Each vote weighs 64, and
    // the offset added to every vote moves the lock point later.
    //
    // The sum of the eight offset votes is 64 (early - late) plus
    // (early + late) times the offset, from the two counts, which are
    // registered first. The vote count selects one multiple of the
    // registered offset.
    function automatic logic [3:0] ones(input logic [7:0] byte_in);
        logic [7:0] count;
        count = byte_in - ((byte_in >> 1) & 8'h55);
        count = (count & 8'h33) + ((count >> 2) & 8'h33);
        count = (count + (count >> 4)) & 8'h0f;
        return count[3:0];
    endfunction

    logic [7:0]         voting;
    logic [7:0]         early;
    logic [3:0]         early_count;
    logic [3:0]         late_count;
    logic [3:0]         vote_count;
    logic signed [11:0] difference;
    logic signed [11:0] offsets;
    logic signed [7:0]  bias;
    logic signed [11:0] multiple [9];
    logic signed [11:0] detector;

    always_comb
        for (int m = 0; m < 8; m++) begin
            voting[m] = data[8*m + 1] && (data[8*m] != data[8*m + 2]);
            early[m]  = err[m] ? data[8*m] : data[8*m + 2];
        end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            early_count <= '0;
            late_count  <= '0;
            vote_count  <= '0;
        end else if (votes_on) begin
            early_count <= ones(voting & early);
            late_count  <= ones(voting & ~early);
            vote_count  <= ones(voting);
        end else begin
            early_count <= '0;
            late_count  <= '0;
            vote_count  <= '0;
        end

    assign difference = 12'(signed'({1'b0, early_count}) - signed'({1'b0, late_count}));
    assign offsets    = multiple[vote_count];

    always_comb begin
        multiple[0] = '0;
        multiple[1] = 12'(bias);
        multiple[2] = 12'(bias) <<< 1;
        multiple[3] = 12'(bias) + (12'(bias) <<< 1);
        multiple[4] = 12'(bias) <<< 2;
        multiple[5] = 12'(bias) + (12'(bias) <<< 2);
        multiple[6] = multiple[3] <<< 1;
        multiple[7] = (12'(bias) <<< 3) - 12'(bias);
        multiple[8] = 12'(bias) <<< 3;
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            bias     <= '0;
            detector <= '0;
        end else begin
            bias     <= offset_on ? vote_offset : 8'sd0;
            detector <= (difference <<< 6) + offsets;
        end

    // -------------------------------------------------------------------------
    // Loop filter
    // -------------------------------------------------------------------------
    // The integral path and rate, the sum of frequency and proportional
    // step, are registered from the detector, and the phase accumulator adds
    // rate one cycle later. The limits are read from the whole codes above
    // the fraction.
    localparam logic signed [23:0] BACKLOG_MAX = 24'(2 * ONE_CODE);

    // x >= one code, and x <= minus one code
    function automatic logic above(input logic [23:0] x);
        return !x[23] && |x[22:16];
    endfunction

    function automatic logic below(input logic [23:0] x);
        return x[23] && !(&x[22:16] && |x[15:0]);
    endfunction

    logic signed [23:0] integral_sum;
    logic signed [23:0] rate;
    logic signed [23:0] backlog;
    logic signed [23:0] phase_sum;
    logic signed [17:0] kept;

    // Adders: integral, rate and phase
    // The prefix levels are kept as nets, because synthesis otherwise folds
    // them back into ripple carries that cannot close at the slow corner.
    logic [23:0] addend [3];
    logic [23:0] augend [3];
    logic [23:0] total  [3];

    assign addend[0] = 24'(frequency);
    assign augend[0] = 24'(detector) <<< KI_SHIFT;
    assign addend[1] = 24'(frequency);
    assign augend[1] = 24'(detector) <<< KP_SHIFT;
    assign addend[2] = backlog;
    assign augend[2] = rate;

    for (genvar n = 0; n < 3; n++) begin : g_adder
        (* keep *) logic [23:0] carry_generate  [6];
        (* keep *) logic [23:0] carry_propagate [6];

        assign carry_generate[0]  = addend[n] & augend[n];
        assign carry_propagate[0] = addend[n] ^ augend[n];

        for (genvar level = 0; level < 5; level++) begin : g_level
            assign carry_generate[level + 1] = carry_generate[level]
                | (carry_propagate[level] & (carry_generate[level] << (1 << level)));
            assign carry_propagate[level + 1] = carry_propagate[level]
                & (carry_propagate[level] << (1 << level));
        end

        assign total[n] = carry_propagate[0] ^ (carry_generate[5] << 1);
    end

    assign integral_sum = total[0];
    assign phase_sum    = total[2];

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            frequency <= '0;
            rate      <= '0;
            kept      <= '0;
        end else if (clear) begin
            frequency <= '0;
            rate      <= '0;
        end else begin
            if (capture) kept <= frequency;

            if (restore)
                frequency <= kept;
            else if (above(integral_sum))
                frequency <= 18'(ONE_CODE - 1);
            else if (below(integral_sum))
                frequency <= 18'(1 - ONE_CODE);
            else
                frequency <= 18'(integral_sum);

            rate <= total[1];
        end

    // -------------------------------------------------------------------------
    // Interpolator state
    // -------------------------------------------------------------------------
    // The code is 16 quadrant + step. Step 16 of one quadrant has the phase
    // of step 0 of the next and differs from it only in the sign of the
    // empty axis, so every move changes exactly one control line. The drive
    // one code up and one code down is decoded from the registers while the
    // accumulator adds, and the sum only selects.
    logic [1:0]  quadrant;
    logic [4:0]  step;
    logic        up;
    logic        down;
    logic        flip;
    logic [1:0]  quadrant_up;
    logic [4:0]  step_up;
    logic [1:0]  quadrant_down;
    logic [4:0]  step_down;
    logic [17:0] drive_up;
    logic [17:0] drive_down;

    assign up   = above(phase_sum);
    assign down = below(phase_sum);
    assign flip = (up && step == 5'd16) || (down && step == 5'd0);

    function automatic logic [17:0] drive(input logic [1:0] q, input logic [4:0] k);
        logic [15:0] units;
        for (int i = 0; i < 16; i++)
            units[i] = (q == 2'd0 || q == 2'd2) ? (5'(i) < k) : (5'(i) >= k);
        return {q == 2'd1 || q == 2'd2, q[1], units};
    endfunction

    always_comb begin
        quadrant_up   = (step == 5'd16) ? quadrant + 2'd1 : quadrant;
        step_up       = (step == 5'd16) ? 5'd0 : step + 5'd1;
        quadrant_down = (step == 5'd0) ? quadrant - 2'd1 : quadrant;
        step_down     = (step == 5'd0) ? 5'd16 : step - 5'd1;
    end

    assign drive_up   = drive(quadrant_up, step_up);
    assign drive_down = drive(quadrant_down, step_down);

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    // The move takes one code off the whole codes, and the limit of two
    // codes is read from them too.
    logic signed [7:0]  whole;
    logic signed [23:0] backlog_next;

    always_comb begin
        whole = phase_sum[23:16];
        if (up && !flip)   whole = whole - 8'sd1;
        if (down && !flip) whole = whole + 8'sd1;
        if (whole > 8'sd2 || (whole == 8'sd2 && |phase_sum[15:0]))
            backlog_next = BACKLOG_MAX;
        else if (whole < -8'sd2)
            backlog_next = -BACKLOG_MAX;
        else
            backlog_next = {whole, phase_sum[15:0]};
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            backlog     <= '0;
            quadrant    <= '0;
            step        <= '0;
            {si, sq, a} <= drive(2'd0, 5'd0);
        end else if (clear) begin
            backlog <= '0;
        end else if (up) begin
            backlog     <= backlog_next;
            quadrant    <= quadrant_up;
            step        <= step_up;
            {si, sq, a} <= drive_up;
        end else if (down) begin
            backlog     <= backlog_next;
            quadrant    <= quadrant_down;
            step        <= step_down;
            {si, sq, a} <= drive_down;
        end else begin
            backlog <= backlog_next;
        end

    assign code = 6'({quadrant, 4'b0000} + 6'(step));

endmodule
