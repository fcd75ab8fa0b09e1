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
    // bit received. Each bit of the extension is the parity of a constant
    // mask of the history, which keeps the xor depth at three instead of a
    // chain through the whole word.
    function automatic logic [70:0] extend(input logic [6:0] history);
        logic [6:0]  mask [71];
        logic [70:0] bits;
        for (int j = 0; j < 71; j++) begin
            mask[j] = (j < 7) ? 7'(1 << j) : mask[j - 6] ^ mask[j - 7];
            bits[j] = ^(history & mask[j]);
        end
        return bits;
    endfunction

    function automatic logic [3:0] ones(input logic [7:0] byte_in);
        logic [7:0] count;
        count = byte_in - ((byte_in >> 1) & 8'h55);
        count = (count & 8'h33) + ((count >> 2) & 8'h33);
        count = (count + (count >> 4)) & 8'h0f;
        return count[3:0];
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
    logic [4:0]  good_run;
    logic [63:0] wrong;
    logic [3:0]  byte_count [8];
    logic [6:0]  word_count;

    assign wrong = data ^ pattern;

    // The wrong bits of a word are counted by byte, summed one cycle later
    // and added to the count one cycle after that.
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            tail        <= '0;
            state       <= 7'h7f;
            good_run    <= '0;
            synced      <= 1'b0;
            word_count  <= '0;
            error_count <= '0;
            for (int b = 0; b < 8; b++) byte_count[b] <= '0;
        end else begin
            tail <= data[63:57];
            for (int b = 0; b < 8; b++) byte_count[b] <= '0;

            if (clear || !enable) begin
                good_run <= '0;
                synced   <= 1'b0;
                state    <= data[63:57];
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
                for (int b = 0; b < 8; b++) byte_count[b] <= ones(wrong[8*b +: 8]);
            end

            word_count <= clear ? 7'd0
                                : 7'(byte_count[0]) + 7'(byte_count[1]) + 7'(byte_count[2])
                                + 7'(byte_count[3]) + 7'(byte_count[4]) + 7'(byte_count[5])
                                + 7'(byte_count[6]) + 7'(byte_count[7]);

            if (clear)
                error_count <= '0;
            else if (error_count > 16'hffff - 16'(word_count))
                error_count <= 16'hffff;
            else
                error_count <= error_count + 16'(word_count);
        end

endmodule
