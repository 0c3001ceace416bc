// Control logic as ngspice's d_cosim sees it: one input vector, one output vector, codes in the log.
`timescale 1ns/1ps

module logic_cosim (
    input  logic [13:0] in,        // clk rst_n range knee_dly[2:0] knee_fine[1:0] pedestal[1:0] comp[3:0]
    output logic [19:0] lines      // rst_n ofs az_n az2_n en[15:0]
);

    // d_cosim holds every output at 0 until the logic runs, so the lines that are high in reset
    // leave inverted and the bench inverts them back: the operating point then sees the reset state.
    logic ramp_rst, az, az2;
    assign lines[19] = !ramp_rst;
    assign lines[17] = !az;
    assign lines[16] = !az2;

    logic [39:0] code;
    logic [3:0]  no_reset;
    logic        valid;
    int          row = 0;

    column_ctrl control (
        .clk(in[13]), .rst_n(in[12]), .range(in[11]), .knee_dly(in[10:8]), .knee_fine(in[7:6]), .pedestal(in[5:4]),
        .comp(in[3:0]), .ramp_rst(ramp_rst), .ramp_ofs(lines[18]), .az(az), .az2(az2), .en(lines[15:0]),
        .code(code), .no_reset(no_reset), .valid(valid)
    );

    // Codes latched at the end of each row's signal window, printed for the bench
    always @(posedge in[13])
        if (valid) begin
            row++;
            $display("knee_dly = %0d", in[10:8]);
            $display("knee_fine = %0d", in[7:6]);
            $display("pedestal = %0d", in[5:4]);
            for (int column = 0; column < 4; column++) begin
                $display("code_row%0d_col%0d = %0d", row, column, code[column*10 +: 10]);
                $display("no_reset_row%0d_col%0d = %0d", row, column, no_reset[column]);
            end
        end

endmodule
