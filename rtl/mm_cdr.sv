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
    logic signed [11:0] votes;
    logic signed [11:0] bias;

    assign bias = offset_on ? 12'(vote_offset) : 12'sd0;

    always_comb begin
        votes = '0;
        for (int m = 0; m < 8; m++) begin
            if (data[8*m + 1] && (data[8*m] != data[8*m + 2])) begin
                if (err[m] ? data[8*m] : data[8*m + 2])
                    votes = votes + 12'sd64 + bias;
                else
                    votes = votes - 12'sd64 + bias;
            end
        end
    end

    logic signed [11:0] detector;

    always_ff @(posedge clk or posedge rst)
        if (rst)           detector <= '0;
        else if (votes_on) detector <= votes;
        else               detector <= '0;

    // -------------------------------------------------------------------------
    // Loop filter
    // -------------------------------------------------------------------------
    localparam logic signed [23:0] FREQUENCY_MAX = 24'(ONE_CODE - 1);
    localparam logic signed [23:0] BACKLOG_MAX   = 24'(2 * ONE_CODE);

    logic signed [23:0] backlog;
    logic signed [23:0] integral_sum;
    logic signed [23:0] proportional;
    logic signed [23:0] phase_sum;

    assign integral_sum = 24'(frequency) + (24'(detector) <<< KI_SHIFT);
    assign proportional = 24'(detector) <<< KP_SHIFT;
    assign phase_sum    = backlog + 24'(frequency) + proportional;

    // -------------------------------------------------------------------------
    // Interpolator state
    // -------------------------------------------------------------------------
    // The code is 16 quadrant + step. Step 16 of one quadrant has the phase
    // of step 0 of the next and differs from it only in the sign of the
    // empty axis, so every move changes exactly one control line.
    logic [1:0] quadrant;
    logic [4:0] step;
    logic       up;
    logic       down;
    logic       flip;
    logic [1:0] quadrant_next;
    logic [4:0] step_next;

    assign up   = phase_sum >=  24'(ONE_CODE);
    assign down = phase_sum <= -24'(ONE_CODE);
    assign flip = (up && step == 5'd16) || (down && step == 5'd0);

    always_comb begin
        quadrant_next = quadrant;
        step_next     = step;
        if (up) begin
            if (step == 5'd16) begin
                quadrant_next = quadrant + 2'd1;
                step_next     = 5'd0;
            end else begin
                step_next = step + 5'd1;
            end
        end else if (down) begin
            if (step == 5'd0) begin
                quadrant_next = quadrant - 2'd1;
                step_next     = 5'd16;
            end else begin
                step_next = step - 5'd1;
            end
        end
    end

    function automatic logic [17:0] drive(input logic [1:0] q, input logic [4:0] k);
        logic [15:0] units;
        for (int i = 0; i < 16; i++)
            units[i] = (q == 2'd0 || q == 2'd2) ? (5'(i) < k) : (5'(i) >= k);
        return {q == 2'd1 || q == 2'd2, q[1], units};
    endfunction

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------
    logic signed [23:0] backlog_next;
    logic signed [17:0] kept;

    always_comb begin
        backlog_next = phase_sum;
        if (up && !flip)   backlog_next = phase_sum - 24'(ONE_CODE);
        if (down && !flip) backlog_next = phase_sum + 24'(ONE_CODE);
        if (backlog_next >  BACKLOG_MAX) backlog_next =  BACKLOG_MAX;
        if (backlog_next < -BACKLOG_MAX) backlog_next = -BACKLOG_MAX;
    end

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            frequency    <= '0;
            backlog      <= '0;
            quadrant     <= '0;
            step         <= '0;
            {si, sq, a}  <= drive(2'd0, 5'd0);
            kept         <= '0;
        end else if (clear) begin
            frequency <= '0;
            backlog   <= '0;
        end else begin
            if (capture) kept <= frequency;

            if (restore)
                frequency <= kept;
            else if (integral_sum > FREQUENCY_MAX)
                frequency <= 18'(FREQUENCY_MAX);
            else if (integral_sum < -FREQUENCY_MAX)
                frequency <= 18'(-FREQUENCY_MAX);
            else
                frequency <= 18'(integral_sum);
            backlog     <= backlog_next;
            quadrant    <= quadrant_next;
            step        <= step_next;
            {si, sq, a} <= drive(quadrant_next, step_next);
        end

    assign code = 6'({quadrant, 4'b0000} + 6'(step));

endmodule
