// Reset test of column_ctrl: every output bit known at every clock edge once reset is asserted.
`timescale 1ns/1ps

module logic_reset;

    localparam int  COLUMNS = 4;
    localparam int  CLOCKS  = 1200;            // a part, after reset: more than two rows of 550
    localparam int  PARTS   = 2;
    localparam int  OUTPUTS = 4 + 16 + COLUMNS * 10 + COLUMNS + 1;
    localparam int  SEED    = 20;

    logic                 clk = 1'b0;
    logic                 rst_n = 1'b1;
    logic                 range = 1'b0;
    logic [2:0]           knee_dly = 3'd6;
    logic [1:0]           knee_fine = 2'd2;
    logic [1:0]           pedestal = 2'd0;
    logic [COLUMNS-1:0]   comp = '0;
    logic                 ramp_rst, ramp_ofs, az, az2, valid;
    logic [15:0]          en;
    logic [COLUMNS*10-1:0] code;
    logic [COLUMNS-1:0]   no_reset;

    column_ctrl #(.COLUMNS(COLUMNS)) dut (.*);

    always #5 clk = !clk;

    // CHECKS
    // Sampled 1 ns after every edge of the clock, once reset has been asserted
    logic [OUTPUTS-1:0] outputs, unknown = '0;
    logic               armed = 1'b0;
    int                 edges = 0;

    assign outputs = {ramp_rst, ramp_ofs, az, az2, en, code, no_reset, valid};

    always @(clk)
        if (armed) begin
            #1;
            for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
                if (outputs[bit_index] !== 1'b0 && outputs[bit_index] !== 1'b1) unknown[bit_index] = 1'b1;
            edges++;
        end

    function automatic string bit_name(input int bit_index);
        if (bit_index == 0)                    return "valid";
        if (bit_index < 1 + COLUMNS)           return $sformatf("no_reset[%0d]", bit_index - 1);
        if (bit_index < 1 + COLUMNS * 11)      return $sformatf("code[%0d]", bit_index - 1 - COLUMNS);
        if (bit_index < 17 + COLUMNS * 11)     return $sformatf("en[%0d]", bit_index - 1 - COLUMNS * 11);
        case (bit_index - 17 - COLUMNS * 11)
            0:       return "az2";
            1:       return "az";
            2:       return "ramp_ofs";
            default: return "ramp_rst";
        endcase
    endfunction

    // STIMULUS
    // Part 1 holds every input; part 2 toggles the comparators between clock edges, at random.
    logic toggling = 1'b0;
    int   seed = SEED;

    always @(posedge clk)
        if (toggling) begin
            #3;
            for (int column = 0; column < COLUMNS; column++)
                if ($urandom(seed) % 8 == 0) comp[column] = !comp[column];
        end

    task automatic part(input logic half, input logic [2:0] delay, input logic [1:0] fine, input logic [1:0] black,
                        input logic toggle);
        range     = half;
        knee_dly  = delay;
        knee_fine = fine;
        pedestal  = black;
        toggling  = 1'b0;
        comp      = '0;
        @(negedge clk);
        rst_n = 1'b0;
        armed = 1'b1;
        repeat (3) @(negedge clk);
        rst_n    = 1'b1;
        toggling = toggle;
        repeat (CLOCKS) @(negedge clk);
    endtask

    initial begin
        string path;
        int    log_file, count;
        if (!$value$plusargs("log=%s", path)) path = "logic_reset.log";
        log_file = $fopen(path, "w");
        if (log_file == 0) begin
            $display("logic_reset: cannot open %s", path);
            $fatal(1);
        end
        $display("logic_reset: planned %0d clock edges", PARTS * 2 * (CLOCKS + 3));

        part(1'b0, 3'd6, 2'd2, 2'd0, 1'b0);
        part(1'b1, 3'd3, 2'd1, 2'd3, 1'b1);
        armed = 1'b0;
        #2;

        count = 0;
        for (int bit_index = 0; bit_index < OUTPUTS; bit_index++)
            if (unknown[bit_index]) begin
                count++;
                $fdisplay(log_file, "unknown after reset: %s", bit_name(bit_index));
            end
        $fdisplay(log_file, "%0d clock edges checked, %0d output bits unknown", edges, count);
        $fclose(log_file);
        $display("logic_reset: %0d clock edges checked, %0d output bits unknown", edges, count);
        $finish;
    end

endmodule
