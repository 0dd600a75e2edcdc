// ==============================================================================
// ctrl_buffers.sv  isolation clamps and drivers on every logic output
// ==============================================================================

`timescale 1ps / 1ps

module ctrl_buffers (
    input  logic [15:0] select,
    input  logic [15:0] write_data,
    input  logic        enable,
    input  logic        wake_cycle,
    input  logic        access,
    input  logic        read_pulse,
    input  logic        equalize_pulse,
    input  logic        row_pulse,
    input  logic        reference_pulse,
    input  logic        word_pulse,
    input  logic        sense_pulse,
    input  logic        stop_pulse,
    input  logic        write_pulse,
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

    logic preset, pass;
    logic read_held, equalize_held, row_held, reference_held;
    logic word_held, sense_held, write_held;

    // Every cell here is on the always-on supply. Each clamp takes its
    // switched net on the input whose device is in series with the one that
    // access holds off, so a floating net draws no current while isolated.
    sg13g2_buf_2 isolation_buffer (.X(pass), .A(access));

    // One load each: a row driver or a write driver
    for (genvar i = 0; i < 16; i++) begin : row
        sg13g2_and2_1 select_clamp (.X(SEL[i]), .A(select[i]),     .B(pass));
        sg13g2_and2_1 data_clamp   (.X(WD[i]),  .A(write_data[i]), .B(pass));
    end

    // Shared blocks
    sg13g2_buf_2 enable_buffer    (.X(EN),     .A(enable));
    // REFSET is raised for the wake preset and to stop the reference current
    sg13g2_a21o_1 preset_merge    (.X(preset), .A1(stop_pulse), .A2(pass), .B1(wake_cycle));
    sg13g2_buf_1 preset_buffer    (.X(RSET),   .A(preset));

    // Every column or every row driver. REF_EN drives one row driver but takes
    // the same driver as RW_EN, so both wordlines rise together.
    sg13g2_nand2_1 reference_clamp (.Y(reference_held), .A(reference_pulse), .B(pass));
    sg13g2_nand2_1 read_clamp      (.Y(read_held),      .A(read_pulse),      .B(pass));
    sg13g2_nand2_1 equalize_clamp  (.Y(equalize_held),  .A(equalize_pulse),  .B(pass));
    sg13g2_nand2_1 row_clamp       (.Y(row_held),       .A(row_pulse),       .B(pass));
    sg13g2_nand2_1 word_clamp      (.Y(word_held),      .A(word_pulse),      .B(pass));
    sg13g2_nand2_1 sense_clamp     (.Y(sense_held),     .A(sense_pulse),     .B(pass));
    sg13g2_nand2_1 write_clamp     (.Y(write_held),     .A(write_pulse),     .B(pass));

    sg13g2_inv_4 reference_driver (.Y(REF_EN), .A(reference_held));
    sg13g2_inv_4 read_driver      (.Y(RD_EN),  .A(read_held));
    sg13g2_inv_4 equalize_driver  (.Y(EQ),     .A(equalize_held));
    sg13g2_inv_4 row_driver       (.Y(RW_EN),  .A(row_held));
    sg13g2_inv_4 word_driver      (.Y(W_EN),   .A(word_held));
    sg13g2_inv_4 sense_driver     (.Y(SAE),    .A(sense_held));
    sg13g2_inv_4 write_driver     (.Y(WR_EN),  .A(write_held));

endmodule
