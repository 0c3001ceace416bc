// Enable changes within the model's knee and start delays: resets that come before the delayed actions are due.
`timescale 1ns/1ps

module logic_enable_change_tb;

    localparam int  COLUMNS = 4;
    localparam real RESET   = 1.9;

    // Input levels in LSB below the reset level: dark, segment 1, past the knee
    real level [COLUMNS];

    initial begin
        level[0] = 0.0;
        level[1] = 50.5;
        level[2] = 150.5;
        level[3] = 400.5;
    end

    logic        clk = 1'b0, rst_n = 1'b0;
    real         pixel [COLUMNS];
    logic [39:0] code;
    logic [3:0]  no_reset, comp;
    logic        valid;
    real         lsb;

    always #5 clk = !clk;

    sevlin_model #(.COLUMNS(COLUMNS)) readout (
        .clk(clk), .rst_n(rst_n), .range(1'b0), .knee_dly(3'd6), .knee_fine(2'd2), .pedestal(2'd0), .trim(3'd3),
        .pixel(pixel), .code(code), .no_reset(no_reset), .valid(valid), .comp(comp)
    );

    // STIMULUS
    // Reset level from count 2, signal level from count 95, as the benches give them
    always @(posedge clk) begin
        #1;
        if (readout.control.count == 10'd2)
            for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        if (readout.control.count == 10'd95)
            for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET - level[column] * lsb;
    end

    // Half a clock after the edge that starts a count
    task automatic after_edge(input int count);
        do @(negedge clk); while (readout.control.count != 10'(count));
    endtask

    task automatic codes(input string name);
        do @(negedge clk); while (!valid);
        for (int column = 0; column < COLUMNS; column++)
            $display("%s column %0d input %.1f code %0d no_reset %0d", name, column, level[column],
                     code[column*10 +: 10], no_reset[column]);
    endtask

    // The knee's enable edge at count 358, and the reset ramp's at count 30, each followed 5 ns later by a
    // reset, which drops every enable well inside the delays (20 ns by default).
    initial begin
        for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        #1 lsb = readout.slope1_1v024 * 1e-3 * 10.0 * readout.gain;
        #26 rst_n = 1'b1;
        codes("first row");

        after_edge(358);
        rst_n = 1'b0;
        #30 $display("knee after the enables fell: %b", readout.knee);
        @(negedge clk) rst_n = 1'b1;

        after_edge(30);
        rst_n = 1'b0;
        #30 $display("start after the enables fell: %b", readout.falling);
        @(negedge clk) rst_n = 1'b1;

        codes("row after the resets");
        $finish;
    end

    initial begin
        #30000;
        $display("no valid row");
        $fatal(1);
    end

endmodule
