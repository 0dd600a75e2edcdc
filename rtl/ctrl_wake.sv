// ==============================================================================
// ctrl_wake.sv  always-on clock gate, wake rule and power control
// ==============================================================================

`timescale 1ps / 1ps

module ctrl_wake (
    input  logic clk,
    input  logic rst_n,
    input  logic cen,
    output logic gated_clk,
    output logic request,
    output logic enable,
    output logic wake_cycle,
    output logic access,
    output logic switched_reset_n,
    output logic sleep
);

    // Clock gate
    // The gate stays open while awake, so the edge that samples CEN high
    // still reaches the registers and takes them to standby.
    sg13g2_lgcp_1 clock_gate (
        .GCLK (gated_clk),
        .CLK  (clk),
        .GATE (~cen | enable)
    );

    // Wake rule
    // access is also the isolation release: the clamps pass the switched
    // domain from the first access edge after the wake edge.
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

    // Header switch, on from the wake edge to the edge that samples CEN high
    sg13g2_inv_1 switch_driver (.Y(sleep), .A(enable));

    // Reset of the switched domain
    // Held while the domain is off and released while CLK is low in the wake
    // cycle. A release on the first access edge itself would race the start
    // flops, which must take that edge's request.
    sg13g2_dllrq_1 switched_reset (
        .Q       (switched_reset_n),
        .D       (enable),
        .GATE_N  (gated_clk),
        .RESET_B (rst_n)
    );

endmodule
