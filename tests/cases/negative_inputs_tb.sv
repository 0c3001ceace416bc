// Inputs below black through the model: the codes they give and the comparator before the signal ramp.
`timescale 1ns/1ps

module negative_inputs_tb;

    localparam int  COLUMNS = 4;
    localparam real RESET   = 1.9;
    localparam real LSB     = 1e-3;

    // Signal levels above the reset level, LSB: two past VOFS - VRST (16 LSB), a dark pixel, and one
    // whose crossing falls while the bus climbs back to VOFS
    real level [COLUMNS];

    initial begin
        level[0] = -20.0;
        level[1] = -40.0;
        level[2] = 0.0;
        level[3] = -10.0;
    end

    logic        clk = 1'b0, rst_n = 1'b0;
    real         pixel [COLUMNS];
    logic [39:0] code;
    logic [3:0]  no_reset, comp;
    logic        valid;

    always #5 clk = !clk;

    sevlin_model #(.COLUMNS(COLUMNS)) readout (
        .clk(clk), .rst_n(rst_n), .range(1'b0), .knee_dly(3'd6), .knee_fine(2'd2), .trim(3'd3), .pixel(pixel),
        .code(code), .no_reset(no_reset), .valid(valid), .comp(comp)
    );

    int tick = 0;

    initial begin
        for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
        #25 rst_n = 1'b1;
    end

    always @(posedge clk)
        if (rst_n) begin
            tick++;
            #1;
            if (tick == 95)
                for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET - level[column] * LSB;
            if (tick == 101)
                $display("comparator column 3 before the signal ramp: %b", comp[3]);
        end

    always @(negedge clk)
        if (valid) begin
            for (int column = 0; column < COLUMNS; column++)
                $display("column %0d input %.1f code %0d", column, level[column], code[column*10 +: 10]);
            $finish;
        end

    initial begin
        #20000;
        $display("no valid row");
        $fatal(1);
    end

endmodule
