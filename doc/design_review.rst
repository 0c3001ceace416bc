Design review
=============

The plan was reviewed twice by reading, before any design work: once by three readers (ordinary
operation; limits, errors and mode changes; budgets) and once more by a second reader. Nothing was
simulated in either review. Every fix below was made in the plan or in the design, and no limit was
eased. The last column says where each case is covered now and how it stands on the schematic.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-1
     - With the knee delay at 5, a 1.000 V input reads 988: the counters stop with the ramp while the
       crossing shows five counts late.
     - high
     - Every counting window (reset, signal, knee) trails its ramp phase by knee_dly counts, and the
       signal window runs into the next row.
     - Logic testbench (tests/column_ctrl_tb.sv): a crossing in the last ramp count at knee_dly 0 and 2
       gives 1022 - N_reset (1020 plus the bin-centre correction of DR-3). At knee_dly 5 and 7 (lags of
       30 and 50 ns) its comparator edge comes after the next row's auto-zero begins, so it reads 1023
       (DR-22); the last crossing that still counts gives 993 (knee_dly 5, knee_fine 1) and 987
       (knee_dly 7, knee_fine 3). Passes.
   * - DR-2
     - A dark pixel one count below zero wraps to 1023, and a comparator tripped at the ramp start wraps
       a bright pixel to 0.
     - high
     - 11-bit signed accumulator clamped to 0..1023 at the latch; a column that never fires reads 1023;
       a missing reset crossing sets a flag.
     - Logic testbench: signal one count below, equal to and above the reset count, never fires, no
       reset crossing, at knee_dly 0, 2, 5 and 7. Passes.
   * - DR-3
     - Segment-2 codes truncate to the bottom of a 4-LSB bin, a bias of 1.5 LSB.
     - medium
     - A segment-2 crossing reads the centre of its bin (+2 LSB at the crossing); knee_fine now sets
       that correction to 0 to 3 LSB (DR-20).
     - Logic testbench, a crossing at four positions inside one bin at every knee_fine; the conversion
       bench prints each code's edge-time error, less knee_fine - 2 past the knee. Passes (edge-time
       errors within -0.75 to +1.24 LSB at all three corners at knee_fine 3).
   * - DR-4
     - The knee is not at code 256: the input at the knee is 240 LSB in both ranges.
     - medium
     - VOFS - VRST is 16 LSB in each range (16 mV and 8 mV); the model's knee window is centred on
       240 LSB.
     - The ramp bench prints the knee's position in both ranges, and the model bench the knee's input
       from its block runs: 240.16 LSB (1.024 V) and 240.03 LSB (0.512 V) at tt. The model's INL leaves
       out 232 to 248 LSB; the error inside that window is -2.83 LSB at tt on the 1/8-LSB sweep
       (model_knee_error, stretch). Passes.
   * - DR-5
     - At ss_cold with the MIM high the slope is 10.4 % low, beyond a 1 + k/64 trim.
     - medium
     - Trim 1 + 0.05 (TRIM - 4), 0.80 to 1.15; benches run untrimmed, top test level at most 0.85 V.
     - Superseded by DR-12: the trim is now 1 + 0.06 (TRIM - 3), 0.82 to 1.24, and every bench runs at
       TRIM 3. ramp_ratio prints the slopes at TRIM 0, 3 and 7; the conversion bench converts its top
       level at ss_cold (code 964 for 831 mV).
   * - DR-6
     - An NMOS pair auto-zeroed on a PMOS diode mirror runs out of tail room after 0.5 V of signal.
     - high
     - Stage 1 is an NMOS pair on kit poly-resistor loads, auto-zeroed near AVDD - 0.5 V.
     - comparator_az prints the pair's margin with both inputs 1.04 V down (373 mV at ss_cold), held by
       the project row comparator_pair_margin; conversion converts 0.83 to 0.85 V and offset_seg2 runs 0.80 V.
   * - DR-7
     - At ss_cold the ramp bottom leaves the buffer's NMOS pair short of headroom; a native pair loses
       the top.
     - high
     - VRST 2.45 V, standard-Vt pair.
     - ramp_ratio prints both margins at the untrimmed ramp's ends, held by the project rows
       buffer_input_margin and buffer_output_margin. Passes at all three corners.
   * - DR-8
     - The bus cannot climb back 1.02 V before auto-zero ends with a 30 ns buffer; one-row benches hide
       it.
     - high
     - Buffer tau at most 10 ns at ss_cold; the conversion bench judges the second of two rows.
     - buffer_loop prints tau and the return time; conversion prints the bus level at auto-zero release
       of the second row, held by the project row bus_back_at_autozero. Passes.
   * - DR-9
     - The lag drifts over corners against a knee delay fixed at typical.
     - medium
     - Buffer tau at most 10 ns, comparator delay at most 20 ns, a 2-flop synchroniser; knee_dly set at
       typical and kept at every corner.
     - knee_dly is 5 and knee_fine 0 at every corner, as make knee prints them from the typical run (DR-20,
       DR-38). conversion prints the lag of each column and the segment-2 edge-time errors at each
       corner. The model takes each column's delays from block runs at each corner and agrees with the
       transistors within 0.29 LSB on the four crossings (model_agreement). Passes.
   * - DR-10
     - Three mismatch benches at 30 s a run take 29 minutes before anything else.
     - medium
     - At most 10 s of CPU a mismatch run; slope windows only in ramp_ratio.
     - Partly open; the budget is now 15 s of CPU a mismatch run (DR-15). In the CI run of this
       revision, with eight runs at once, a ramp_ratio run took 13.7 to 22.0 s, offset_seg1 9.4 to 17.7 s
       and offset_seg2 25.8 to 42.1 s. Alone on one thread, offset_seg1 takes 9.5 s and offset_seg2
       27 s. The whole of CI took 11.7 minutes, inside its 30 minutes. Listed in the pending list.
   * - DR-11
     - One 70 x 72 um MIM plate is beyond the kit's 30 um device.
     - low
     - Six or more plates as repeated instances.
     - ramp_core holds eight plates of 24.85 um; the row load holds six of 29 um. Done.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - 1
     - From the second row on, the bus starts near the ramp bottom and may not reach VRST before
       auto-zero ends; one-row benches start from the operating point and hide it.
     - high
     - The same as DR-8. The offset benches start as after a full-scale row (ramp and bus at the
       bottom), and the conversion bench judges its second row.
     - Project row bus_back_at_autozero; buffer_loop return time 102 ns at tt with four real columns
       in auto-zero. Already handled.
   * - 2
     - A dark pixel one count below zero wraps to 1023.
     - high
     - The same as DR-2.
     - Logic testbench cases one below, equal to and one above the reset count. Already handled.
   * - 3
     - The comparator's input pair starves at large signals, and bench levels may avoid them.
     - high
     - The same as DR-6. Conversion levels at 5, 20, 30 and 84 % of the range (the top level is
       capped at 0.85 V by DR-5); offset_seg2 includes 0.80 V.
     - Project row comparator_pair_margin. Already handled.
   * - 4
     - The slope trim cannot cover the capacitor's spread, and no row checks the full-scale range.
     - medium
     - ramp_ratio prints the segment-1 slope at TRIM 0 and 7 against the nominal 0.1 V/us, held by the
       project rows trim_reaches_low_slope and trim_reaches_high_slope at every corner.
     - Met after DR-12 and DR-13 widened the trim and steadied the slope: in CI, over 20 samples at
       every corner, TRIM 7 is at least 4.26 % above 0.1 V/us (ss_cold) and TRIM 0 at least 6.20 %
       below it (ff_hot), on the extracted array. The first attempt (-3.2 %) and the second are in
       doc/failures.md.

Third review
------------

The third review read the first landing's CI run and measured what it found. Each case names the run
that covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-12
     - Untrimmed, the segment-1 slope moved -15.8 % at ss_cold and +18 % at ff_hot, 5 to 6 % beyond
       the MIM, and TRIM 7 reached only 0.0968 V/us at ss_cold.
     - high
     - The sinks' VBN comes from a diode of four unit-sink stacks under unit cascodes, fed with 1 uA
       by a same-shape PMOS pair from the trimmed current; the comparators run on an untrimmed VBT;
       the trim is 1 + 0.06 (TRIM - 3), and every bench runs at TRIM 3.
     - ramp_ratio prints the slopes at TRIM 0, 3 and 7; trim_reaches_low_slope and
       trim_reaches_high_slope (20 samples, every corner) and segment1_current (array_ratio, within
       3 % of IREF / 10) are project rows. Met; the crossings are in doc/crossings.md.
   * - DR-13
     - The slope spread by 2.6 to 3.5 % sigma over 20 samples, from the bias path's small devices.
     - high
     - The reference diode and trim legs at L 8 (twice the gate area), the feed's diode and copy of one
       W = 4, L = 20 shape (80 um^2 for the copy).
     - Both trim-reach rows with 20 samples at every corner. ramp_ratio's segment-1 slope sigma is
       0.97 % at ss_cold; array_ratio's segment-1 current sigma 0.92 % (tt) to 1.10 % (ss_cold).
   * - DR-14
     - The worst slope ratio of 60 samples was 3.968; units at a Vdsat of 0.1 V, and the mean 0.2 % low.
     - medium
     - Units at a Vdsat near 0.25 V: seven W = 9.2, L = 18.9 devices in series. The low mean came
       from the comparator tails on the sinks' VBN (doc/failures.md); they now run on VBT.
     - Both slope-ratio rows (ramp_ratio) and array_ratio, on the extracted array.
       In CI (20 samples at each corner), slope_ratio_1v024 spans 3.9881 to 4.0069 and
       slope_ratio_0v512 3.9868 to 4.0069; array_ratio on the extraction 3.9883 to 4.0149. With 60
       samples at each corner, run once outside CI, ramp_ratio spans 3.9881 to 4.0069 and
       3.9863 to 4.0082, and array_ratio 3.9883 to 4.0149, all within 0.5 % of 4. Met.
   * - DR-15
     - Mismatch runs over budget: offset_seg2 70 to 107 s, offset_seg1 17 to 34 s, conversion 65 to
       73 s.
     - medium
     - The offset benches are short column benches driven by bench sources at the logic's row timing,
       from the state a full-scale row leaves, with the ramp stopping after its last crossing.
     - offset_seg1 and offset_seg2 run on benches/offset_fixture.sp: the real ramp generator, buffer
       and four columns, control lines from PWL sources through control_lines.sp at the logic's
       counts, a start from a full-scale row's state, and a stop after the last crossing. Both rows
       met (0.190 and 0.219 mV worst). offset_seg1 takes 9.5 s of CPU alone, within 15 s; offset_seg2
       (three rows) 27 s, over it: open, in the pending list. conversion and power keep the logic in
       the loop.
   * - DR-16
     - The buffer's margins took fixed guesses of Vdsat (0.2 and 0.3 V).
     - low
     - Each margin takes its device's own vdsat from the operating point.
     - ramp_ratio takes the vdsat of the buffer's tail and output devices from the operating point;
       buffer_input_margin is at least 196 mV (ff_hot) and buffer_output_margin at least 409 mV
       (ss_cold). Met.
   * - DR-17
     - A tap ring round the array leaves every unit over 15 um from a contacted p-tap (Magic's LU.2).
     - high
     - A contacted p-tap stripe to AVSS beside every unit and dummy column.
     - signoff/sink_array.toml: drc passes with no violation in KLayout's deck and Magic's full
       rules. Met.
   * - DR-18
     - Dummies drawn as series stacks keep floating inner nodes and fail LVS.
     - high
     - Every dummy device has drain, gate and source on AVSS.
     - signoff/sink_array.toml: lvs matches 208 devices and 22 ports, with the dummies dropped; the
       planted layout fault (a cascode drain on DUMP) is caught by lvs. Met.

Fourth review
-------------

The fourth review read the landing that met every row, as netlists, layout, benches, model and logic,
and reran the model and the logic in Icarus on a copy. One more reader then worked cases through the
revised plan (DR-33 to DR-37). The figures in the last column are from the CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-19
     - The model's INL was sampled one level per LSB, which aliases against segment 2's 3.99-LSB bins:
       the same parameters read -2.31 to -3.13 LSB with the grid's phase alone.
     - high
     - The INL is code minus input on a sweep of 1/8 LSB in every column, with the endpoint fit over
       16 LSB at each end. The transition-level INL is printed beside it.
     - model (model_inl, 20 samples at tt): 20 values from -2.05 to -2.74 LSB (sample 2); -2.47 LSB at the nominal sample, whose
       transition-level INL is -0.53 LSB. tests/test_model_bench.py holds a transfer
       of 3.99-LSB bins whose worst error of -2.21 LSB the 1/8-LSB sweep finds within its step and one
       level per code misses by half an LSB. Met.
   * - DR-20
     - knee_dly sets segment 2 only in 3-LSB steps, with half an LSB built in by the bin centre.
     - high
     - A 2-bit knee_fine pin adds 0 to 3 LSB to a segment-2 crossing in place of the fixed 2. knee_dly and
       knee_fine are chosen together at tt, nominal sample (make knee): 5 and 1, the pair with the
       smallest worst INL, kept at every corner and sample (DR-38).
     - logic_bench (every knee_dly and knee_fine in both ranges, and a lane at the typical block runs'
       figures), tests/column_ctrl_tb.sv (every knee_fine on a segment-2 bin). model_inl's worst of 20
       samples is -2.74 LSB against the aim of 2.5 LSB: the slope ratio near 3.991 bows segment 2 by
       more than knee_fine can take out. Met; the aim stays listed in signoff/pending.
   * - DR-21
     - The model's comparator delay was fitted through two different columns, so their offsets entered
       d(s) = a + b / s.
     - high
     - The block runs give each column's delay at slope 1 from its reset crossing and at slope 2 from
       its signal crossing, with all four signal levels in segment 2. The model fits each column's
       offset b and delay a through its own two points; the offset moves the column's threshold.
     - model and model_agreement, per column: every column within -0.11 to -0.36 LSB at tt, -0.10 to -0.23 at ss_cold
       and -0.14 to -0.66 at ff_hot, against 1.5. The lumped delays had also carried
       numerical errors of up to 2.65 ns from long simulator steps (doc/failures.md). Met.
   * - DR-22
     - With knee_dly above 0 the signal window ran into the next row's auto-zero, where a comparator can
       sit high: a column above full scale read 994 at knee_dly 6.
     - high
     - In the window's trailing counts a crossing counts at counts 0 and 1 of the next row, whose
       synchroniser samples were taken before auto-zero began, and not from count 2 on. The model's
       comparators take each column's auto-zero level from the block runs.
     - tests/column_ctrl_tb.sv (a column high through auto-zero reads 1023 at knee_dly 0 to 7, and an
       edge sampled before auto-zero still counts); logic_bench (columns 1 and 3 high in every
       auto-zero, edges half a count either side of the boundary). The block runs read the outputs high
       in auto-zero at tt and ss_cold and low at ff_hot. The ramp's last comparator delay no longer
       converts (datasheet, Codes). Met.
   * - DR-23
     - The logic bench read an unknown code as 0 and ran the model only at its defaults.
     - medium
     - Every code and flag bit is compared with ===, so an X or Z fails. One lane runs at the block
       runs' figures at tt, nominal sample (benches/logic/typical_figures.txt, written by
       benches/logic/typical.py).
     - logic_bench: 6,240 checks over 65 lanes, 0 failures. The planted fault bin_centre_dropped, re-aimed as the segment-2
       correction left out, fails it. Met.
   * - DR-24
     - VOFS is sampled at each ramp's start and CDS does not cancel it; nothing bounds its noise.
     - high
     - VOFS is filtered on chip: 1.0 kOhm of kit poly into a 102 pF MIM reservoir, corner 1.2 MHz with the
       source, short enough that the reservoir recovers between the two starts (a corner below the row rate
       would leave the second start 118 fC / C_res low and drift after a gap, needing over 1 nF). ramp_noise
       includes a 10 nV/rtHz pin through the filter and the reservoir's noise, weighted through CDS, and the
       datasheet states the pin's limit.
     - ramp_noise: VOFS pin and reservoir 18.7 to 24.0 uV after CDS (88 uV unfiltered). Met.
   * - DR-25
     - ramp_noise counts the buffer's noise once, and the sinks over segment 1 only.
     - medium
     - Weight the bus spectrum by CDS's transfer; take the sinks at full scale.
     - ramp_noise weights the bus by 4 sin^2(pi f dT) at a dark, a knee and a full-scale crossing, and
       integrates each unit's current over its own windows (four units over both, twelve over segment 2),
       with VBN's share common to every unit on; both ranges. noise_uv is the worst crossing: 110 to
       141 uV, at full scale. Met (the estimate); the stretch row stays missed, listed.
   * - DR-26
     - The buffer's Miller capacitor sets the row noise.
     - high
     - Raise Cc and the input pair's gm together, keeping the phase margin.
     - Cc 18 pF with a W 240 pair at 125 uA a side: the buffer's dark-pixel term after CDS fell from 111 to
       158 uV to 44 to 66 uV; phase margin 65.3 deg worst (ff_hot), tau 7.7 ns at ss_cold, analog power
       2.29 mW. The dark-pixel row noise is 58 to 84 uV against the 50 uV aim, missed after three recorded
       attempts (doc/failures.md): the output stage's own kT/C terms on the bus set a floor. Listed.
   * - DR-27
     - VBT droops with the scene once a real group hangs on it; the benches carry four columns on VBT,
       AZ and AZ2.
     - high
     - A stiff VBT for each group, and the rest of the group lumped on VBT, AZ and AZ2 in the benches.
     - benches/group_load.sp lumps 20 columns (tail gates, stage-1 tails' Cgd to the bus, AZ and AZ2
       inputs) in conversion, power, the offsets, the block runs, buffer_loop and ramp_noise. VBT is four
       diodes at 10 uA each. Project row vbt_droop (bench vbt_droop, limit 4.2 mV from 0.0585 ns/mV of
       segment-2 delay): 0.53 to 1.33 mV. Most of one diode's 6.5 mV was the bus return's kick, not the
       ramp. Met.
   * - DR-28
     - EN and its complement coupled 0.234 and 0.136 fF to RAMP in each slice, a 0.38 LSB step at the
       knee.
     - medium
     - The complement rises as EN's mirror image about the RAMP cascode and riser, and EN reaches the
       inverter in poly between its devices.
     - tests/test_layout.py extracts the array and holds each slice's difference within 0.01 fF
       (0.04 LSB at the knee): 0.2044 and 0.2002 fF, 0.0042 fF worst, from signoff extract on the drawn
       array. sink_array stays SIGNOFF PASS. Met.
   * - DR-29
     - Nothing checked the common centroid; the plot labelled its columns from its own copy of the order.
     - medium
     - A test reads the EN labels from the GDS and holds every switched group's centroid at the array's
       centre; the plot takes its labels from the GDS.
     - tests/test_layout.py: every group within 0.01 um of the centre on the drawn array, and the check
       fails on a sequential copy (tests/cases/sink_array_sequential.patch), off by 46 to 80 um. Met.
   * - DR-30
     - The datasheet lacked what an integrator needs.
     - high for users
     - The datasheet gives code gain and trim per corner, IREF's requirements, the knee settings, the
       codes below black and with no_reset, the row timing and valid's latency, power by part, the group
       a buffer serves, and plots from a clean revision, each with its run.
     - doc/datasheet.md, with the row noise, the pins' noise limits and a column noise estimate (Noise).
       Done.
   * - DR-31
     - model_knee_error and model_agreement were locked one-sided.
     - medium
     - min = -4 and min = -1.5 in the lock.
     - signoff/sevlin.limits.toml equals the lock (signoff lock passes). Met.
   * - DR-32
     - The level shifter is not run slow and cold at VLOGIC 1.62 V and AVDD 3.6 V; VBN's settling is not
       run; the VBN feed's copy moves the slope about 1 % a volt.
     - low
     - A crossing run of the level shifter, a settling run, and a matched or cascoded copy.
     - make crossings runs comparator_az at ss, -40 C, VLOGIC 1.62 V, AVDD 3.6 V with the group's AZ load,
       both edges (row az_edge_within_count: 1.79 and 0.89 ns). Bench vbn_settling: 0.05 % after power-up
       and after a trim write, stated in the datasheet. The copy is cascoded from a replica of its
       diodes: make gain gives the code gain's supply coefficient as 0.03 %/V (was -0.93). Met.
   * - DR-33
     - Every group's buffer would load the one ramp node in a wider row.
     - high (wider row)
     - This slice is one group; a wider row needs a master follower on RAMP.
     - Open: the master follower is not built (signoff/pending, master_follower). The datasheet says that
       the follower is not built or simulated, and the wider buffer pair now loads RAMP more.
   * - DR-34
     - An on-chip VOFS reservoir sags differently at the two ramp starts.
     - high
     - The return goes through VRST first, so both starts draw the same charge.
     - RST 94 to 98, then OFS 99 to 101, as RST to 26 and OFS 27 to 29 before the reset ramp (RTL, model,
       row-timing test, benches). Bench vofs_rows: a row, a gap of one row, two rows; project rows
       vofs_start_gap and vofs_row_drift (0.1 LSB in each range): -0.028 and 0.013 mV at tt. Met.
   * - DR-35
     - A single-stage buffer is out, and a real group loads the bus far less during the ramps.
     - high
     - Keep the two-stage Miller buffer; describe the group by both loads.
     - The buffer stays two-stage Miller. The datasheet gives both loads and says that the lighter one is
       not simulated. Met for this slice.
   * - DR-36
     - An end span counted in levels costs 0.8 LSB on a dense sweep, and a dense sweep costs CPU time.
     - medium
     - The end span is 16 LSB; the model's comparators solve each crossing on each piece of the bus, and
       the sweep runs in Verilator, built once.
     - tests/test_model_bench.py (an end span whose answer changes when counted in levels). A sweep of
       32,256 conversions takes about 2 s; a model sample takes 22 to 33 s in CI against 30 s, listed in
       signoff/pending with its attempts. Met, the time budget open.
   * - DR-37
     - The sinks and VBN limit the full-scale row noise; the row-boundary rule must keep edges that the
       synchroniser saw before auto-zero.
     - medium
     - ramp_noise at a dark, a knee and a full-scale crossing; degenerated units if the cascodes allow.
       The boundary keeps counts 0 and 1 (DR-22).
     - The boundary part is met (DR-22) and the conversion's top level stays at 0.83 V. ramp_noise prints
       the three crossings: at full scale the sinks give 63 to 84 uV and VBN 69 to 77 uV. A schematic try
       with 2 MOhm of kit poly under every unit and VBN stack read worse (377 uV): a mirror copies its
       reference's noise, and the degenerated diode loop peaked (doc/failures.md); the array was not
       redrawn. The stretch row stays missed, listed with this analysis.

Fifth review
------------

The fifth review read the landing that made the INL honest, and reran its model and logic on a copy.
One more reader then worked the fifth revision of the plan through by hand and by script (DR-48 to
DR-52). DR-46 to DR-52 belong to the modes and the column's power that are not built yet, and stay open
in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - DR-38
     - knee_dly 6 with knee_fine 3 and knee_dly 5 with knee_fine 0 give identical codes; the documents
       named a pair that the tool did not print.
     - high
     - make knee prints every pair tied on the smallest worst INL and keeps the knee_dly nearest 2 + L,
       then the smallest knee_fine. Every bench, the logic bench's typical lane and the documents use
       what it prints.
     - make knee on the block runs with trtol 2 (tt, nominal sample): L is 3.419 counts, and the
       smallest worst INL, -2.326 LSB, belongs to knee_dly 5 with knee_fine 0, tied with 6 and 3 (5 and
       1 read +2.435 LSB). conversion, power, model, model_agreement, model_columns and the typical lane
       run at 5 and 0; tests/test_knee.py holds the tie-break. Done.
   * - DR-39
     - model_agreement is judged per column only at nominal samples, where the four columns are the same.
     - high
     - A project row judges the model per column over 5 mismatch samples at tt, on the bench
       model_columns, whose transistor row and block runs are one ngspice run, so every column keeps its
       own mismatch draw. The conversion bench cannot serve: its netlist gives its comparators other draws
       than the block runs', and it takes about 2 minutes a sample.
     - model_agreement_columns (CDS crossings, within 1.5 LSB) and model_edges_columns (each edge alone,
       within 0.45 LSB). CDS cancels a column's offset b when segment 2 is four times segment 1, and the
       columns' own delays a lie within 0.4 ns, so the planted fault column0_delays moves a CDS crossing
       by under 0.1 LSB and is not caught there; each edge moves by the offsets' difference, and
       model_edges_columns catches it (0.90 LSB at sample 1, three of five samples outside). Met; the bench's
       run time is open.
   * - DR-40
     - The model's blocking start and knee delays miss an enable change that comes within them; the first
       row after reset is explained for reset only.
     - medium
     - Each delayed start or knee carries the count of enable changes at its edge and is applied only if
       no change came since. The first row is kept and stated from runs of both cases.
     - tests/cases/logic_enable_change_tb.sv (a reset 5 ns after a knee's and a reset ramp's enable edge:
       neither delayed action is taken, and the next row reads as the first). The conversion bench at tt
       reads its first row 51, 208, 315, 863 against 52, 208, 316, 864; with range_change = 1 the first
       1.024 V row after a 0.512 V row reads 52, 209, 316, 864, its segment-2 crossings 0.75 LSB high
       from edge times. The datasheet states both. Done.
   * - DR-41
     - Run by hand, the block runs gave a slope-1 delay of 37.6 ns and slope-2 delays of -24.8 to
       22.5 ns; at reltol 1e-4 identical columns still scattered by 0.13 ns.
     - medium
     - The deck carries reltol 1e-4 and trtol 2; the reader refuses a delay outside 0 to 30 ns and names
       its column and segment; the bench model prints the fit's 0.512 V reset delay beside its
       measurement.
     - A hand run and the signoff run agree within 0.015 ns (9.978 and 9.983 ns at slope 1), and the
       four identical columns within 0.02 ns. The fit predicts 12.60 to 12.62 ns at the 0.512 V reset
       against 11.12 ns measured at tt (1.2 to 1.8 ns high over 20 samples). Tests of the reader in
       tests/test_model_bench.py. Done; the model's run time is open.
   * - DR-42
     - The datasheet's full scale left out the offset and the lag at the top; computed columns looked
       run; the logic's power was missing; the gain's coefficients had no run; the VBN feed's comment
       was false.
     - high for users
     - Full scale from the model's top code over the gain at each corner; computed columns marked; the
       logic's power from report_power on the routed database; make gain for the coefficients; the
       comment states 0.66 V.
     - The datasheet's trim table (model at each corner), its power table (logic_flow's
       logic_power_tt_uw, slow and fast, at an activity of 0.2) and make gain (-0.93 % a volt of AVDD,
       -51 ppm/K at the time). Done; the copy is now cascoded (DR-32), and make gain reads 0.03 % a volt.
   * - DR-43
     - The row timing and valid's latency were held by no test.
     - medium
     - column_ctrl_tb asserts each line's edge after every clock edge from rst_n to the second valid, at
       every knee_dly.
     - make logic-test (224 cases). A copy with AZ_END 18 fails 8 of them, one at each knee_dly, and a
       valid one count early fails 17. Done.
   * - DR-44
     - The power bench's sum was unasserted; every input below black read 0, so dark data was one-sided.
     - low
     - A project row on the sum; the pedestal mode.
     - power_block_sum (within 1 uW at every corner); pedestal[1:0] with a logic-bench lane at each
       pedestal (below black, the top's clamp, no_reset) and column_ctrl_tb at every pedestal. Done.
   * - DR-45
     - No planted fault kept the row-boundary rule.
     - low
     - A fault that drops the rule.
     - row_boundary_dropped, caught by logic_bench (185 failures: columns high in auto-zero that never
       fired read 991 to 1012 at knee_dly 3 and up). Done.
   * - DR-46
     - A comparator of about 27 uA does not scale to a sensor's row.
     - high for users
     - 12 uA a comparator at tt, aim 8, its delay kept.
     - Open: the column's power work. The routed logic reads 2.06 mW at tt at an activity of 0.2, which
       that work takes up too.
   * - DR-47
     - Each count of lag costs 4 LSB at the top of the range.
     - medium
     - L at most 5 counts at tt with every stage of the row; the top code from the model at each corner.
     - The datasheet gives the model's top input at each corner. The budget with the master follower is
       open until the follower is built.
   * - DR-48
     - The lag budget and the comparator's budget contradicted each other.
     - high
     - The comparator's a at most 14 ns at tt; current shared to balance the stages.
     - Open: the column's power work.
   * - DR-49
     - Range 2's short row loses its top codes.
     - high
     - Segment 3 runs knee_dly - 1 counts longer.
     - Open: the third segment.
   * - DR-50
     - The calibration's dither is not uniform and too coarse.
     - high
     - Unit 0 runs ahead of slope 2 in sixteen rows, R kept in quarter LSB.
     - Open: the calibration.
   * - DR-51
     - A segment-3 calibration would measure a start transient.
     - medium
     - Segment 3's term is five times the calibrated segment-2 term.
     - Open: the third segment.
   * - DR-52
     - The modes would take CI to about 46 minutes.
     - high, budget
     - One nominal transistor run a mode in CI, sweeps as make targets, each run counted in the README.
     - Open: the modes. This landing adds model_columns (5 samples), its fault and a logic-bench fault;
       the README states CI's time.
   * - Knee lag
     - For 60 ns past the knee the ramp sat 1.4 mV above segment 2's line: a level there read +5.93 LSB.
     - high
     - 7.3 pF of MIM on VBNC, the cascode gate.
     - conversion_knee_tt, conversion_knee_low_tt, model_agreement_knee. Met.
