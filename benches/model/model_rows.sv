// Rows of the real-number model: four columns a row at given inputs, or every code of a range.
`timescale 1ns/1ps

module model_rows #(
    parameter real VRST              = 2.45,
    parameter real OFFSET_1V024      = 16e-3,
    parameter real OFFSET_0V512      = 8e-3,
    parameter real RESET_OFFSET_1V024 = 16e-3,
    parameter real RESET_OFFSET_0V512 = 8e-3,
    parameter real SLOPE1_1V024      = 0.1,
    parameter real SLOPE2_1V024      = 0.4,
    parameter real SLOPE1_0V512      = 0.05,
    parameter real SLOPE2_0V512      = 0.2,
    parameter real START_DELAY_1V024 = 20.0,
    parameter real START_DELAY_0V512 = 20.0,
    parameter real RESET_START_DELAY_1V024 = 20.0,
    parameter real RESET_START_DELAY_0V512 = 20.0,
    parameter real KNEE_DELAY_1V024  = 20.0,
    parameter real KNEE_DELAY_0V512  = 20.0,
    parameter real LINE_DELAY        = 0.0,
    parameter real TAU               = 7.0,
    parameter real DELAY_SEG1        = 12.0,
    parameter real DELAY_SEG2        = 10.0,

    parameter int  RANGE             = 0,
    parameter int  KNEE_DLY          = 6,
    parameter int  KNEE_FINE         = 2,
    parameter int  TRIM              = 3,
    parameter int  SWEEP             = 1,        // 1: every code of the range, 0: LEVEL0..3 for ROWS rows
    parameter int  ROWS              = 2,
    parameter real LEVEL0            = 0.05,     // V below the pixel's reset level
    parameter real LEVEL1            = 0.2,
    parameter real LEVEL2            = 0.3,
    parameter real LEVEL3            = 0.83
);

    localparam int  COLUMNS = 4;
    localparam int  CODES   = 1024;
    localparam real PERIOD  = 10.0;
    localparam real RESET   = 1.9;               // pixel's reset level on the column line

    // STIMULUS
    logic clk = 1'b0, rst_n = 1'b0;
    real  pixel [COLUMNS];
    real  level [COLUMNS];
    int   rows, row = 0;
    real  lsb;

    always #(PERIOD / 2) clk = !clk;

    sevlin_model #(
        .VRST(VRST), .OFFSET_1V024(OFFSET_1V024), .OFFSET_0V512(OFFSET_0V512),
        .RESET_OFFSET_1V024(RESET_OFFSET_1V024), .RESET_OFFSET_0V512(RESET_OFFSET_0V512),
        .RESET_START_DELAY_1V024(RESET_START_DELAY_1V024), .RESET_START_DELAY_0V512(RESET_START_DELAY_0V512),
        .SLOPE1_1V024(SLOPE1_1V024), .SLOPE2_1V024(SLOPE2_1V024),
        .SLOPE1_0V512(SLOPE1_0V512), .SLOPE2_0V512(SLOPE2_0V512),
        .START_DELAY_1V024(START_DELAY_1V024), .START_DELAY_0V512(START_DELAY_0V512),
        .KNEE_DELAY_1V024(KNEE_DELAY_1V024), .KNEE_DELAY_0V512(KNEE_DELAY_0V512),
        .LINE_DELAY(LINE_DELAY), .TAU(TAU), .DELAY_SEG1(DELAY_SEG1), .DELAY_SEG2(DELAY_SEG2)
    ) readout (
        .clk(clk), .rst_n(rst_n), .range(RANGE != 0), .knee_dly(3'(KNEE_DLY)), .knee_fine(2'(KNEE_FINE)),
        .trim(3'(TRIM)), .pixel(pixel), .code(), .no_reset(), .valid(), .comp(), .ramp(), .bus()
    );

    // One LSB is a count of segment 1 at the modelled slope, so the sweep spans the range as converted.
    function automatic real input_level(input int index);
        if (SWEEP != 0)
            return (index + 0.5) * lsb;
        case (index % COLUMNS)
            0: return LEVEL0;
            1: return LEVEL1;
            2: return LEVEL2;
            default: return LEVEL3;
        endcase
    endfunction

    initial begin
        lsb  = (RANGE != 0 ? SLOPE1_0V512 : SLOPE1_1V024) * 1e-3 * PERIOD * (1.0 + 0.06 * (TRIM - 3));
        rows = SWEEP != 0 ? CODES / COLUMNS : ROWS;
        for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        #(2.5 * PERIOD) rst_n = 1'b1;
    end

    // Each row's inputs: reset level once auto-zero holds the comparators, signal level from the return to
    // VOFS. A column line that moves before auto-zero is on makes a column that never fired cross inside the
    // signal window's last counts.
    always @(posedge clk) begin
        #1;
        if (readout.control.count == 10'd2)
            for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        if (readout.control.count == 10'd95) begin
            for (int column = 0; column < COLUMNS; column++) begin
                level[column] = input_level(row * COLUMNS + column);
                pixel[column] = RESET - level[column];
            end
        end
    end

    // RESULTS
    real reset_start, signal_start, knee_start;
    real reset_edge [COLUMNS], signal_edge [COLUMNS];

    always @(posedge readout.en[0])
        if (readout.control.count == 10'd30) reset_start = $realtime;
        else                                 signal_start = $realtime;

    always @(posedge readout.en[15]) knee_start = $realtime;
    always @(posedge readout.en[7])  if (RANGE != 0) knee_start = $realtime;

    for (genvar column = 0; column < COLUMNS; column++) begin : edges
        always @(posedge readout.comp[column])
            if (readout.control.count >= 10'd30 && readout.control.count < 10'd102)
                reset_edge[column] = $realtime;
            else if (readout.control.count >= 10'd102)
                signal_edge[column] = $realtime;
    end

    always @(posedge clk)
        if (readout.valid) begin
            for (int column = 0; column < COLUMNS; column++)
                $display("row %0d column %0d level %.9f code %0d no_reset %0d reset_start %.4f signal_start %.4f knee_start %.4f reset_edge %.4f signal_edge %.4f",
                         row, column, level[column], readout.code[column*10 +: 10], readout.no_reset[column],
                         reset_start, signal_start, knee_start, reset_edge[column], signal_edge[column]);
            for (int column = 0; column < COLUMNS; column++) begin
                reset_edge[column]  = -1.0;
                signal_edge[column] = -1.0;
            end
            row++;
            if (row == rows) $finish;
        end

endmodule
