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
    // Divide by two
    // -------------------------------------------------------------------------
    // The divider is reset from the chip reset pin only, so the word clock
    // always runs once the pin is released. The clock leaves through a gate
    // after the divider register, where the SDC declares it.
    logic phase;

    always_ff @(posedge clk312 or posedge chip_rst)
        if (chip_rst) phase <= 1'b0;
        else          phase <= ~phase;

    assign clk = phase & ~chip_rst;

    // -------------------------------------------------------------------------
    // Reset synchroniser
    // -------------------------------------------------------------------------
    logic [1:0] release_chain;

    always_ff @(posedge clk or posedge chip_rst)
        if (chip_rst) release_chain <= 2'b00;
        else          release_chain <= {release_chain[0], 1'b1};

    assign rst = ~release_chain[1];

    // -------------------------------------------------------------------------
    // Earlier half
    // -------------------------------------------------------------------------
    // Taken on the 312.5 MHz edge where the word clock falls, half a word
    // clock before the word register reads it.
    logic [31:0] first_data;
    logic [3:0]  first_err;

    always_ff @(posedge clk312 or posedge chip_rst)
        if (chip_rst) begin
            first_data <= '0;
            first_err  <= '0;
        end else if (phase) begin
            first_data <= din;
            first_err  <= ein;
        end

    // -------------------------------------------------------------------------
    // Word register
    // -------------------------------------------------------------------------
    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            data <= '0;
            err  <= '0;
        end else begin
            data <= {din, first_data};
            err  <= {ein, first_err};
        end

endmodule
