// =============================================================================
// viotap_logic.sv: training logic of the receive slice
// =============================================================================
module viotap_logic (
    input  logic        clk312,
    input  logic        chip_rst,
    input  logic [31:0] din,
    input  logic [3:0]  ein,

    input  logic        reg_write,
    input  logic [4:0]  reg_address,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,

    output logic [2:0]  delay_code,
    output logic [4:0]  tap_sign,
    output logic [24:0] tap_magnitude,
    output logic [5:0]  threshold,
    output logic        si,
    output logic        sq,
    output logic [15:0] a,
    output logic        locked,
    output logic        timeout,
    output logic        busy,
    output logic [15:0] error_count
);

    // -------------------------------------------------------------------------
    // Word clock and words
    // -------------------------------------------------------------------------
    logic        clk;
    logic        rst;
    logic [63:0] data;
    logic [7:0]  err;

    rx_demux u_demux (
        .clk312   (clk312),
        .chip_rst (chip_rst),
        .din      (din),
        .ein      (ein),
        .clk      (clk),
        .rst      (rst),
        .data     (data),
        .err      (err)
    );

    // -------------------------------------------------------------------------
    // Registers and sequence
    // -------------------------------------------------------------------------
    logic        mode_change;
    logic        restart;
    logic [5:0]  preset_tap0;
    logic [2:0]  preset_delay;
    logic [23:0] preset_taps;
    logic [7:0]  vote_offset;
    logic        stored_valid;
    logic [2:0]  stored_delay;
    logic [23:0] stored_taps;
    logic [5:0]  stored_threshold;
    logic        store;
    logic [3:0]  state_code;
    logic [5:0]  pi_code;

    logic        load;
    logic [23:0] load_taps;
    logic [5:0]  load_threshold;
    logic        taps_on;
    logic        threshold_on;
    logic        fine;
    logic        margin_start;
    logic        margin_done;
    logic [5:0]  margin;
    logic        votes_off;
    logic        cdr_clear;
    logic        offset_on;
    logic        capture;
    logic        restore;
    logic        checker_on;
    logic        checker_clear;
    logic        synced;
    logic [23:0] taps;
    logic [5:0]  lms_threshold;

    regs u_regs (
        .clk              (clk),
        .rst              (rst),
        .reg_write        (reg_write),
        .reg_address      (reg_address),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .mode             (),
        .mode_change      (mode_change),
        .restart          (restart),
        .preset_tap0      (preset_tap0),
        .preset_delay     (preset_delay),
        .preset_taps      (preset_taps),
        .vote_offset      (vote_offset),
        .stored_valid     (stored_valid),
        .stored_delay     (stored_delay),
        .stored_taps      (stored_taps),
        .stored_threshold (stored_threshold),
        .store            (store),
        .store_delay      (delay_code),
        .store_taps       (taps),
        .store_threshold  (lms_threshold),
        .locked           (locked),
        .timeout          (timeout),
        .busy             (busy),
        .state            (state_code),
        .error_count      (error_count),
        .delay_code       (delay_code),
        .threshold        (threshold),
        .pi_code          (pi_code)
    );

    sequencer u_sequencer (
        .clk              (clk),
        .rst              (rst),
        .mode_change      (mode_change),
        .restart          (restart),
        .preset_delay     (preset_delay),
        .preset_taps      (preset_taps),
        .stored_valid     (stored_valid),
        .stored_delay     (stored_delay),
        .stored_taps      (stored_taps),
        .stored_threshold (stored_threshold),
        .taps             (taps),
        .threshold        (lms_threshold),
        .margin_done      (margin_done),
        .margin           (margin),
        .synced           (synced),
        .delay_code       (delay_code),
        .load             (load),
        .load_taps        (load_taps),
        .load_threshold   (load_threshold),
        .taps_on          (taps_on),
        .threshold_on     (threshold_on),
        .fine             (fine),
        .margin_start     (margin_start),
        .cdr_clear        (cdr_clear),
        .offset_on        (offset_on),
        .capture          (capture),
        .restore          (restore),
        .checker_on       (checker_on),
        .checker_clear    (checker_clear),
        .store            (store),
        .locked           (locked),
        .timeout          (timeout),
        .busy             (busy),
        .state_code       (state_code)
    );

    // -------------------------------------------------------------------------
    // Loops
    // -------------------------------------------------------------------------
    sslms u_lms (
        .clk               (clk),
        .rst               (rst),
        .data              (data),
        .err               (err),
        .delay_code        (delay_code),
        .load              (load),
        .load_taps         (load_taps),
        .load_threshold    (load_threshold),
        .taps_on           (taps_on),
        .threshold_on      (threshold_on),
        .fine              (fine),
        .margin_start      (margin_start),
        .margin_busy       (),
        .margin_done       (margin_done),
        .margin            (margin),
        .votes_off         (votes_off),
        .taps              (taps),
        .threshold         (threshold),
        .adapted_threshold (lms_threshold)
    );

    mm_cdr u_cdr (
        .clk         (clk),
        .rst         (rst),
        .clear       (cdr_clear),
        .votes_on    (!votes_off),
        .offset_on   (offset_on),
        .capture     (capture),
        .restore     (restore),
        .vote_offset (vote_offset),
        .data        (data),
        .err         (err),
        .code        (pi_code),
        .si          (si),
        .sq          (sq),
        .a           (a),
        .frequency   ()
    );

    prbs7 u_checker (
        .clk         (clk),
        .rst         (rst),
        .clear       (checker_clear),
        .enable      (checker_on),
        .data        (data),
        .synced      (synced),
        .pattern     (),
        .error_count (error_count)
    );

    // -------------------------------------------------------------------------
    // Code outputs
    // -------------------------------------------------------------------------
    // Taps leave as sign and magnitude; tap 0 is the slot's register value.
    logic [29:0] tap_values;

    assign tap_values = {taps, preset_tap0};

    for (genvar k = 0; k < 5; k++) begin : g_tap
        logic [5:0] value;
        assign value            = tap_values[6*k +: 6];
        assign tap_sign[k]      = value[5];
        assign tap_magnitude[5*k +: 5] = value[5] ? 5'(-value) : value[4:0];
    end

endmodule
