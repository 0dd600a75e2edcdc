// ==============================================================================
// ctrl_input.sv  input registers and row decoder, switched supply
// ==============================================================================

`timescale 1ps / 1ps

module ctrl_input (
    input  logic        gated_clk,
    input  logic        rst_n,
    input  logic        access,
    input  logic [3:0]  address,
    input  logic [15:0] data,
    output logic [15:0] select,
    output logic [15:0] write_data
);

    logic [3:0] row;

    // Input registers
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            row        <= '0;
            write_data <= '0;
        end else begin
            row        <= address;
            write_data <= data;
        end
    end

    // Row decoder
    always_comb begin
        select = '0;
        select[row] = access;
    end

endmodule
