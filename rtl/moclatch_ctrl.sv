// ==============================================================================
// moclatch_ctrl.sv  logic of the moclatch macro
// ==============================================================================

`timescale 1ps / 1ps

module moclatch_ctrl (
    input  logic        CLK,
    input  logic        CEN,
    input  logic        WEN,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic        RST_N,
    output logic [15:0] SEL,
    output logic [15:0] WD,
    output logic        EN,
    output logic        RSET,
    output logic        RD_EN,
    output logic        EQ,
    output logic        RW_EN,
    output logic        REF_EN,
    output logic        W_EN,
    output logic        SAE,
    output logic        WR_EN
);

    logic        gated_clk, request, enable, wake_cycle, access;
    logic        switched_reset_n, sleep;
    logic [15:0] select, write_data;
    logic        read_pulse, equalize_pulse, row_pulse, reference_pulse;
    logic        word_pulse, sense_pulse, stop_pulse, write_pulse;

    // pulse_timer and ctrl_input run from the switched supply. sleep drives
    // its header switch, which only the transistor netlist holds.
    ctrl_core core (
        .clk              (CLK),
        .rst_n            (RST_N),
        .cen              (CEN),
        .address          (A),
        .data             (D),
        .gated_clk        (gated_clk),
        .request          (request),
        .enable           (enable),
        .wake_cycle       (wake_cycle),
        .access           (access),
        .switched_reset_n (switched_reset_n),
        .sleep            (sleep),
        .select           (select),
        .write_data       (write_data)
    );

    pulse_timer timer (
        .gated_clk       (gated_clk),
        .rst_n           (switched_reset_n),
        .request         (request),
        .wen             (WEN),
        .read_pulse      (read_pulse),
        .equalize_pulse  (equalize_pulse),
        .row_pulse       (row_pulse),
        .reference_pulse (reference_pulse),
        .word_pulse      (word_pulse),
        .sense_pulse     (sense_pulse),
        .stop_pulse      (stop_pulse),
        .write_pulse     (write_pulse)
    );

    ctrl_buffers buffers (
        .select          (select),
        .write_data      (write_data),
        .enable          (enable),
        .wake_cycle      (wake_cycle),
        .access          (access),
        .read_pulse      (read_pulse),
        .equalize_pulse  (equalize_pulse),
        .row_pulse       (row_pulse),
        .reference_pulse (reference_pulse),
        .word_pulse      (word_pulse),
        .sense_pulse     (sense_pulse),
        .stop_pulse      (stop_pulse),
        .write_pulse     (write_pulse),
        .SEL             (SEL),
        .WD              (WD),
        .EN              (EN),
        .RSET            (RSET),
        .RD_EN           (RD_EN),
        .EQ              (EQ),
        .RW_EN           (RW_EN),
        .REF_EN          (REF_EN),
        .W_EN            (W_EN),
        .SAE             (SAE),
        .WR_EN           (WR_EN)
    );

endmodule
