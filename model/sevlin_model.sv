// Real-number model of the Sevlin readout: PWL ramp, buffer lag and column comparators around the control logic.
`timescale 1ns/1ps

module sevlin_model #(
    parameter int  COLUMNS           = 4,

    // RAMP, held levels and slopes at TRIM 3 (slopes in V/us, falling positive)
    parameter real VRST              = 2.45,
    parameter real OFFSET_1V024      = 16e-3,    // VOFS - VRST as held on the ramp node, signal ramp
    parameter real OFFSET_0V512      = 8e-3,
    parameter real RESET_OFFSET_1V024 = 16e-3,   // the same before the reset ramp, which RST has just released
    parameter real RESET_OFFSET_0V512 = 8e-3,
    parameter real SLOPE1_1V024      = 0.1,
    parameter real SLOPE2_1V024      = 0.4,
    parameter real SLOPE1_0V512      = 0.05,
    parameter real SLOPE2_0V512      = 0.2,
    parameter real TRIM_STEP         = 0.06,     // slope gain 1 + TRIM_STEP (trim - 3)

    // TIMING in ns: line edge to the segment-1 line leaving the OFS level, line edge to the knee
    parameter real START_DELAY_1V024 = 20.0,
    parameter real START_DELAY_0V512 = 20.0,
    parameter real RESET_START_DELAY_1V024 = 20.0,
    parameter real RESET_START_DELAY_0V512 = 20.0,
    parameter real KNEE_DELAY_1V024  = 20.0,
    parameter real KNEE_DELAY_0V512  = 20.0,
    parameter real LINE_DELAY        = 0.0,      // clock edge to the switch lines at the level shifters

    // BUFFER LAG AND COMPARATOR DELAY in ns; the delay is d(s) = a + b / s through both measured points
    parameter real TAU               = 7.0,
    parameter real DELAY_SEG1        = 12.0,     // at SLOPE1_1V024
    parameter real DELAY_SEG2        = 10.0,     // at SLOPE2_1V024

    parameter real STEP              = 5.0,      // ns between comparator evaluations

    // AUTO-ZERO OUTPUT: these columns' comparators sit high while the auto-zero line is on
    parameter logic [COLUMNS-1:0] AZ_HIGH = '0
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    range,       // 0: 1.024 V, 1: 0.512 V
    input  logic [2:0]              knee_dly,
    input  logic [1:0]              knee_fine,
    input  logic [2:0]              trim,
    input  real                     pixel [COLUMNS],     // column lines, V

    output logic [COLUMNS*10-1:0]   code,
    output logic [COLUMNS-1:0]      no_reset,
    output logic                    valid,
    output logic [COLUMNS-1:0]      comp,
    output real                     ramp,
    output real                     bus
);

    // CONTROL LOGIC
    logic        ramp_rst, ramp_ofs, az, az2;
    logic [15:0] en;

    column_ctrl #(.COLUMNS(COLUMNS)) control (
        .clk(clk), .rst_n(rst_n), .range(range), .knee_dly(knee_dly), .knee_fine(knee_fine), .comp(comp),
        .ramp_rst(ramp_rst), .ramp_ofs(ramp_ofs), .az(az), .az2(az2), .en(en),
        .code(code), .no_reset(no_reset), .valid(valid)
    );

    // Switch lines as the analog blocks see them
    logic        rst_line, ofs_line, az_line;
    logic [15:0] en_line;

    always @(ramp_rst) rst_line <= #(LINE_DELAY) ramp_rst;
    always @(ramp_ofs) ofs_line <= #(LINE_DELAY) ramp_ofs;
    always @(az)       az_line  <= #(LINE_DELAY) az;
    always @(en)       en_line  <= #(LINE_DELAY) en;

    // RAMP
    // ramp(t) = level - rate (t - since), one line from its last change
    // The reset ramp is the first after RST, and has its own held level and start.
    real  gain, offset, slope1, slope2, start_delay, knee_delay;
    logic reset_ramp = 1'b1;

    assign gain        = 1.0 + TRIM_STEP * ($itor(trim) - 3.0);
    assign offset      = reset_ramp ? (range ? RESET_OFFSET_0V512 : RESET_OFFSET_1V024)
                                    : (range ? OFFSET_0V512 : OFFSET_1V024);
    assign slope1      = gain * (range ? SLOPE1_0V512 : SLOPE1_1V024) * 1e-3;     // V/ns
    assign slope2      = gain * (range ? SLOPE2_0V512 : SLOPE2_1V024) * 1e-3;
    assign start_delay = reset_ramp ? (range ? RESET_START_DELAY_0V512 : RESET_START_DELAY_1V024)
                                    : (range ? START_DELAY_0V512 : START_DELAY_1V024);
    assign knee_delay  = range ? KNEE_DELAY_0V512 : KNEE_DELAY_1V024;

    real level = VRST, rate = 0.0, since = 0.0;

    function real ramp_at(input real time_ns);
        return level - rate * (time_ns - since);
    endfunction

    // Segment 1 leaves the held OFS level start_delay after its line edge, on the line through that point.
    logic        falling = 1'b0, knee = 1'b0;
    real         fall_edge;
    logic [15:0] first_units;

    assign first_units = range ? 16'h0003 : 16'h000F;

    always @(en_line)
        if (en_line == '0) begin
            if (falling && !rst_line) reset_ramp = 1'b0;
            falling = 1'b0;
            knee    = 1'b0;
        end else if (en_line & ~first_units) begin
            knee <= #(knee_delay > 0.0 ? knee_delay : 0.0) 1'b1;
        end else begin
            fall_edge = $realtime;
            falling <= #(start_delay > 0.0 ? start_delay : 0.0) 1'b1;
        end

    always @(rst_line, ofs_line, falling, knee) begin
        advance($realtime);
        if (rst_line) begin
            reset_ramp = 1'b1;
            set_line(VRST, 0.0);
        end
        else if (ofs_line)
            set_line(VRST + offset, 0.0);
        else if (knee)
            set_line(ramp_at($realtime), slope2);
        else if (falling)
            set_line(VRST + offset - slope1 * ($realtime - fall_edge - start_delay), slope1);
        else
            set_line(ramp_at($realtime), 0.0);
    end

    task set_line(input real new_level, input real new_rate);
        level = new_level;
        rate  = new_rate;
        since = $realtime;
        ramp  = level;
    endtask

    // BUFFER
    // First-order lag, bus' = (ramp - bus) / TAU, solved exactly over each linear piece of the ramp:
    // bus(t) = ramp(t) + rate TAU + (bus(t0) - ramp(t0) - rate TAU) exp(-(t - t0) / TAU)
    real bus_since = 0.0, bus_start = VRST;

    initial bus = VRST;

    function real bus_at(input real time_ns);
        return ramp_at(time_ns) + rate * TAU
             + (bus_start - ramp_at(bus_since) - rate * TAU) * $exp(-(time_ns - bus_since) / TAU);
    endfunction

    task advance(input real now);
        if (now > bus_since) begin
            bus  = bus_at(now);
            ramp = ramp_at(now);
            compare(now);
            bus_start = bus;
            bus_since = now;
        end
    endtask

    always #(STEP) advance($realtime);

    // COMPARATORS
    // Each compares the bus's move with its pixel's move since auto-zero, and fires once the bus has
    // crossed. The crossing is found by bisection on the bus's exact track, and the edge follows it by
    // d(s), s the bus slope there.
    real delay_slope, delay_floor;

    assign delay_slope = (DELAY_SEG1 - DELAY_SEG2) / (1.0 / SLOPE1_1V024 - 1.0 / SLOPE2_1V024);
    assign delay_floor = DELAY_SEG1 - delay_slope / SLOPE1_1V024;

    function real delay_at(input real slope_v_per_us);
        real slope;
        slope = slope_v_per_us > 0.25 * SLOPE1_1V024 ? slope_v_per_us : 0.25 * SLOPE1_1V024;
        return delay_floor + delay_slope / slope;
    endfunction

    real  bus_az, pixel_az [COLUMNS], last_edge [COLUMNS];
    logic above [COLUMNS];

    initial begin
        comp = '0;
        for (int column = 0; column < COLUMNS; column++) begin
            above[column]     = 1'b0;
            last_edge[column] = 0.0;
        end
    end

    // AZ_HIGH columns rise with the auto-zero line, not at the next step
    always @(posedge az_line) if (AZ_HIGH != '0) compare($realtime);

    task compare(input real now);
        real target, early, late, middle, slope, moment;
        logic fired;
        if (az_line) bus_az = bus;
        for (int column = 0; column < COLUMNS; column++) begin
            if (az_line) pixel_az[column] = pixel[column];
            target = bus_az + pixel[column] - pixel_az[column];
            fired  = az_line ? AZ_HIGH[column] : bus < target;
            if (fired != above[column]) begin
                above[column] = fired;
                early = bus_since;
                late  = now;
                repeat (24) begin
                    middle = 0.5 * (early + late);
                    if ((bus_at(middle) < target) == fired) late = middle;
                    else                                   early = middle;
                end
                slope = (bus_at(late - 0.05) - bus_at(late + 0.05)) / 0.1 * 1e3;
                // A release can follow a fire by less than the difference of their delays: keep the order.
                moment = late + (fired ? delay_at(slope) : DELAY_SEG1);
                if (az_line && fired) moment = now;         // an AZ_HIGH column, from the line's edge
                if (moment <= last_edge[column]) moment = last_edge[column] + 1e-3;
                last_edge[column] = moment;
                comp[column] <= #(moment > now ? moment - now : 0.0) fired;
            end
        end
    endtask

endmodule
