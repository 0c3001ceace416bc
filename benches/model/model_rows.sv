// Rows of the real-number model: four columns a row at given inputs, or a dense sweep of a range in every column.
`timescale 1ns/1ps

module model_rows;

    // Model column m carries measured column m % MEASURED; its copies share a sweep between them.
    localparam int  MEASURED = 4;
    localparam int  COPIES   = 4;
    localparam int  COLUMNS  = MEASURED * COPIES;
    localparam real PERIOD  = 10.0;
    localparam real RESET   = 1.9;               // pixel's reset level on the column line

    // SETTINGS
    // From plusargs, beside the model's own figures: +range=0 +knee_dly=6 +knee_fine=2 +pedestal=0 +trim=3,
    // then either +sweep_step=LSB +sweep_top=LSB (every measured column at each level) or +rows=N
    // +level0=V .. +level3=V.
    int  range_setting = 0, knee_dly_setting = 6, knee_fine_setting = 2, pedestal_setting = 0, trim_setting = 3;
    int  rows = 2;
    real sweep_step = 0.0, sweep_top = 1008.0;
    real fixed_level [MEASURED];

    initial begin
        real value;
        void'($value$plusargs("range=%d", range_setting));
        void'($value$plusargs("knee_dly=%d", knee_dly_setting));
        void'($value$plusargs("knee_fine=%d", knee_fine_setting));
        void'($value$plusargs("pedestal=%d", pedestal_setting));
        void'($value$plusargs("trim=%d", trim_setting));
        void'($value$plusargs("rows=%d", rows));
        void'($value$plusargs("sweep_step=%f", sweep_step));
        void'($value$plusargs("sweep_top=%f", sweep_top));
        for (int column = 0; column < MEASURED; column++) begin
            value = 0.0;
            void'($value$plusargs($sformatf("level%0d=%%f", column), value));
            fixed_level[column] = value;
        end
        if (sweep_step > 0.0) rows = $rtoi($ceil(sweep_top / sweep_step / COPIES));
    end

    // STIMULUS
    logic clk = 1'b0, rst_n = 1'b0;
    real  pixel [COLUMNS];
    real  level [COLUMNS];
    int   row = 0;
    real  lsb;

    always #(PERIOD / 2) clk = !clk;

    sevlin_model #(.COLUMNS(COLUMNS)) readout (
        .clk(clk), .rst_n(rst_n), .range(range_setting != 0), .knee_dly(3'(knee_dly_setting)),
        .knee_fine(2'(knee_fine_setting)), .pedestal(2'(pedestal_setting)), .trim(3'(trim_setting)), .pixel(pixel),
        .code(), .no_reset(), .valid(), .comp()
    );

    // One LSB is a count of segment 1 at the modelled slope, so the sweep spans the range as converted.
    initial begin
        for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        #1;
        lsb = (range_setting != 0 ? readout.slope1_0v512 : readout.slope1_1v024) * 1e-3 * PERIOD * readout.gain;
        #(1.5 * PERIOD) rst_n = 1'b1;
    end

    function automatic real input_level(input int index, input int column);
        if (sweep_step > 0.0) return (COPIES * index + column / MEASURED + 0.5) * sweep_step * lsb;
        return fixed_level[column % MEASURED];
    endfunction

    // Each row's inputs, half a clock after its edge: reset level once auto-zero holds the comparators,
    // signal level from the return to VOFS. A column line that moves before auto-zero is on makes a column
    // that never fired cross inside the signal window's last counts.
    always @(negedge clk) begin
        if (readout.control.count == 10'd2)
            for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        if (readout.control.count == 10'd95) begin
            for (int column = 0; column < COLUMNS; column++) begin
                level[column] = input_level(row, column);
                pixel[column] = RESET - level[column];
            end
        end
    end

    // RESULTS
    real reset_start, signal_start, knee_start;
    real reset_edge [MEASURED], signal_edge [MEASURED];

    always @(posedge readout.en[0])
        if (readout.control.count == 10'd30) reset_start = $realtime;
        else                                 signal_start = $realtime;

    always @(posedge readout.en[15]) knee_start = $realtime;
    always @(posedge readout.en[7])  if (range_setting != 0) knee_start = $realtime;

    for (genvar column = 0; column < MEASURED; column++) begin : edges
        always @(posedge readout.comp[column])
            if (readout.control.count >= 10'd30 && readout.control.count < 10'd102)
                reset_edge[column] = $realtime;
            else if (readout.control.count >= 10'd102)
                signal_edge[column] = $realtime;
    end

    always @(posedge clk)
        if (readout.valid) begin
            if (sweep_step > 0.0)
                for (int column = 0; column < COLUMNS; column++)
                    $display("sweep %0d %0d %.12e %0d %0d", row, column % MEASURED, level[column],
                             readout.code[column*10 +: 10], readout.no_reset[column]);
            else
                for (int column = 0; column < MEASURED; column++)
                    $display("row %0d column %0d level %.9f code %0d no_reset %0d reset_start %.4f signal_start %.4f knee_start %.4f reset_edge %.4f signal_edge %.4f",
                             row, column, level[column], readout.code[column*10 +: 10], readout.no_reset[column],
                             reset_start, signal_start, knee_start, reset_edge[column], signal_edge[column]);
            for (int column = 0; column < MEASURED; column++) begin
                reset_edge[column]  = -1.0;
                signal_edge[column] = -1.0;
            end
            row++;
            if (row == rows) $finish;
        end

endmodule
