// Row sequencer, ramp switches and digital-CDS up/down counters of the Sevlin single-slope columns.
`timescale 1ns/1ps

module column_ctrl #(
    parameter int COLUMNS = 4
) (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    range,        // 0: 1.024 V, 1: 0.512 V
    input  logic [2:0]              knee_dly,     // counting windows trail the ramp by this many counts
    input  logic [1:0]              knee_fine,    // LSB that a segment-2 crossing adds, 2 the bin's centre
    input  logic [1:0]              pedestal,     // black level: 0, 4, 8 or 16 LSB added to every code
    input  logic [COLUMNS-1:0]      comp,         // asynchronous, high once the ramp has crossed

    output logic                    ramp_rst,
    output logic                    ramp_ofs,
    output logic                    az,
    output logic                    az2,
    output logic [15:0]             en,
    output logic [COLUMNS*10-1:0]   code,
    output logic [COLUMNS-1:0]      no_reset,     // no crossing in the reset ramp
    output logic                    valid         // one clock, when code and no_reset change
);

    // ROW TIMING
    localparam int ROW         = 550;
    localparam int AZ_END      = 17;
    localparam int AZ2_END     = 19;
    // Both ramp starts come from VRST and then close OFS for the same OFS_COUNTS, so each draws the same
    // charge from the VOFS reservoir and their sags cancel in CDS: RST to count 26 and OFS 27 to 29 before
    // the reset ramp, RST 94 to 98 and OFS 99 to 101 in the return before the signal ramp.
    localparam int OFS_COUNTS  = 3;
    localparam int RESET_RAMP  = 30;
    localparam int RST_END     = RESET_RAMP - OFS_COUNTS - 1;
    localparam int OFS_START   = RESET_RAMP - OFS_COUNTS;
    localparam int RESET_END   = 93;
    localparam int RETURN      = 94;                         // units to the dump, RST on
    localparam int SIGNAL_RAMP = 102;
    localparam int RETURN_OFS  = SIGNAL_RAMP - OFS_COUNTS;   // RST off, OFS on
    localparam int KNEE        = 358;
    localparam int SIGNAL_END  = ROW - 1;

    localparam int CODE_MAX    = 1023;
    localparam int SEG2_STEP   = 4;
    localparam int AZ_SAMPLED  = 2;        // first count whose sync2 sample was taken in auto-zero

    logic [9:0] count, next_count;
    logic [9:0] window;                    // count as seen by the counters, knee_dly counts behind
    logic       primed;                    // a whole reset window has been counted

    assign next_count = (count == SIGNAL_END) ? 10'd0 : count + 10'd1;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) count <= '0;
        else        count <= next_count;

    always_comb
        if (count >= knee_dly) window = count - knee_dly;
        else                   window = count + 10'(ROW) - knee_dly;

    // SWITCHES
    logic [15:0] seg1_units, seg2_units;

    assign seg1_units = range ? 16'h0003 : 16'h000F;
    assign seg2_units = range ? 16'h00FF : 16'hFFFF;
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            ramp_rst <= 1'b1;
            ramp_ofs <= 1'b0;
            az       <= 1'b1;
            az2      <= 1'b1;
            en       <= '0;
        end else begin
            ramp_rst <= next_count <= RST_END
                     || (next_count >= RETURN && next_count < RETURN_OFS);
            az       <= next_count <= AZ_END;
            az2      <= next_count <= AZ2_END;
            ramp_ofs <= (next_count >= OFS_START && next_count < RESET_RAMP)
                     || (next_count >= RETURN_OFS && next_count < SIGNAL_RAMP);
            if ((next_count >= RESET_RAMP && next_count <= RESET_END)
                    || (next_count >= SIGNAL_RAMP && next_count < KNEE))
                en <= seg1_units;
            else if (next_count >= KNEE)
                en <= seg2_units;
            else
                en <= '0;
        end

    // COUNTING WINDOWS
    logic in_reset, in_signal, window_start, signal_start, latch, preload;
    logic [11:0] step;
    logic [4:0]  black;

    // Each accumulator is loaded with the pedestal the count before its reset window opens, so the window
    // starts from it with no adder or select in the latch path.
    assign black        = pedestal == 2'd3 ? 5'd16 : {1'b0, pedestal, 2'b00};
    assign preload      = window == RESET_RAMP - 1;

    assign in_reset     = window >= RESET_RAMP && window <= RESET_END;
    assign in_signal    = window >= SIGNAL_RAMP;
    assign window_start = window == RESET_RAMP;
    assign signal_start = window == SIGNAL_RAMP;
    assign latch        = window == SIGNAL_END;
    assign step         = window < KNEE ? 12'd1 : 12'(SEG2_STEP);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)            primed <= 1'b0;
        else if (window_start) primed <= 1'b1;

    // ROW BOUNDARY
    // The next row's auto-zero begins at the edge where count becomes 0. Through count 1, sync2 holds
    // comp as sampled at or before that edge; from count 2 on, as sampled in auto-zero, where a
    // comparator may sit high. The signal window's trailing counts take no crossing from then on.
    logic in_az;

    assign in_az = count >= AZ_SAMPLED && count < knee_dly;

    // COLUMNS
    logic [COLUMNS-1:0] sync1, sync2, seen;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            sync1 <= '0;
            sync2 <= '0;
            seen  <= '0;
        end else begin
            sync1 <= comp;
            sync2 <= sync1;
            seen  <= sync2;
        end

    for (genvar column = 0; column < COLUMNS; column++) begin : columns
        logic signed [11:0] total, base, next_total;    // 11 bits of range, one more so the clamp sees overflow
        logic               counting, running, crossing;
        logic               reset_seen, signal_seen, next_signal_seen;

        // A comparator already high as a window opens (an input below black) counts as crossing there.
        assign crossing = sync2[column] && !in_az && (!seen[column] || window_start || signal_start);
        assign running  = (window_start || signal_start) ? 1'b1 : counting;
        assign base     = total;                         // the pedestal at window_start

        always_comb begin
            next_total       = base;
            next_signal_seen = signal_start ? 1'b0 : signal_seen;
            if (running && !crossing) begin
                if (in_reset)                             next_total = base - 12'sd1;
                else if (base + $signed(step) > CODE_MAX) next_total = 12'(CODE_MAX);
                else                                      next_total = base + $signed(step);
            end
            if (in_signal && running && crossing) begin
                next_signal_seen = 1'b1;
                if (window >= KNEE) next_total = base + 12'(knee_fine);
            end
        end

        always_ff @(posedge clk or negedge rst_n)
            if (!rst_n) begin
                total       <= '0;
                counting    <= 1'b0;
                reset_seen  <= 1'b0;
                signal_seen <= 1'b0;
                code[column*10 +: 10] <= '0;
                no_reset[column]      <= 1'b0;
            end else begin
                if (in_reset || in_signal) begin
                    total       <= next_total;
                    counting    <= running && !crossing;
                    signal_seen <= next_signal_seen;
                    if (window_start)
                        reset_seen <= in_reset && crossing;
                    else if (in_reset && running && crossing)
                        reset_seen <= 1'b1;
                end else if (preload)
                    total <= $signed({7'd0, black});

                // Output latch with clamp: a column that never fired reads full scale.
                if (latch && primed) begin
                    if (!next_signal_seen)    code[column*10 +: 10] <= 10'(CODE_MAX);
                    else if (next_total < 0)  code[column*10 +: 10] <= '0;
                    else if (next_total > CODE_MAX) code[column*10 +: 10] <= 10'(CODE_MAX);
                    else                      code[column*10 +: 10] <= next_total[9:0];
                    no_reset[column] <= !reset_seen;
                end
            end
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) valid <= 1'b0;
        else        valid <= latch && primed;

endmodule
