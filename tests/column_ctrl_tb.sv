// Self-checking testbench of column_ctrl against a real-valued ramp and ideal comparators, and of its row timing.
`timescale 1ns/1ps

// ROW TIMING
// column_ctrl alone at each knee_dly: every line after every clock edge from rst_n's rise through the
// second valid, against the datasheet's row timing. Counts are clock edges after rst_n rises, and a line
// changes at the edge that starts its count. Each line at each knee_dly is one check.
module column_ctrl_row_timing (
    output int   passed,
    output int   failed,
    output logic done
);

    localparam int ROW         = 550;
    localparam int AZ_OFF      = 18;
    localparam int AZ2_OFF     = 20;
    localparam int OFS_ON      = 27;          // and RST off
    localparam int RESET_RAMP  = 30;          // OFS off, segment-1 units on
    localparam int RETURN      = 94;          // units to DUMP, RST on
    localparam int RETURN_OFS  = 99;          // RST off, OFS on, as long as before the reset ramp
    localparam int SIGNAL_RAMP = 102;         // OFS off, segment-1 units on
    localparam int KNEE        = 358;         // segment-2 units on
    localparam int LINES       = 6;

    logic        clk = 1'b0, rst_n = 1'b0, range = 1'b0;
    logic [2:0]  knee_dly = 3'd0;
    logic [1:0]  knee_fine = 2'd2, pedestal = 2'd0;
    logic [3:0]  comp = '0;
    logic        ramp_rst, ramp_ofs, az, az2, valid;
    logic [15:0] en;
    logic [39:0] code;
    logic [3:0]  no_reset;

    column_ctrl dut (.*);

    always #5 clk = !clk;

    // The lines as the table has them after edge k, for a knee_dly of delay
    function automatic logic [15:0] wanted(input int line, input int k, input int delay);
        int count;
        count = k % ROW;
        case (line)
            0: return count < OFS_ON || (count >= RETURN && count < RETURN_OFS);
            1: return (count >= OFS_ON && count < RESET_RAMP) || (count >= RETURN_OFS && count < SIGNAL_RAMP);
            2: return count < AZ_OFF;
            3: return count < AZ2_OFF;
            4: return (count >= RESET_RAMP && count < RETURN) || (count >= SIGNAL_RAMP && count < KNEE) ? (range ? 16'h0003 : 16'h000F)
                    : count >= KNEE ? (range ? 16'h00FF : 16'hFFFF) : 16'h0000;
            default: return k >= ROW + delay && (k - ROW - delay) % ROW == 0;
        endcase
    endfunction

    function automatic logic [15:0] line_now(input int line);
        case (line)
            0: return ramp_rst;
            1: return ramp_ofs;
            2: return az;
            3: return az2;
            4: return en;
            default: return valid;
        endcase
    endfunction

    string names [LINES] = '{"RST", "OFS", "AZ", "AZ2", "EN", "valid"};

    initial begin
        int mismatch [LINES];
        passed = 0;
        failed = 0;
        done   = 1'b0;
        for (int delay = 0; delay < 8; delay++) begin
            knee_dly = 3'(delay);
            range    = delay % 2;
            for (int line = 0; line < LINES; line++) mismatch[line] = -1;
            @(negedge clk) rst_n = 1'b0;
            // Released between edges, so the next rising edge is edge 1; edge 0 is the state reset leaves
            @(negedge clk) rst_n = 1'b1;
            for (int k = 0; k <= 2 * ROW + delay + 1; k++) begin
                if (k > 0) @(posedge clk);
                #1;
                for (int line = 0; line < LINES; line++)
                    if (mismatch[line] < 0 && line_now(line) !== wanted(line, k, delay)) begin
                        mismatch[line] = k;
                        $display("FAIL row timing, knee_dly %0d: %s is %0h after edge %0d, expected %0h",
                                 delay, names[line], line_now(line), k, wanted(line, k, delay));
                    end
            end
            for (int line = 0; line < LINES; line++)
                if (mismatch[line] < 0) passed++;
                else                    failed++;
        end
        done = 1'b1;
    end

endmodule

module column_ctrl_tb;

    localparam int ROWS = 4;
    localparam real OFFSET = 0.37;         // comparator offset, LSB, keeps crossings off the clock edges

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       range = 1'b0;
    logic [2:0] knee_dly = 3'd2;
    logic [1:0] knee_fine = 2'd2;
    logic [1:0] pedestal = 2'd0;
    logic [3:0] comp;
    logic       ramp_rst, ramp_ofs, az, az2, valid;
    logic [15:0] en;
    logic [39:0] code;
    logic [3:0] no_reset;

    column_ctrl dut (.*);

    always #5 clk = !clk;

    // CASES
    // Each row gives every column a reset level and an input, both in LSB, and says whether its
    // comparator sits high through the auto-zero that ends the row's signal window.
    real  reset_level [ROWS][4];
    real  input_level [ROWS][4];
    logic high_in_az [ROWS][4];
    real  lag_ns, lead_ns;

    task automatic plan(input int row, input int column, input real reset, input real signal,
                        input logic az_high = 1'b0);
        reset_level[row][column] = reset;
        input_level[row][column] = signal;
        high_in_az[row][column]  = az_high;
    endtask

    // The input that puts the signal crossing u counts into the signal ramp.
    function automatic real input_at(input real u);
        real ramp;
        ramp = u < 256.0 ? 16.0 - u : 16.0 - 256.0 - 4.0 * (u - 256.0);
        return -OFFSET - ramp;
    endfunction

    // Ideal code: whole periods before each crossing, CDS, the pedestal, clamp. The next row's auto-zero
    // begins as the ramp's 448 counts end, and a comparator edge that comes after it is not counted. A
    // comparator past its level before a ramp starts counts as its window opens.
    function automatic int expected(input real reset, input real signal);
        real u_signal, u_reset, pixel;
        int  down, up, total;
        u_reset = 16.0 - reset;
        down    = u_reset < 0.0 ? 0 : u_reset < 64.0 ? $floor(u_reset) : 64;
        pixel   = reset - signal;
        u_signal = 16.0 - pixel;
        if (u_signal >= 256.0) u_signal = 256.0 + (u_signal - 256.0) / 4.0;
        if (u_signal >= 448.0) return 1023;
        if (u_signal + (lag_ns - lead_ns) / 10.0 >= 448.0) return 1023;
        up = u_signal < 0.0 ? 0 : u_signal < 256.0 ? $floor(u_signal) : 256 + 4 * $floor(u_signal - 256.0) + knee_fine;
        total = up - down + (pedestal == 2'd3 ? 16 : 4 * pedestal);
        if (total < 0) return 0;
        if (total > 1023) return 1023;
        return total;
    endfunction

    // RAMP AND PIXELS
    real ramp = 0.0, slope = 0.0, pixel [4];
    int  row = 0, returns = 0;

    always @(en, ramp_ofs, ramp_rst)
        slope = $countones(en) * 0.025 / (range ? 0.5 : 1.0);     // LSB a ns

    always #0.05 begin
        if (ramp_rst)      ramp = 0.0;
        else if (ramp_ofs) ramp = 16.0;
        else               ramp = ramp - slope * 0.05;
    end

    // Auto-zero begins with the row, as the row before ends; RST also comes in the return, so AZ marks it
    logic [3:0] az_force = '0;

    task automatic row_start();
        returns = 0;
        for (int column = 0; column < 4; column++) begin
            pixel[column]    = -OFFSET + reset_level[row % ROWS][column];
            az_force[column] = high_in_az[(row + ROWS - 1) % ROWS][column];
        end
    endtask

    always @(posedge az) row_start();

    always @(posedge ramp_ofs) begin
        returns++;
        if (returns == 2) begin
            #20;
            for (int column = 0; column < 4; column++)
                pixel[column] = -OFFSET + reset_level[row % ROWS][column] - input_level[row % ROWS][column];
        end
    end

    // COMPARATORS
    // A lead looks ahead on the present slope, for a lag shorter than the synchroniser's two counts.
    // A column forced high in auto-zero rises with the line itself, the earliest that it can.
    logic [3:0] ahead, delayed;
    always #0.05
        for (int column = 0; column < 4; column++)
            ahead[column] = (ramp - slope * lead_ns) < pixel[column];

    always @(ahead) delayed <= #(lag_ns) ahead;

    assign comp = delayed | (az_force & {4{az}});

    // CHECKS
    int   passed = 0, failed = 0, rows_seen = 0;
    int   timing_passed, timing_failed;
    logic timing_done;

    column_ctrl_row_timing timing (.passed(timing_passed), .failed(timing_failed), .done(timing_done));

    task automatic check_row(input int index, input string name);
        for (int column = 0; column < 4; column++) begin
            int   got, want;
            logic known;
            known = !$isunknown(code[column*10 +: 10]) && !$isunknown(no_reset[column]);
            got   = code[column*10 +: 10];
            want  = expected(reset_level[index][column], input_level[index][column]);
            if (known && got == want && no_reset[column] == (16.0 - reset_level[index][column] >= 64.0)) passed++;
            else begin
                failed++;
                $display("FAIL %s row %0d column %0d: code %0d (%b), expected %0d, no_reset %b",
                         name, index, column, got, code[column*10 +: 10], want, no_reset[column]);
            end
        end
    endtask

    // Dark pixels, one count either side, mid segment 1; then every position inside one segment-2 bin
    task automatic dark_and_bin();
        plan(0, 0, 0.0, 0.0);
        plan(0, 1, 0.0, -1.0);
        plan(0, 2, 0.0, 1.0);
        plan(0, 3, 0.0, 100.5);
        plan(1, 0, 0.0, input_at(300.1));
        plan(1, 1, 0.0, input_at(300.3));
        plan(1, 2, 0.0, input_at(300.6));
        plan(1, 3, 0.0, input_at(300.9));
    endtask

    // Both sides of the knee. A lead looks ahead on the present slope only, so with a lead the
    // crossings stay two counts clear of the knee.
    task automatic near_knee(input logic close);
        plan(2, 0, 0.0, input_at(close ? 255.5 : 253.5));
        plan(2, 1, 0.0, input_at(close ? 256.5 : 258.5));
        plan(2, 2, 0.0, input_at(close ? 257.5 : 259.5));
        plan(2, 3, 0.0, input_at(200.5));
    endtask

    // The bin's four positions, then both sides of the knee, in rows 0 and 1
    task automatic bin_first(input logic close);
        plan(0, 0, 0.0, input_at(300.1));
        plan(0, 1, 0.0, input_at(300.3));
        plan(0, 2, 0.0, input_at(300.6));
        plan(0, 3, 0.0, input_at(300.9));
        plan(1, 0, 0.0, input_at(close ? 255.5 : 253.5));
        plan(1, 1, 0.0, input_at(close ? 256.5 : 258.5));
        plan(1, 2, 0.0, input_at(close ? 257.5 : 259.5));
        plan(1, 3, 0.0, input_at(200.5));
    endtask

    // Last ramp count, never fires, no reset crossing, bright
    task automatic top();
        plan(3, 0, 0.0, input_at(447.5));
        plan(3, 1, 0.0, 2000.0);
        plan(3, 2, -60.0, 300.0);
        plan(3, 3, 0.0, input_at(446.5));
    endtask

    // Row boundary for a lag of lag counts: never fires; edge in the ramp's last count, one count after
    // it, both with the comparator high in auto-zero; a crossing in the ramp's last count.
    task automatic boundary(input int row, input real lag);
        plan(row, 0, 0.0, 2000.0, 1'b1);
        plan(row, 1, 0.0, input_at(lag > 0.0 ? 447.5 - lag : 447.5), 1'b1);
        plan(row, 2, 0.0, input_at(448.5 - lag), 1'b1);
        plan(row, 3, 0.0, input_at(447.5));
    endtask

    // Every pedestal: dark, below black (beyond the ramp's reach in column 2), no reset crossing; then the
    // top's last count after a raised reset, which passes 1023 by the pedestal, and a column that never fires
    task automatic black_level();
        plan(0, 0, 0.0, 0.0);
        plan(0, 1, 0.0, -2.0);
        plan(0, 2, 0.0, -40.0);
        plan(0, 3, -60.0, 300.0);
        plan(1, 0, 20.0, 20.0 + input_at(447.5));
        plan(1, 1, 0.0, -8.0);
        plan(1, 2, -60.0, 60.5);
        plan(1, 3, 0.0, 2000.0);
    endtask

    task automatic run(input string name, input int delay, input real lag, input logic half,
                       input logic [1:0] fine = 2'd2, input int rows = ROWS, input logic [1:0] black = 2'd0);
        knee_dly  = delay;
        knee_fine = fine;
        pedestal  = black;
        lag_ns    = lag > 0.0 ? lag : 0.0;
        lead_ns   = lag < 0.0 ? -lag : 0.0;
        range     = half;
        row       = 0;
        rst_n     = 1'b0;
        #1 row_start();                // AZ may be on already, from the last run's final row
        repeat (3) @(posedge clk);
        rst_n = 1'b1;
        rows_seen = 0;
        while (rows_seen < rows) begin
            @(posedge clk);
            if (valid) begin
                check_row(rows_seen, name);
                rows_seen++;
            end
            if (dut.count == 549) row++;
        end
    endtask

    initial begin
        for (int column = 0; column < 4; column++) begin
            pixel[column] = 0.0;
            for (int index = 0; index < ROWS; index++) plan(index, column, 0.0, 0.0);
        end

        dark_and_bin();
        near_knee(1'b1);
        top();
        run("knee_dly 2, lag 0 ns", 2, 0.0, 1'b0);
        run("knee_dly 7, lag 50 ns", 7, 50.0, 1'b0);
        near_knee(1'b0);
        run("knee_dly 0, lag -20 ns", 0, -20.0, 1'b0);
        near_knee(1'b1);
        run("knee_dly 5, lag 30 ns, 0.512 V", 5, 30.0, 1'b1);

        // Every knee_fine on the bin and knee cases, in the first two rows
        for (int fine = 0; fine < 4; fine++) begin
            if (fine == 2) continue;
            bin_first(1'b1);
            run($sformatf("knee_dly 2, lag 0 ns, knee_fine %0d", fine), 2, 0.0, 1'b0, 2'(fine), 2);
            bin_first(1'b0);
            run($sformatf("knee_dly 7, lag 50 ns, 0.512 V, knee_fine %0d", fine), 7, 50.0, 1'b1, 2'(fine), 2);
        end

        // Row boundary at every knee_dly, its lag knee_dly - 2 counts, in the first row. Icarus pads the
        // shorter of two string literals in a conditional, so the name is built in steps.
        for (int delay = 0; delay < 8; delay++) begin
            string name;
            name = $sformatf("row boundary, knee_dly %0d, lag %0d ns", delay, 10 * (delay - 2));
            if (delay % 2) name = {name, ", 0.512 V"};
            boundary(0, delay - 2.0);
            run(name, delay, 10.0 * (delay - 2), delay % 2, 2'(delay % 4), 1);
        end

        // Every pedestal on its cases, in the first two rows
        for (int black = 0; black < 4; black++) begin
            black_level();
            run($sformatf("pedestal %0d", black), 2, 0.0, 1'b0, 2'd2, 2, 2'(black));
        end

        wait (timing_done);
        passed += timing_passed;
        failed += timing_failed;
        $display("%0d passed, %0d failed", passed, failed);
        $finish;
    end

endmodule
