// =============================================================================
// tb_logic.sv: testbench top of the training logic
// =============================================================================
`timescale 1ps / 1ps

module tb_logic;

    logic        clk312 = 1'b0;
    logic        chip_rst;
    logic [63:0] word_data = '0;
    logic [7:0]  word_err  = '0;
    logic        reg_write   = 1'b0;
    logic [4:0]  reg_address = '0;
    logic [15:0] reg_wdata   = '0;

    logic [31:0] din = '0;
    logic [3:0]  ein = '0;
    logic [15:0] reg_rdata;
    logic [2:0]  delay_code;
    logic [4:0]  tap_sign;
    logic [24:0] tap_magnitude;
    logic [5:0]  threshold;
    logic        si;
    logic        sq;
    logic [15:0] a;
    logic        locked;
    logic        timeout;
    logic        busy;
    logic [15:0] error_count;

    // 312.5 MHz from the CMOS demultiplexer
    localparam int PERIOD = 3200;       // ps

    always #(PERIOD / 2) clk312 = ~clk312;

    viotap_logic dut (
        .clk312        (clk312),
        .chip_rst      (chip_rst),
        .din           (din),
        .ein           (ein),
        .reg_write     (reg_write),
        .reg_address   (reg_address),
        .reg_wdata     (reg_wdata),
        .reg_rdata     (reg_rdata),
        .delay_code    (delay_code),
        .tap_sign      (tap_sign),
        .tap_magnitude (tap_magnitude),
        .threshold     (threshold),
        .si            (si),
        .sq            (sq),
        .a             (a),
        .locked        (locked),
        .timeout       (timeout),
        .busy          (busy),
        .error_count   (error_count)
    );

    // -------------------------------------------------------------------------
    // Word to half words
    // -------------------------------------------------------------------------
    // The bench writes one 64-bit word on each rising word-clock edge. Like
    // the CMOS demultiplexer, the half words change a clock-to-output delay
    // after clk312 rises: the earlier half after the edge that raises the
    // word clock, the later half one cycle on. The delay is drawn from
    // [TCO_MIN, TCO_MAX] with a fixed seed.
    //
    // With every half changing at TCO_MAX, only the falling edge keeps margin
    // on both sides against skew between the logic's clock tree and the
    // demultiplexer. While tco_late is set, each half is therefore driven at
    // TCO_MAX and made unknown again TCO_MAX before the next rising edge, so
    // a capture on the rising edge takes unknown bits.
    //
    // TCO_MIN and TCO_MAX are the demux_cmos bench's clock-to-output range
    // over its four corners (fast and slow, schematic, signoff sim at
    // 8168edb), as in the logic's SDC.
    localparam int TCO_MIN = 156;       // ps
    localparam int TCO_MAX = 396;       // ps

    logic   word_clock;
    logic   tco_late = 1'b0;
    integer tco_seed = 1;
    integer tco;

    assign word_clock = dut.u_demux.clk;

    always @(posedge clk312) begin
        tco = tco_late ? TCO_MAX
                       : TCO_MIN + $unsigned($random(tco_seed)) % (TCO_MAX - TCO_MIN + 1);
        #(tco);
        if (word_clock) {ein, din} <= {word_err[3:0], word_data[31:0]};
        else            {ein, din} <= {word_err[7:4], word_data[63:32]};
        if (tco_late) begin
            #(PERIOD - 2 * TCO_MAX);
            {ein, din} <= 'x;
        end
    end

    // -------------------------------------------------------------------------
    // Observation word
    // -------------------------------------------------------------------------
    logic [59:0] observe;

    assign observe = {timeout, locked, busy, delay_code, tap_sign, tap_magnitude,
                      threshold, sq, si, a};

endmodule
