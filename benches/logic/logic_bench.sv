// Self-checking bench of column_ctrl around the real-number model, both ranges, every knee_dly, knee_fine and pedestal.
`timescale 1ns/1ps

// EXPECTATION
// A crossing that reaches the counters u counts after its ramp's enable edge is counted as if it came
// at w = u + 2 - knee_dly, the synchroniser taking 2 counts. With a lag of L counts from the enable edge
// to the comparator's edge, every crossing of a ramp moves by the mismatch m = L + 2 - knee_dly:
//   reset count   down = floor(16 + m)                        (the reset crossing lies 16 LSB deep)
//   segment 1     up   = floor(16 + x + m),                   so code = x to the quantisation, whatever m
//   segment 2     up   = 256 + 4 floor(w - 256) + knee_fine,  knee_fine LSB into the 4-LSB bin holding w
// A segment-2 crossing moves 4 m LSB while the reset count moves m, so a knee_dly below the lag (m > 0)
// moves every segment-2 code by 4 m - m = 3 m LSB, and one above it by as much the other way. The
// segment-2 lag is a little shorter (faster comparator), so with m1 and m2 the shift is 4 m2 - m1, and
// knee_fine adds knee_fine - 2 from the bin's centre; the log gives it for every lane (about -1.1 LSB at
// knee_dly 6 and knee_fine 2, +16.9 at knee_dly 0).
// The next row's auto-zero begins at the clock edge that ends the signal ramp's 448 counts, and a
// comparator edge after it is not counted, whatever knee_dly: such a column reads 1023.
// A comparator already past its level as a window opens (an input beyond the ramp's reach below black,
// or a pixel raised through the reset ramp) counts there, at w = 0. The pedestal P (0, 4, 8 or 16 LSB)
// is added before the clamp: code = up - down + P, clamped to 0..1023.
// Here L is worked out from the model's own equations and figures: the ramp leaves VOFS its start delay
// after the enable edge, the bus follows it through a first-order lag (solved exactly, so the knee's
// transient is in it), and each comparator fires once the bus is its offset past the crossing, its delay
// after. The knee window's levels are then exact too. A crossing that the counters would see within EDGE
// of a clock edge may land on either side; such a check accepts both codes and is logged.

module logic_lane #(
    parameter int         RANGE     = 0,
    parameter int         KNEE_DLY  = 6,
    parameter int         KNEE_FINE = 2,
    parameter bit         TYPICAL   = 1'b0,        // the model's figures from plusargs +typical_NAME=VALUE
    parameter int         PEDESTAL  = 0,           // the pin, 0 to 3; a lane with one adds its cases below black
    parameter int         SWEEP     = 52,          // levels of the range's sweep
    parameter real        SPACING   = 20.0,        // LSB between them
    parameter real        PHASE     = 0.0,         // LSB, the first one's place past 0.5
    parameter logic [3:0] AZ_HIGH   = 4'b1010      // columns 1 and 3 sit high in every auto-zero
) (
    input  logic clk,
    input  logic rst_n,
    input  int   log_file,
    output int   checks,
    output int   failures,
    output int   unsure,
    output logic done
);

    localparam int  COLUMNS = 4;
    localparam real PERIOD  = 10.0;
    localparam real RESET   = 1.9;             // pixel's reset level on the column line, V
    localparam real EDGE    = 0.01;            // counts
    localparam int  TRIM    = 3;
    localparam int  BLACK   = PEDESTAL == 3 ? 16 : 4 * PEDESTAL;    // LSB

    // MODEL FIGURES
    // Read from the model once it has taken them: its defaults give a lag of 20 + 7 + 12 ns = 3.9 counts
    // in segment 1 and 20 + 7 + 10 ns = 3.7 in segment 2 at 1.024 V, so knee_dly 6 matches it within 0.3.
    real  slope1, slope2, lsb, tau, line_delay, knee_delay;
    real  offset [2], start_delay [2];         // reset ramp, signal ramp
    real  lag [COLUMNS], threshold [COLUMNS];  // ns, LSB
    logic ready = 1'b0;

    initial begin
        wait (dut.readout.configured);
        slope1         = RANGE != 0 ? dut.readout.slope1_0v512 : dut.readout.slope1_1v024;        // V/us
        slope2         = RANGE != 0 ? dut.readout.slope2_0v512 : dut.readout.slope2_1v024;
        lsb            = (1.0 + dut.readout.trim_step * (TRIM - 3)) * slope1 * 1e-3 * PERIOD;   // V
        tau            = dut.readout.tau / PERIOD;                                            // counts
        line_delay     = dut.readout.line_delay;
        knee_delay     = RANGE != 0 ? dut.readout.knee_delay_0v512 : dut.readout.knee_delay_1v024;
        offset[0]      = (RANGE != 0 ? dut.readout.reset_offset_0v512 : dut.readout.reset_offset_1v024) / lsb;
        offset[1]      = (RANGE != 0 ? dut.readout.offset_0v512 : dut.readout.offset_1v024) / lsb;
        start_delay[0] = RANGE != 0 ? dut.readout.reset_start_delay_0v512 : dut.readout.reset_start_delay_1v024;
        start_delay[1] = RANGE != 0 ? dut.readout.start_delay_0v512 : dut.readout.start_delay_1v024;
        for (int column = 0; column < COLUMNS; column++) begin
            lag[column]       = dut.readout.lag[column];
            threshold[column] = dut.readout.threshold[column] / lsb;
        end
        ready = 1'b1;
    end

    // CASES
    // Inputs in LSB below the pixel's reset level. Through the reset ramp a dropped reset holds the pixel
    // 100 LSB low, past the reach of its 64 counts, and a raised one 20 LSB high, above the ramp's start,
    // so that the reset window opens on a crossing. Columns 1 and 3 are high through every auto-zero, so
    // their cases beyond full scale (1100 and 1007.5 LSB) must still read 1023.
    localparam int BELOW = PEDESTAL != 0 ? 8 : 0;
    localparam int CASES = 44 + BELOW + SWEEP;
    localparam int ROWS  = CASES / COLUMNS;

    real  level [CASES];
    real  held [CASES];                        // LSB below the reset level through the reset ramp

    initial begin
        for (int index = 0; index < CASES; index++) held[index] = 0.0;
        wait (ready);

        // Dark, one count either side of the reset crossing, beyond full scale
        level[0] = 0.0;
        level[1] = -1.0;
        level[2] = 1.0;
        level[3] = 1100.0;

        // No reset crossing, then the top of the range
        level[4] = 0.0;     held[4] = 100.0;
        level[5] = 500.5;   held[5] = 100.0;
        level[6] = 999.5;
        level[7] = 1007.5;

        // Knee window, 16 LSB around the knee at 240
        for (int step = 0; step < 32; step++) level[8 + step] = 232.25 + 0.5 * step;

        // Edges half a count before and after the next row's auto-zero begins, low and high in it
        level[40] = input_for(447.5, 0);
        level[41] = input_for(447.5, 1);
        level[42] = input_for(448.5, 2);
        level[43] = input_for(448.5, 3);

        // Below black, down to beyond the ramp's reach, which reads P less the reset count, clamped at 0;
        // the top's crossings after a raised reset, P past 1023; no reset crossing near P.
        if (BELOW != 0) begin
            level[44] = -2.0;
            level[45] = -8.0;
            level[46] = -15.5;
            level[47] = -40.0;
            level[48] = input_for(447.5, 0);    held[48] = -20.0;
            level[49] = input_for(447.5, 1);    held[49] = -20.0;
            level[50] = 48.5;                   held[50] = 100.0;
            level[51] = 40.5;                   held[51] = 100.0;
        end

        // Sweep of the range
        for (int step = 0; step < SWEEP; step++) level[44 + BELOW + step] = 0.5 + PHASE + SPACING * step;
    end

    // DUT
    real         pixel [COLUMNS];
    logic [39:0] code;
    logic [3:0]  no_reset;
    logic        valid;

    // Icarus binds a string parameter from a literal only, so each lane names its model's prefix outright.
    if (TYPICAL) begin : dut
        sevlin_model #(.COLUMNS(COLUMNS), .PREFIX("typical_"), .AZ_HIGH(AZ_HIGH)) readout (
            .clk(clk), .rst_n(rst_n), .range(RANGE != 0), .knee_dly(3'(KNEE_DLY)), .knee_fine(2'(KNEE_FINE)),
            .pedestal(2'(PEDESTAL)), .trim(3'(TRIM)), .pixel(pixel), .code(code), .no_reset(no_reset), .valid(valid),
            .comp()
        );
    end else begin : dut
        sevlin_model #(.COLUMNS(COLUMNS), .AZ_HIGH(AZ_HIGH)) readout (
            .clk(clk), .rst_n(rst_n), .range(RANGE != 0), .knee_dly(3'(KNEE_DLY)), .knee_fine(2'(KNEE_FINE)),
            .pedestal(2'(PEDESTAL)), .trim(3'(TRIM)), .pixel(pixel), .code(code), .no_reset(no_reset), .valid(valid),
            .comp()
        );
    end

    // LAG
    // Bus depth below VOFS in LSB, t counts after the ramp leaves VOFS, the knee at t = knee
    function automatic real bus_depth(input real t, input real knee);
        real depth;
        depth = t - tau * (1.0 - $exp(-t / tau));
        if (t > knee)
            depth += (slope2 / slope1 - 1.0) * ((t - knee) - tau * (1.0 - $exp(-(t - knee) / tau)));
        return depth;
    endfunction

    // Counts from a ramp's enable edge to a column's comparator edge for a crossing depth LSB below VOFS,
    // or -1 when the ramp gives no edge: the bus does not get there before the ramp stops (after 64 or
    // 448 counts of enable), or is past it before the ramp starts.
    function automatic real edge_counts(input real depth, input logic signal, input int column);
        real start, knee, stop, early, late, middle, reach;
        start = (line_delay + start_delay[signal]) / PERIOD;
        knee  = signal ? 256.0 + (knee_delay - start_delay[1]) / PERIOD : 1e9;
        stop  = (signal ? 448.0 : 64.0) - start_delay[signal] / PERIOD;
        reach = depth + threshold[column];
        if (reach <= 0.0 || bus_depth(stop, knee) < reach) return -1.0;
        early = 0.0;
        late  = stop;
        repeat (60) begin
            middle = 0.5 * (early + late);
            if (bus_depth(middle, knee) < reach) early = middle;
            else                                  late  = middle;
        end
        return start + late + lag[column] / PERIOD;
    endfunction

    // The input whose signal edge comes edge_at counts after the enable edge
    function automatic real input_for(input real edge_at, input int column);
        real early, late, middle, edge_is;
        early = 256.0;
        late  = 1100.0;
        repeat (60) begin
            middle  = 0.5 * (early + late);
            edge_is = edge_counts(offset[1] + middle, 1'b1, column);
            if (edge_is >= 0.0 && edge_is < edge_at) early = middle;
            else                                     late  = middle;
        end
        return 0.5 * (early + late);
    endfunction

    // CODE
    // From the two crossings as the counters see them, w counts into each counting window. A signal edge
    // comes w - 2 + knee_dly counts after the enable edge, and counts only before the ramp's 448 end.
    // NEVER marks a ramp that gives no edge, AHEAD a comparator past its level before the ramp starts;
    // a check's EDGE margins leave each where it is.
    localparam real NEVER = -1e9;
    localparam real AHEAD = -1e6;

    function automatic real counted(input real w);
        return w > 0.5 * AHEAD ? w : w > 0.5 * NEVER ? 0.0 : NEVER;
    endfunction

    function automatic logic missed(input real reset_w);
        return !(counted(reset_w) >= 0.0 && counted(reset_w) < 64.0);
    endfunction

    function automatic int code_from(input real reset_w, input real signal_w);
        int  down, up, total;
        real w;
        down = missed(reset_w) ? 64 : $rtoi($floor(counted(reset_w)));
        w    = counted(signal_w);
        if (!(w >= 0.0 && w < 448.0 && w - 2.0 + KNEE_DLY < 448.0)) return 1023;
        up    = $rtoi($floor(w));
        if (up >= 256) up = 256 + 4 * (up - 256) + KNEE_FINE;
        total = up - down + BLACK;
        return total < 0 ? 0 : total > 1023 ? 1023 : total;
    endfunction

    function automatic real seen_at(input real depth, input logic signal, input int column);
        real edge_at;
        if (depth + threshold[column] <= 0.0) return AHEAD;
        edge_at = edge_counts(depth, signal, column);
        return edge_at < 0.0 ? NEVER : edge_at + 2.0 - KNEE_DLY;
    endfunction

    // STIMULUS
    int tick = 0, row = 0;

    always @(posedge clk)
        if (rst_n) begin
            tick++;
            #1;
            if (tick % 550 == 0) begin
                row = tick / 550;
                for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;
            end
            if (tick % 550 == 25 && row < ROWS)
                for (int column = 0; column < COLUMNS; column++)
                    if (held[row * COLUMNS + column] != 0.0) pixel[column] = RESET - held[row * COLUMNS + column] * lsb;
            if (tick % 550 == 95 && row < ROWS)
                for (int column = 0; column < COLUMNS; column++)
                    pixel[column] = RESET - level[row * COLUMNS + column] * lsb;
        end

    initial for (int column = 0; column < COLUMNS; column++) pixel[column] = RESET;

    // CHECKS
    int    result_row = 0;
    string name;

    // Icarus pads the shorter of two string literals in a conditional, so the lane's name is built in steps.
    initial begin
        name = $sformatf("range %0d knee_dly %0d knee_fine %0d", RANGE, KNEE_DLY, KNEE_FINE);
        if (PEDESTAL != 0) name = $sformatf("%s pedestal %0d", name, PEDESTAL);
        if (TYPICAL)       name = {"typical ", name};
    end

    initial begin
        real lag_reset, lag_signal, mismatch_reset, mismatch_signal;
        checks   = 0;
        failures = 0;
        unsure   = 0;
        done     = 1'b0;
        wait (ready);
        lag_reset       = edge_counts(offset[0], 1'b0, 0) - offset[0];
        lag_signal      = edge_counts(400.0, 1'b1, 0) - (256.0 + (400.0 - 256.0) * slope1 / slope2);
        mismatch_reset  = lag_reset + 2.0 - KNEE_DLY;
        mismatch_signal = lag_signal + 2.0 - KNEE_DLY;
        #1;
        $fdisplay(log_file, "%s: column 0's lag %.4f counts in segment 1 and %.4f in segment 2, mismatch %.4f and %.4f, segment-2 codes move %.4f LSB",
                  name, lag_reset, lag_signal, mismatch_reset, mismatch_signal, 4.0 * mismatch_signal - mismatch_reset + KNEE_FINE - 2.0);
    end

    always @(negedge clk)
        if (valid && !done) begin
            for (int column = 0; column < COLUMNS; column++) begin
                int   index, want;
                int   near [4];
                real  reset_w, signal_w;
                logic ok, either;
                logic [9:0] got;
                string verdict, note, margin;
                index    = result_row * COLUMNS + column;
                reset_w  = seen_at(offset[0] + held[index], 1'b0, column);
                signal_w = seen_at(offset[1] + level[index], 1'b1, column);
                want     = code_from(reset_w, signal_w);
                near[0]  = code_from(reset_w - EDGE, signal_w - EDGE);
                near[1]  = code_from(reset_w - EDGE, signal_w + EDGE);
                near[2]  = code_from(reset_w + EDGE, signal_w - EDGE);
                near[3]  = code_from(reset_w + EDGE, signal_w + EDGE);
                either   = 1'b0;
                for (int corner = 0; corner < 4; corner++) either |= near[corner] != want;
                // An unknown bit in a code or flag matches no expected value
                got = code[column*10 +: 10];
                ok  = got === 10'(want);
                if (either)
                    for (int corner = 0; corner < 4; corner++) ok |= got === 10'(near[corner]);
                ok &= no_reset[column] === missed(reset_w);
                checks++;
                if (either) unsure++;
                if (!ok) failures++;
                verdict = ok ? "pass" : "FAIL";
                note    = held[index] > 0.0 ? " (reset dropped)" : held[index] < 0.0 ? " (reset raised)" : "";
                if (dut.readout.az_high[column]) note = {note, " (high in auto-zero)"};
                margin  = either ? " (near an edge)" : "";
                $fdisplay(log_file, "%s %s row %0d column %0d level %.2f%s: code %0d expected %0d%s, no_reset %b expected %b, seen at %.3f and %.3f",
                          verdict, name, result_row, column, level[index], note, got, want, margin,
                          no_reset[column], missed(reset_w), reset_w, signal_w);
            end
            result_row++;
            if (result_row == ROWS) done = 1'b1;
        end

endmodule

module logic_bench;

    localparam int LANES = 64;                 // both ranges at every knee_dly and knee_fine
    localparam int ALL   = LANES + 4;          // then a lane at each pedestal and the typical lane

    logic clk = 1'b0, rst_n = 1'b0;
    int   log_file;
    int   checks [ALL], failures [ALL], unsure [ALL];
    logic [ALL-1:0] done;

    always #5 clk = !clk;

    // The four knee_fine lanes of a knee_dly share its sweep, 5 LSB apart between them and 20 LSB in each.
    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        logic_lane #(.RANGE(lane / 32), .KNEE_DLY(lane / 4 % 8), .KNEE_FINE(lane % 4), .PHASE(5.0 * (lane % 4))) bench (
            .clk(clk), .rst_n(rst_n), .log_file(log_file), .checks(checks[lane]),
            .failures(failures[lane]), .unsure(unsure[lane]), .done(done[lane])
        );
    end

    // Each pedestal on a lane of its own: below black, the top's clamp and no reset crossing beside the
    // cases of every lane, with a sweep of 44 levels 22 LSB apart. Pedestal 3 takes the typical figures.
    logic_lane #(.RANGE(0), .KNEE_DLY(2), .KNEE_FINE(3), .PEDESTAL(1), .SWEEP(44), .SPACING(22.0), .PHASE(2.5)) pedestal_4 (
        .clk(clk), .rst_n(rst_n), .log_file(log_file), .checks(checks[LANES]),
        .failures(failures[LANES]), .unsure(unsure[LANES]), .done(done[LANES])
    );

    logic_lane #(.RANGE(1), .KNEE_DLY(3), .KNEE_FINE(1), .PEDESTAL(2), .SWEEP(44), .SPACING(22.0), .PHASE(7.5)) pedestal_8 (
        .clk(clk), .rst_n(rst_n), .log_file(log_file), .checks(checks[LANES + 1]),
        .failures(failures[LANES + 1]), .unsure(unsure[LANES + 1]), .done(done[LANES + 1])
    );

    logic_lane #(.RANGE(0), .KNEE_DLY(5), .KNEE_FINE(0), .TYPICAL(1'b1), .PEDESTAL(3), .SWEEP(44), .SPACING(22.0),
                 .PHASE(12.5)) pedestal_16 (
        .clk(clk), .rst_n(rst_n), .log_file(log_file), .checks(checks[LANES + 2]),
        .failures(failures[LANES + 2]), .unsure(unsure[LANES + 2]), .done(done[LANES + 2])
    );

    // The block runs' figures at tt, nominal sample, at the knee settings chosen from them
    logic_lane #(.RANGE(0), .KNEE_DLY(5), .KNEE_FINE(0), .TYPICAL(1'b1)) typical (
        .clk(clk), .rst_n(rst_n), .log_file(log_file), .checks(checks[LANES + 3]),
        .failures(failures[LANES + 3]), .unsure(unsure[LANES + 3]), .done(done[LANES + 3])
    );

    initial begin
        string path;
        int    planned, total, failed, edges;
        if (!$value$plusargs("log=%s", path)) path = "logic_bench.log";
        log_file = $fopen(path, "w");
        if (log_file == 0) begin
            $display("logic_bench: cannot open %s", path);
            $fatal(1);
        end
        planned = LANES * lanes[0].bench.CASES + pedestal_4.CASES + pedestal_8.CASES + pedestal_16.CASES + typical.CASES;
        $display("logic_bench: planned %0d checks", planned);

        #25 rst_n = 1'b1;
        fork
            wait (&done);
            #((typical.ROWS + 3) * 550 * 10.0);
        join_any

        total  = 0;
        failed = 0;
        edges  = 0;
        for (int lane = 0; lane < ALL; lane++) begin
            total  += checks[lane];
            failed += failures[lane];
            edges  += unsure[lane];
        end
        $fdisplay(log_file, "%0d checks, %0d failures, %0d near a clock edge", total, failed, edges);
        $fclose(log_file);
        $display("logic_bench: %0d checks, %0d failures, %0d near a clock edge", total, failed, edges);
        $finish;
    end

endmodule
