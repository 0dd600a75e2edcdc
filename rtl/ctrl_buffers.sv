// ==============================================================================
// ctrl_buffers.sv  kit buffers on every logic output
// ==============================================================================

`timescale 1ps / 1ps

module ctrl_buffers (
    input  logic [15:0] select,
    input  logic [15:0] write_data,
    input  logic        enable,
    input  logic        wake_cycle,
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

    logic preset;

    // One load each: a row driver or a write driver
    for (genvar i = 0; i < 16; i++) begin : row
        sg13g2_buf_1 select_buffer (.X(SEL[i]), .A(select[i]));
        sg13g2_buf_1 data_buffer   (.X(WD[i]),  .A(write_data[i]));
    end

    // Shared blocks
    sg13g2_buf_2 enable_buffer    (.X(EN),     .A(enable));
    // REFSET is raised for the wake preset and to stop the reference current
    sg13g2_or2_1 preset_merge     (.X(preset), .A(wake_cycle), .B(stop_pulse));
    sg13g2_buf_1 preset_buffer    (.X(RSET),   .A(preset));

    // Every column or every row driver. REF_EN drives one row driver but takes
    // the same buffer as RW_EN, so both wordlines rise together.
    sg13g2_buf_4 reference_buffer (.X(REF_EN), .A(reference_pulse));
    sg13g2_buf_4 read_buffer      (.X(RD_EN),  .A(read_pulse));
    sg13g2_buf_4 equalize_buffer  (.X(EQ),     .A(equalize_pulse));
    sg13g2_buf_4 row_buffer       (.X(RW_EN),  .A(row_pulse));
    sg13g2_buf_4 word_buffer      (.X(W_EN),   .A(word_pulse));
    sg13g2_buf_4 sense_buffer     (.X(SAE),    .A(sense_pulse));
    sg13g2_buf_4 write_buffer     (.X(WR_EN),  .A(write_pulse));

endmodule
