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
    always #1600 clk312 = ~clk312;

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
    // The bench writes one 64-bit word on each rising word-clock edge. Its
    // earlier half is presented while the word clock is high, so rx_demux
    // takes it on the falling edge; the later half follows. Both change on
    // the falling 312.5 MHz edge, away from every capture edge.
    logic word_clock;

    assign word_clock = dut.u_demux.clk;

    always @(negedge clk312)
        if (dut.u_demux.phase) {ein, din} <= {word_err[3:0], word_data[31:0]};
        else                   {ein, din} <= {word_err[7:4], word_data[63:32]};

    // -------------------------------------------------------------------------
    // Observation word
    // -------------------------------------------------------------------------
    logic [59:0] observe;

    assign observe = {timeout, locked, busy, delay_code, tap_sign, tap_magnitude,
                      threshold, sq, si, a};

endmodule
