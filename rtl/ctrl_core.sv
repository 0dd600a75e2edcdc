// ==============================================================================
// ctrl_core.sv  synchronous part of the logic, both supplies
// ==============================================================================

`timescale 1ps / 1ps

module ctrl_core (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        cen,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    output logic        gated_clk,
    output logic        request,
    output logic        enable,
    output logic        wake_cycle,
    output logic        access,
    output logic        switched_reset_n,
    output logic        sleep,
    output logic [15:0] select,
    output logic [15:0] write_data
);

    // Always-on supply
    ctrl_wake wake (
        .clk              (clk),
        .rst_n            (rst_n),
        .cen              (cen),
        .gated_clk        (gated_clk),
        .request          (request),
        .enable           (enable),
        .wake_cycle       (wake_cycle),
        .access           (access),
        .switched_reset_n (switched_reset_n),
        .sleep            (sleep)
    );

    // Switched supply
    ctrl_input inputs (
        .gated_clk  (gated_clk),
        .rst_n      (switched_reset_n),
        .access     (access),
        .address    (address),
        .data       (data),
        .select     (select),
        .write_data (write_data)
    );

endmodule
