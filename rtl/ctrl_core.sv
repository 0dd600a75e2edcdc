// ==============================================================================
// ctrl_core.sv  clock gate, input registers, decoder and wake rule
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
    output logic [15:0] select,
    output logic [15:0] write_data
);

    logic              access;
    logic [3:0]        row;

    // Clock gate
    // The gate stays open while awake, so the edge that samples CEN high
    // still reaches the registers and takes them to standby.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~cen | enable)
    );

    // Wake rule
    always_ff @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n) begin
            enable     <= 1'b0;
            wake_cycle <= 1'b0;
            access     <= 1'b0;
        end else begin
            enable     <= ~cen;
            wake_cycle <= ~cen & ~enable;
            access     <= ~cen & enable;
        end
    end

    // Start of the pulse timer, sampled by its own flops
    assign request = ~cen & enable;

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
