// Real-number model of the Sevlin readout: PWL ramp, buffer lag and column comparators around the control logic.
`timescale 1ns/1ps

module sevlin_model #(
    parameter int                 COLUMNS = 4,
    parameter string              PREFIX  = "",    // this instance's figures come from plusargs +PREFIXname=value
    parameter logic [COLUMNS-1:0] AZ_HIGH = '0     // columns high in auto-zero, unless a plusarg says
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    range,       // 0: 1.024 V, 1: 0.512 V
    input  logic [2:0]              knee_dly,
    input  logic [1:0]              knee_fine,
    input  logic [1:0]              pedestal = 2'd0,    // column_ctrl's black level, 0 where left out
    input  logic [2:0]              trim,
    input  real                     pixel [COLUMNS],     // column lines, V

    output logic [COLUMNS*10-1:0]   code,
    output logic [COLUMNS-1:0]      no_reset,
    output logic                    valid,
    output logic [COLUMNS-1:0]      comp
);

    // FIGURES
    // Round defaults; the block runs give each corner's and sample's own. Slopes in V/us (falling
    // positive), levels in V, times in ns.
    real  vrst, offset_1v024, offset_0v512, reset_offset_1v024, reset_offset_0v512;
    real  slope1_1v024, slope2_1v024, slope1_0v512, slope2_0v512, trim_step;
    real  start_delay_1v024, start_delay_0v512, reset_start_delay_1v024, reset_start_delay_0v512;
    real  knee_delay_1v024, knee_delay_0v512, line_delay, tau;
    real  delay_seg1 [COLUMNS];                  // comparator delay at slope1_1v024
    real  delay_seg2 [COLUMNS];                  // at slope2_1v024
    logic [COLUMNS-1:0] az_high;                 // output high while auto-zero holds the comparator

    // The two measured delays fit d(s) = a + b / s: a is the comparator's own delay and b, in mV, its input
    // offset, which moves the threshold so that a crossing comes b / s later on any slope.
    real  lag [COLUMNS], threshold [COLUMNS];

    real  level, rate = 0.0, since = 0.0;        // the ramp's present line
    real  bus_start;                             // the bus where that line began
    logic configured = 1'b0;
    event alarm;                                 // a column's crossing may be due
    event pushed;                                // an output edge queued

    function automatic real figure(input string name, input real fallback);
        real value;
        if ($value$plusargs({PREFIX, name, "=%f"}, value)) return value;
        return fallback;
    endfunction

    initial begin
        vrst                    = figure("vrst", 2.45);
        offset_1v024            = figure("offset_1v024", 16e-3);     // VOFS - VRST held on the ramp node
        offset_0v512            = figure("offset_0v512", 8e-3);
        reset_offset_1v024      = figure("reset_offset_1v024", 16e-3);  // the same before the reset ramp
        reset_offset_0v512      = figure("reset_offset_0v512", 8e-3);
        slope1_1v024            = figure("slope1_1v024", 0.1);
        slope2_1v024            = figure("slope2_1v024", 0.4);
        slope1_0v512            = figure("slope1_0v512", 0.05);
        slope2_0v512            = figure("slope2_0v512", 0.2);
        trim_step               = figure("trim_step", 0.06);         // slope gain 1 + trim_step (trim - 3)
        start_delay_1v024       = figure("start_delay_1v024", 20.0); // enable edge to segment 1 leaving VOFS
        start_delay_0v512       = figure("start_delay_0v512", 20.0);
        reset_start_delay_1v024 = figure("reset_start_delay_1v024", 20.0);
        reset_start_delay_0v512 = figure("reset_start_delay_0v512", 20.0);
        knee_delay_1v024        = figure("knee_delay_1v024", 20.0);  // enable edge to the knee
        knee_delay_0v512        = figure("knee_delay_0v512", 20.0);
        line_delay              = figure("line_delay", 0.0);         // clock edge to the switch lines
        tau                     = figure("tau", 7.0);                // buffer lag
        for (int column = 0; column < COLUMNS; column++) begin
            delay_seg1[column] = figure($sformatf("delay_seg1_col%0d", column), 12.0);
            delay_seg2[column] = figure($sformatf("delay_seg2_col%0d", column), 10.0);
            az_high[column]    = figure($sformatf("az_high_col%0d", column), AZ_HIGH[column]) > 0.5;
            threshold[column]  = (delay_seg1[column] - delay_seg2[column]) / (1.0 / slope1_1v024 - 1.0 / slope2_1v024) * 1e-3;
            lag[column]        = delay_seg1[column] - threshold[column] * 1e3 / slope1_1v024;
            if (!(lag[column] > 0.0))
                $fatal(1, "sevlin_model: column %0d's delays %f and %f ns leave the comparator %f ns",
                       column, delay_seg1[column], delay_seg2[column], lag[column]);
        end
        level      = vrst;
        bus_start  = vrst;
        comp       = '0;
        configured = 1'b1;
    end

    // CONTROL LOGIC
    logic        ramp_rst, ramp_ofs, az, az2;
    logic [15:0] en;

    column_ctrl #(.COLUMNS(COLUMNS)) control (
        .clk(clk), .rst_n(rst_n), .range(range), .knee_dly(knee_dly), .knee_fine(knee_fine), .pedestal(pedestal),
        .comp(comp), .ramp_rst(ramp_rst), .ramp_ofs(ramp_ofs), .az(az), .az2(az2), .en(en),
        .code(code), .no_reset(no_reset), .valid(valid)
    );

    // Switch lines as the analog blocks see them, a flip-flop's delay after the clock edge that sets them
    logic        rst_line = 1'b1, ofs_line = 1'b0, az_line = 1'b1;
    logic [15:0] en_line = '0;

    always @(ramp_rst, ramp_ofs, az, en) begin
        if (line_delay > 0.0) #(line_delay);
        rst_line = ramp_rst;
        ofs_line = ramp_ofs;
        az_line  = az;
        en_line  = en;
    end

    // RAMP
    // ramp(t) = level - rate (t - since), one line from its last change.
    // The reset ramp is the first of the row, which AZ marks (RST comes again in the return), and has its
    // own held level and start.
    real  gain, offset, slope1, slope2, start_delay, knee_delay;
    logic reset_ramp = 1'b1;

    assign gain        = 1.0 + trim_step * ($itor(trim) - 3.0);
    assign offset      = reset_ramp ? (range ? reset_offset_0v512 : reset_offset_1v024)
                                    : (range ? offset_0v512 : offset_1v024);
    assign slope1      = gain * (range ? slope1_0v512 : slope1_1v024) * 1e-3;     // V/ns
    assign slope2      = gain * (range ? slope2_0v512 : slope2_1v024) * 1e-3;
    assign start_delay = reset_ramp ? (range ? reset_start_delay_0v512 : reset_start_delay_1v024)
                                    : (range ? start_delay_0v512 : start_delay_1v024);
    assign knee_delay  = range ? knee_delay_0v512 : knee_delay_1v024;

    function automatic real ramp_at(input real time_ns);
        return level - rate * (time_ns - since);
    endfunction

    // Segment 1 leaves the held OFS level start_delay after its line edge, on the line through that point.
    logic        falling = 1'b0, knee = 1'b0;
    real         fall_edge;
    logic [15:0] first_units;

    assign first_units = range ? 16'h0003 : 16'h000F;

    // The start and the knee come their delays after the enable edge, unless the enables change again
    // first: each waiting action carries the count of enable changes at its edge, and a later change
    // cancels it (a reset within the delay, or units on and off again).
    int changes = 0;

    always @(en_line) begin
        changes++;
        if (en_line == '0) begin
            if (falling && !az_line) reset_ramp = 1'b0;
            falling = 1'b0;
            knee    = 1'b0;
        end else if ((en_line & ~first_units) != '0) begin
            if (knee_delay > 0.0) after(1'b1, knee_delay, changes);
            else                  knee = 1'b1;
        end else begin
            fall_edge = $realtime;
            if (start_delay > 0.0) after(1'b0, start_delay, changes);
            else                   falling = 1'b1;
        end
    end

    // Each simulator takes the timer that it keeps, as wake_at below.
`ifdef VERILATOR
    task automatic after(input logic to_knee, input real delay, input int change);
        fork
            begin
                #(delay);
                if (change == changes) begin
                    if (to_knee) knee    = 1'b1;
                    else         falling = 1'b1;
                end
            end
        join_none
    endtask
`else
    int knee_due = -1, fall_due = -1;            // change count of the last action to come due

    task automatic after(input logic to_knee, input real delay, input int change);
        if (to_knee) knee_due <= #(delay) change;
        else         fall_due <= #(delay) change;
    endtask

    always @(knee_due) if (knee_due == changes) knee = 1'b1;
    always @(fall_due) if (fall_due == changes) falling = 1'b1;
`endif

    always @(rst_line, ofs_line, az_line, falling, knee)
        if (configured) begin
            if (az_line) reset_ramp = 1'b1;
            if (rst_line)
                new_piece(vrst, 0.0);
            else if (ofs_line)
                new_piece(vrst + offset, 0.0);
            else if (knee)
                new_piece(ramp_at($realtime), slope2);
            else if (falling)
                new_piece(vrst + offset - slope1 * ($realtime - fall_edge - start_delay), slope1);
            else
                new_piece(ramp_at($realtime), 0.0);
        end

    // BUFFER
    // First-order lag, bus' = (ramp - bus) / tau, solved exactly over each linear piece of the ramp:
    // bus(t) = ramp(t) + rate tau + (bus(t0) - ramp(t0) - rate tau) exp(-(t - t0) / tau)
    function automatic real bus_at(input real time_ns);
        return ramp_at(time_ns) + rate * tau + (bus_start - level - rate * tau) * $exp(-(time_ns - since) / tau);
    endfunction

    task automatic new_piece(input real new_level, input real new_rate);
        real now;
        now       = $realtime;
        bus_start = bus_at(now);
        level     = new_level;
        rate      = new_rate;
        since     = now;
        for (int column = 0; column < COLUMNS; column++) plan(column);
    endtask

    // COMPARATORS
    // Each compares the bus's move with its pixel's move since auto-zero and fires once the bus has
    // crossed. On each piece the next crossing is solved on the bus's exact track.
    real  bus_az, pixel_az [COLUMNS];
    real  due [COLUMNS];                         // next crossing on the present piece, or -1
    logic decided [COLUMNS];                     // output level before its delay

    initial
        for (int column = 0; column < COLUMNS; column++) begin
            due[column]       = -1.0;
            decided[column]   = 1'b0;
            pixel_az[column]  = 0.0;
        end

    function automatic real target_of(input int column);
        return bus_az + pixel[column] - pixel_az[column] - threshold[column];
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Earliest time after now at which the comparison differs from 'below' on the present piece, or -1.
    // The bus's rate is monotone on a piece, so the track has at most one turn: each side of it is
    // searched by bisection.
    function automatic real next_crossing(input real target, input logic below);
        real now, stop, turn, ratio, a, b, middle;
        real bounds [3];
        now  = $realtime;
        stop = rate > 0.0 ? since + (level + rate * tau + magnitude(bus_start - level - rate * tau) - target) / rate + 1.0
                          : since + 60.0 * tau;
        if (stop < now + 60.0 * tau) stop = now + 60.0 * tau;
        ratio = bus_start - level - rate * tau == 0.0 ? 0.0 : -rate * tau / (bus_start - level - rate * tau);
        turn  = ratio > 0.0 && ratio < 1.0 ? since - tau * $ln(ratio) : now;
        bounds[0] = now;
        bounds[1] = turn > now && turn < stop ? turn : now;
        bounds[2] = stop;
        for (int part = 0; part < 2; part++) begin
            a = bounds[part];
            b = bounds[part + 1];
            if (b > a && (bus_at(b) < target) != below) begin
                repeat (48) begin
                    middle = 0.5 * (a + b);
                    if ((bus_at(middle) < target) != below) b = middle;
                    else                                   a = middle;
                end
                return b;
            end
        end
        return -1.0;
    endfunction

    // A crossing that moves leaves its old timer behind, which wakes the columns to find nothing due.
    task automatic plan(input int column);
        due[column] = az_line ? -1.0 : next_crossing(target_of(column), decided[column]);
        if (due[column] >= 0.0) wake_at(due[column]);
    endtask

    // Icarus keeps a delayed assignment's value but gives every forked timer the last one's time; Verilator
    // keeps a forked block's time but drops some delayed assignments. Each takes the timer it keeps.
`ifdef VERILATOR
    task automatic wake_at(input real at);
        fork
            begin
                #(at - $realtime);
                ->alarm;
            end
        join_none
    endtask
`else
    int timers = 0, timer = 0;

    task automatic wake_at(input real at);
        timers++;
        timer <= #(at - $realtime) timers;
    endtask

    always @(timer) ->alarm;
`endif

    // Output edges follow their decisions by the column's delay, so a release can be queued behind a fire.
    localparam int PENDING = 4;
    real  edge_at [COLUMNS][PENDING];
    logic edge_to [COLUMNS][PENDING];
    int   queued [COLUMNS], sent [COLUMNS];

    initial
        for (int column = 0; column < COLUMNS; column++) begin
            queued[column] = 0;
            sent[column]   = 0;
        end

    task automatic decide(input int column, input logic value, input real delay);
        decided[column] = value;
        if (queued[column] - sent[column] == PENDING) $fatal(1, "sevlin_model: column %0d has too many edges pending", column);
        edge_at[column][queued[column] % PENDING] = $realtime + delay;
        edge_to[column][queued[column] % PENDING] = value;
        queued[column]++;
        ->pushed;
    endtask

    always @(az_line)
        if (configured) begin
            if (!az_line) begin
                bus_az = bus_at($realtime);
                for (int column = 0; column < COLUMNS; column++) pixel_az[column] = pixel[column];
            end
            for (int column = 0; column < COLUMNS; column++) begin
                if (az_line && decided[column] != az_high[column])
                    decide(column, az_high[column], lag[column]);
                else if (!az_line && decided[column])
                    decide(column, 1'b0, lag[column]);
                plan(column);
            end
        end

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        always @(pixel[column])
            if (configured) plan(column);

        // A crossing under the 1 ps time step away is due now: its delay rounds to zero.
        always @(alarm)
            if (due[column] >= 0.0 && $realtime + 1e-3 >= due[column]) begin
                decide(column, !decided[column], lag[column]);
                plan(column);
            end

        always begin
            if (sent[column] == queued[column]) @(pushed);
            else begin
                if (edge_at[column][sent[column] % PENDING] > $realtime)
                    #(edge_at[column][sent[column] % PENDING] - $realtime);
                comp[column] = edge_to[column][sent[column] % PENDING];
                sent[column]++;
            end
        end
    end

endmodule
