// =============================================================================
// rx_demux.sv: 1:2 demultiplexer, word clock and reset
// =============================================================================
module rx_demux (
    input  logic        clk312,
    input  logic        chip_rst,
    input  logic [31:0] din,
    input  logic [3:0]  ein,
    output logic        clk,
    output logic        rst,
    output logic [63:0] data,
    output logic [7:0]  err
);

    // -------------------------------------------------------------------------
    // Divider reset
    // -------------------------------------------------------------------------
    // Asserted at once by the chip reset pin and released on a clk312 edge,
    // so the divider leaves reset a whole cycle before its next edge and the
    // word clock starts without a runt.
    logic [1:0] divider_chain;
    logic       divider_rst;

    always_ff @(posedge clk312 or posedge chip_rst)
        if (chip_rst) divider_chain <= 2'b00;
        else          divider_chain <= {divider_chain[0], 1'b1};

    assign divider_rst = ~divider_chain[1];

    // -------------------------------------------------------------------------
    // Divide by two
    // -------------------------------------------------------------------------
    // The divider register drives the word-clock buffer alone. Nothing else
    // reads it, so no data cell sits ahead of the clock tree.
    (* keep *) logic clock_phase;

    always_ff @(posedge clk312 or posedge divider_rst)
        if (divider_rst) clock_phase <= 1'b0;
        else             clock_phase <= ~clock_phase;

    // The SDC declares the 156.25 MHz word clock on u_word_clock/X.
    sg13g2_buf_4 u_word_clock (
        .A (clock_phase),
        .X (clk)
    );

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] release_chain;

    always_ff @(posedge clk or posedge chip_rst)
        if (chip_rst) release_chain <= 2'b00;
        else          release_chain <= {release_chain[0], 1'b1};

    assign rst = ~release_chain[1];

    // -------------------------------------------------------------------------
    // Half-word capture
    // -------------------------------------------------------------------------
    // The CMOS demultiplexer changes din and ein shortly after clk312 rises,
    // so they are taken on the falling edge, in the design's only
    // falling-edge flip-flops. Both halves shift in on every falling edge,
    // which needs no capture enable: at a rising word-clock edge late_* holds
    // the half read while the word clock was low and early_* the one before.
    logic [31:0] early_data;
    logic [3:0]  early_err;
    logic [31:0] late_data;
    logic [3:0]  late_err;

    always_ff @(negedge clk312 or posedge chip_rst)
        if (chip_rst) begin
            early_data <= '0;
            early_err  <= '0;
            late_data  <= '0;
            late_err   <= '0;
        end else begin
            early_data <= late_data;
            early_err  <= late_err;
            late_data  <= din;
            late_err   <= ein;
        end

    // -------------------------------------------------------------------------
    // Word register
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            data <= '0;
            err  <= '0;
        end else begin
            data <= {late_data, early_data};
            err  <= {late_err, early_err};
        end

endmodule
