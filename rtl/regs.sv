// =============================================================================
// regs.sv: register file, channel mode, stored codes per slot
// =============================================================================
module regs #(
    parameter logic        MODE_RESET   = 1'b1,
    parameter logic [5:0]  SHORT_TAP0   = 6'd31,
    parameter logic [2:0]  SHORT_DELAY  = 3'd3,
    parameter logic [23:0] SHORT_TAPS   = {6'd0, 6'd0, 6'd0, 6'd54},   // -10, 0, 0, 0
    parameter logic [7:0]  SHORT_OFFSET = 8'd24,
    parameter logic [5:0]  LONG_TAP0    = 6'd31,
    parameter logic [2:0]  LONG_DELAY   = 3'd3,
    parameter logic [23:0] LONG_TAPS    = {6'd0, 6'd0, 6'd5, 6'd44},   // -20, 5, 0, 0
    parameter logic [7:0]  LONG_OFFSET  = 8'd24
) (
    input  logic        clk,
    input  logic        rst,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic        mode,
    output logic        mode_change,
    output logic        restart,
    output logic [5:0]  preset_tap0,
    output logic [2:0]  preset_delay,
    output logic [23:0] preset_taps,
    output logic [7:0]  vote_offset,
    output logic        stored_valid,
    output logic [2:0]  stored_delay,
    output logic [23:0] stored_taps,
    output logic [5:0]  stored_threshold,

    input  logic        store,
    input  logic [2:0]  store_delay,
    input  logic [23:0] store_taps,
    input  logic [5:0]  store_threshold,

    input  logic        locked,
    input  logic        timeout,
    input  logic        busy,
    input  logic [3:0]  state,
    input  logic [15:0] error_count,
    input  logic [2:0]  delay_code,
    input  logic [5:0]  threshold,
    input  logic [5:0]  pi_code
);

    // -------------------------------------------------------------------------
    // Map
    // -------------------------------------------------------------------------
    localparam logic [4:0] CONTROL  = 5'h00;
    localparam logic [4:0] STATUS   = 5'h01;
    localparam logic [4:0] ERRORS   = 5'h02;
    localparam logic [4:0] CODES    = 5'h03;
    localparam logic [3:0] PRESET_A = 4'h2;   // 0x04 short, 0x05 long
    localparam logic [3:0] PRESET_B = 4'h3;
    localparam logic [3:0] PRESET_C = 4'h4;
    localparam logic [3:0] OFFSET   = 4'h5;
    localparam logic [3:0] STORED_A = 4'h6;
    localparam logic [3:0] STORED_B = 4'h7;
    localparam logic [3:0] STORED_C = 4'h8;

    // -------------------------------------------------------------------------
    // Slots
    // -------------------------------------------------------------------------
    logic [5:0]  tap0   [2];
    logic [2:0]  delay  [2];
    logic [23:0] taps   [2];
    logic [7:0]  offset [2];
    logic        valid  [2];
    logic [2:0]  kept_delay     [2];
    logic [23:0] kept_taps      [2];
    logic [5:0]  kept_threshold [2];

    logic slot;
    logic [3:0] pair;

    assign slot = reg_address[0];
    assign pair = reg_address[4:1];

    always_ff @(posedge clk or posedge rst)
        if (rst) begin
            mode        <= MODE_RESET;
            mode_change <= 1'b0;
            restart     <= 1'b0;
            tap0[0]     <= SHORT_TAP0;
            delay[0]    <= SHORT_DELAY;
            taps[0]     <= SHORT_TAPS;
            offset[0]   <= SHORT_OFFSET;
            tap0[1]     <= LONG_TAP0;
            delay[1]    <= LONG_DELAY;
            taps[1]     <= LONG_TAPS;
            offset[1]   <= LONG_OFFSET;
            for (int s = 0; s < 2; s++) begin
                valid[s]          <= 1'b0;
                kept_delay[s]     <= '0;
                kept_taps[s]      <= '0;
                kept_threshold[s] <= '0;
            end
        end else begin
            mode_change <= 1'b0;
            restart     <= 1'b0;

            if (reg_write) begin
                if (reg_address == CONTROL) begin
                    mode        <= reg_wdata[0];
                    mode_change <= reg_wdata[0] != mode;
                    restart     <= reg_wdata[1];
                end
                case (pair)
                    PRESET_A: begin
                        tap0[slot]  <= reg_wdata[5:0];
                        delay[slot] <= reg_wdata[10:8];
                    end
                    PRESET_B: taps[slot][11:0]  <= {reg_wdata[13:8], reg_wdata[5:0]};
                    PRESET_C: taps[slot][23:12] <= {reg_wdata[13:8], reg_wdata[5:0]};
                    OFFSET:   offset[slot]      <= reg_wdata[7:0];
                    default: ;
                endcase
            end

            if (store) begin
                valid[mode]          <= 1'b1;
                kept_delay[mode]     <= store_delay;
                kept_taps[mode]      <= store_taps;
                kept_threshold[mode] <= store_threshold;
            end
        end

    // -------------------------------------------------------------------------
    // Current slot
    // -------------------------------------------------------------------------
    assign preset_tap0      = tap0[mode];
    assign preset_delay     = delay[mode];
    assign preset_taps      = taps[mode];
    assign vote_offset      = offset[mode];
    assign stored_valid     = valid[mode];
    assign stored_delay     = kept_delay[mode];
    assign stored_taps      = kept_taps[mode];
    assign stored_threshold = kept_threshold[mode];

    // -------------------------------------------------------------------------
    // Read
    // -------------------------------------------------------------------------
    logic [23:0] read_taps;
    logic [23:0] read_kept;
    logic [15:0] preset_low;
    logic [15:0] preset_high;
    logic [15:0] kept_low;
    logic [15:0] kept_high;

    assign read_taps   = taps[slot];
    assign read_kept   = kept_taps[slot];
    assign preset_low  = {2'd0, read_taps[11:6], 2'd0, read_taps[5:0]};
    assign preset_high = {2'd0, read_taps[23:18], 2'd0, read_taps[17:12]};
    assign kept_low    = {2'd0, read_kept[11:6], 2'd0, read_kept[5:0]};
    assign kept_high   = {2'd0, read_kept[23:18], 2'd0, read_kept[17:12]};

    always_comb begin
        reg_rdata = '0;
        case (reg_address)
            CONTROL: reg_rdata = {15'd0, mode};
            STATUS:  reg_rdata = {4'd0, state, 3'd0, valid[1], valid[0], busy, timeout, locked};
            ERRORS:  reg_rdata = error_count;
            CODES:   reg_rdata = {1'b0, pi_code, threshold, delay_code};
            default:
                case (pair)
                    PRESET_A: reg_rdata = {5'd0, delay[slot], 2'd0, tap0[slot]};
                    PRESET_B: reg_rdata = preset_low;
                    PRESET_C: reg_rdata = preset_high;
                    OFFSET:   reg_rdata = {8'd0, offset[slot]};
                    STORED_A: reg_rdata = {valid[slot], 4'd0, kept_delay[slot], 2'd0,
                                           kept_threshold[slot]};
                    STORED_B: reg_rdata = kept_low;
                    STORED_C: reg_rdata = kept_high;
                    default: ;
                endcase
        endcase
    end

endmodule
