// ==============================================================================
// pulse_timer.sv  self-timed read and write pulses from kit delay cells
// ==============================================================================

`timescale 1ps / 1ps

module pulse_timer #(
    // Delay cells per interval
    parameter int TB_CELLS = 5,     // bias settle, EQ high
    parameter int TO_CELLS = 4,     // EQ still high after WL_RW and REF rise
    parameter int T1_CELLS = 8,     // WL_RW rise to reference stop
    parameter int T2_CELLS = 6,     // reference stop to SAE
    parameter int TS_CELLS = 2,     // SAE high
    parameter int TE_CELLS = 1,     // REFSET held after REF falls
    parameter int TW_CELLS = 4,     // bitline lowered
    parameter int TP_CELLS = 35,    // WL_RW pulse of a write, 0 to 1 flip
    parameter int TG_CELLS = 1,     // gap between the write pulses
    parameter int TQ_CELLS = 39,    // WL_W pulse of a write, 1 to 0 flip
    parameter int TH_CELLS = 4      // longest ungated run of the write chain
) (
    input  logic gated_clk,
    input  logic rst_n,
    input  logic request,
    input  logic wen,
    output logic read_pulse,
    output logic equalize_pulse,
    output logic row_pulse,
    output logic reference_pulse,
    output logic word_pulse,
    output logic sense_pulse,
    output logic stop_pulse,
    output logic write_pulse
);

    // Tap positions
    localparam int R1 = TB_CELLS;
    localparam int RO = R1 + TO_CELLS;
    localparam int R2 = R1 + T1_CELLS;
    localparam int R3 = R2 + T2_CELLS;
    localparam int R4 = R3 + TS_CELLS;
    localparam int R5 = R4 + TE_CELLS;
    localparam int W1 = TW_CELLS;
    localparam int W2 = W1 + TP_CELLS;
    localparam int W3 = W2 + TG_CELLS;
    localparam int W4 = W3 + TQ_CELLS;

    logic [R5:0] read_tap;
    logic [W4:0] write_tap;
    logic        read_next, write_next;
    logic        read_clear_n, write_clear_n;
    logic        read_shaped, equalize_shaped, reference_shaped, sense_shaped, stop_shaped;
    logic        write_shaped, word_shaped, row_read, row_write, low;

    // ==========================================================================
    // Start flops
    // ==========================================================================
    // Each flop is cleared by the last tap of its own chain, so the sequence
    // ends without the falling clock edge.

    sg13g2_and2_1   read_mode  (.X(read_next),  .A(request), .B(wen));
    sg13g2_nor2b_1  write_mode (.Y(write_next), .A(wen),     .B_N(request));

    sg13g2_nor2b_1  read_clear  (.Y(read_clear_n),  .A(read_tap[R5]),  .B_N(rst_n));
    sg13g2_nor2b_1  write_clear (.Y(write_clear_n), .A(write_tap[W4]), .B_N(rst_n));

    sg13g2_dfrbpq_1 read_start (
        .Q       (read_tap[0]),
        .CLK     (gated_clk),
        .D       (read_next),
        .RESET_B (read_clear_n)
    );
    sg13g2_dfrbpq_1 write_start (
        .Q       (write_tap[0]),
        .CLK     (gated_clk),
        .D       (write_next),
        .RESET_B (write_clear_n)
    );

    // ==========================================================================
    // Delay chains
    // ==========================================================================
    // T1 and T2 use the same cell, so their ratio holds over corners.

    // A chain that drains one cell at a time holds its start flop cleared for
    // as long as it took to fill, which at ss left no time for an access in
    // the next cycle. Every tap that shapes a pulse is therefore gated with
    // the start flop's output and falls right after the clear. The cells
    // between two gated taps drain while the next cycle's wave is still on
    // its way to them.

    for (genvar i = 0; i < R5; i++) begin : read_chain
        localparam bit GATED = (i + 1 == R1) || (i + 1 == RO) || (i + 1 == R2) ||
                               (i + 1 == R3) || (i + 1 == R4) || (i + 1 == R5);

        if (GATED) begin : gated
            logic delayed;

            sg13g2_dlygate4sd3_1 delay (.X(delayed), .A(read_tap[i]));
            sg13g2_and2_1        hold  (.X(read_tap[i + 1]), .A(delayed), .B(read_tap[0]));
        end else begin : plain
            sg13g2_dlygate4sd3_1 delay (.X(read_tap[i + 1]), .A(read_tap[i]));
        end
    end

    // The write chain is built from dlygate4sd1, whose delay at 1.08 V is the
    // same at -40 and 105 C. dlygate4sd3 slows by a fifth at 105 C, while the
    // cell flip that a write pulse must cover is slowest at -40 C, so a chain
    // of it sized for the cold flip does not fit the cycle when hot. A write
    // ends late in the cycle, so every TH_CELLS-th tap between the pulse taps
    // is gated too, and the chain drains within TH_CELLS cells of its clear.
    for (genvar i = 0; i < W4; i++) begin : write_chain
        localparam bit GATED = ((i + 1) % TH_CELLS == 0) || (i + 1 == W1) ||
                               (i + 1 == W2) || (i + 1 == W3) || (i + 1 == W4);

        if (GATED) begin : gated
            logic delayed;

            sg13g2_dlygate4sd1_1 delay (.X(delayed), .A(write_tap[i]));
            sg13g2_and2_1        hold  (.X(write_tap[i + 1]), .A(delayed), .B(write_tap[0]));
        end else begin : plain
            sg13g2_dlygate4sd1_1 delay (.X(write_tap[i + 1]), .A(write_tap[i]));
        end
    end

    // ==========================================================================
    // Pulse shaping
    // ==========================================================================
    // WL_RW and REF rise while EQ is still high, so the charge that their edge
    // couples through the cells into the bitlines is equalised away. REF then
    // stays high to the end and the reference current is stopped by REFSET,
    // because a falling REF would couple that charge back before SAE.
    //
    // Every pulse is (earlier tap AND NOT later tap) of one chain in one gate.
    // The chain fills and drains in tap order, so no gate input pair can
    // produce a hazard.

    sg13g2_nor2b_1 read_gate      (.Y(read_shaped),      .A(read_tap[R4]),  .B_N(read_tap[0]));
    sg13g2_nor2b_1 equalize_gate  (.Y(equalize_shaped),  .A(read_tap[RO]),  .B_N(read_tap[0]));
    sg13g2_nor2b_1 reference_gate (.Y(reference_shaped), .A(read_tap[R4]),  .B_N(read_tap[R1]));
    sg13g2_nor2b_1 row_read_gate  (.Y(row_read),         .A(read_tap[R4]),  .B_N(read_tap[R1]));
    sg13g2_nor2b_1 stop_gate      (.Y(stop_shaped),      .A(read_tap[R5]),  .B_N(read_tap[R2]));
    sg13g2_nor2b_1 sense_gate     (.Y(sense_shaped),     .A(read_tap[R4]),  .B_N(read_tap[R3]));

    sg13g2_nor2b_1 write_gate     (.Y(write_shaped),     .A(write_tap[W4]), .B_N(write_tap[0]));
    sg13g2_nor2b_1 row_write_gate (.Y(row_write),        .A(write_tap[W2]), .B_N(write_tap[W1]));
    sg13g2_nor2b_1 word_gate      (.Y(word_shaped),      .A(write_tap[W4]), .B_N(write_tap[W3]));

    // ==========================================================================
    // Merge stage
    // ==========================================================================
    // RW_EN merges both chains. Every other pulse passes the same cell with its
    // second input tied low, so REF_EN, SAE and W_EN keep their timing against
    // RW_EN. Only one chain runs in a cycle, so the idle input is always low.

    sg13g2_tielo idle (.L_LO(low));

    sg13g2_or2_1 row_merge       (.X(row_pulse),       .A(row_read),         .B(row_write));
    sg13g2_or2_1 read_merge      (.X(read_pulse),      .A(read_shaped),      .B(low));
    sg13g2_or2_1 equalize_merge  (.X(equalize_pulse),  .A(equalize_shaped),  .B(low));
    sg13g2_or2_1 reference_merge (.X(reference_pulse), .A(reference_shaped), .B(low));
    sg13g2_or2_1 sense_merge     (.X(sense_pulse),     .A(sense_shaped),     .B(low));
    sg13g2_or2_1 stop_merge      (.X(stop_pulse),      .A(stop_shaped),      .B(low));
    sg13g2_or2_1 write_merge     (.X(write_pulse),     .A(write_shaped),     .B(low));
    sg13g2_or2_1 word_merge      (.X(word_pulse),      .A(word_shaped),      .B(low));

endmodule
