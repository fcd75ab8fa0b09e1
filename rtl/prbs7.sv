// =============================================================================
// prbs7.sv: PRBS7 generator, self-synchronising checker, error count
// =============================================================================
module prbs7 #(
    parameter int GOOD_WORDS = 16
) (
    input  logic        clk,
    input  logic        rst,
    input  logic        clear,
    input  logic        enable,
    input  logic [63:0] data,
    output logic        synced,
    output logic [63:0] pattern,
    output logic [15:0] error_count
);

    // -------------------------------------------------------------------------
    // Recurrence b(n) = b(n - 6) xor b(n - 7)
    // -------------------------------------------------------------------------
    // history[k] is bit n - 7 + k before the word, so history[6] is the last
    // bit received. Six new bits depend only on older ones, so the word is
    // built six bits at a time.
    function automatic logic [70:0] extend(input logic [6:0] history);
        logic [76:0] bits;
        bits      = '0;
        bits[6:0] = history;
        for (int chunk = 0; chunk < 11; chunk++)
            bits[7 + 6*chunk +: 6] = bits[1 + 6*chunk +: 6] ^ bits[6*chunk +: 6];
        return bits[70:0];
    endfunction

    function automatic logic [6:0] ones(input logic [63:0] word);
        logic [63:0] count;
        count = word - ((word >> 1) & 64'h5555_5555_5555_5555);
        count = (count & 64'h3333_3333_3333_3333) + ((count >> 2) & 64'h3333_3333_3333_3333);
        count = (count + (count >> 4)) & 64'h0f0f_0f0f_0f0f_0f0f;
        count = count + (count >> 8);
        count = count + (count >> 16);
        count = count + (count >> 32);
        return count[6:0];
    endfunction

    // -------------------------------------------------------------------------
    // Feed-forward check against the received bits
    // -------------------------------------------------------------------------
    logic [6:0]  tail;
    logic [70:0] received;
    logic [63:0] predicted;
    logic        clean;

    assign received  = {data, tail};
    assign predicted = received[64:1] ^ received[63:0];

    // An all-zero word also satisfies the recurrence, so a stuck input must
    // not count as clean.
    assign clean = (predicted == data) && (data != '0);

    // -------------------------------------------------------------------------
    // Generator
    // -------------------------------------------------------------------------
    logic [6:0]  state;
    logic [70:0] generated;

    assign generated = extend(state);
    assign pattern   = generated[70:7];

    // -------------------------------------------------------------------------
    // Lock and count
    // -------------------------------------------------------------------------
    logic [4:0] good_run;
    logic [6:0] wrong;

    assign wrong = ones(data ^ pattern);

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            tail        <= '0;
            state       <= 7'h7f;
            good_run    <= '0;
            synced      <= 1'b0;
            error_count <= '0;
        end else begin
            tail <= data[63:57];

            if (clear || !enable) begin
                good_run    <= '0;
                synced      <= 1'b0;
                state       <= data[63:57];
                if (clear) error_count <= '0;
            end else if (!synced) begin
                state <= data[63:57];
                if (!clean)
                    good_run <= '0;
                else if (good_run == 5'(GOOD_WORDS - 1))
                    synced <= 1'b1;
                else
                    good_run <= good_run + 5'd1;
            end else begin
                state <= generated[70:64];
                if (error_count > 16'hffff - 16'(wrong))
                    error_count <= 16'hffff;
                else
                    error_count <= error_count + 16'(wrong);
            end
        end

endmodule
