# Sevlin

Sevlin is column-parallel readout IP for SKY130: a 10-bit single-slope converter whose ramp is a
two-segment piece-wise-linear I/C ramp, with the second slope four times the first. A row converts in
550 counts of a 100 MHz clock (5.5 us): a 64-count reset ramp, then 256 counts at the first slope and 192
at the second. The column counters count down in the reset ramp and up in the signal ramp, by four past
the knee, so digital CDS gives the 10-bit code directly. It has 1.024 V and 0.512 V full-scale ranges.
This slice holds the ramp generator, the ramp buffer on the bus, four real columns, and the control logic.

```
 column_ctrl (SystemVerilog on VLOGIC)                                    comp[3:0]
   | RST OFS AZ AZ2 EN[15:0] TRIM[2:0]                                        ^
   v                                                                          |
 ls_1v8_3v3, one a line (VLOGIC to AVDD)                                      |
   |                                                                          |
   v                    RAMP                          BUS                     |
 bias_mirror --VBN--> sink_array ----+----> ramp_buffer ---+--> comparator x4 --OUT[3:0]
   ^ IREF 10 uA       16 x 250 nA    |      two-stage       |   (VPIX from the columns)
                      RAMP or DUMP   |      Miller          +--> 10 pF of the rest of the group
                                     |
                      ramp_core: 10 pF MIM, RST to VRST, OFS to the VOFS reservoir
                      (1 kOhm of poly into 102 pF on chip)
```

## Running

The project needs the tools of its machine image: `signoff`, ngspice 45 with d_cosim's ivlng.so,
Icarus Verilog, Verilator (the model's sweep), KLayout, Magic, Netgen, and OpenROAD and Yosys with
OpenROAD-flow-scripts in `$FLOW_HOME`, and the sky130A PDK in `$PDK_ROOT`. Two commands do the set-up and
the work:

```
python3 -m pip install -r requirements.txt && make convert   # main job: one conversion of four levels at tt
python3 -m pip install -r requirements.txt && make test      # the tests and signoff run, as CI runs them
```

## Sign-off

`signoff` is a needed tool: it judges every row of the specification on the benches in `benches/`, and
the drawn sink array's DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. While
any part is missing, the run ends `SIGNOFF OPEN`, and every row that is not met or not built stands in
`signoff/pending`, which `make test` prints after the run. In the CI run of e8fac48 both configurations
ended `SIGNOFF PASS`: every row of the specification is built and met, save the stretch row ramp_noise,
which gates nothing, and all five planted faults of the readout are caught. The specification's later
work (calibration, a third segment) and the last three drawn blocks are not built; the pending list names
them. There are two configurations:
`signoff/sink_array.toml` (kind analog) for the drawn array alone, and `signoff/sevlin.toml` (kind
models) for the readout, in which the sink array is its extraction and the other blocks their schematics.
The locks of the comparator's and the ramp buffer's own configurations are copied too; those blocks are
not drawn yet, and the pending list says so.

## Results

Figures are from the CI run of `make test` (`signoff run` on both configurations) on a clean clone of
revision e8fac48; the commits after it change only the README, doc/, the pending list and the time-outs
of the conversion and model_agreement benches (Run times). Worst
value over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives high) and ff_hot (3.6 V,
125 C, passives low), and over 20 mismatch samples where the row has them. Every bench that holds the
sink array simulates the array's extraction (Magic, wiring capacitance) with the other blocks'
schematics ("extracted array" below); the block benches without the array run on schematics with
estimated wire loads. knee_dly is 5 and knee_fine 0, their typical settings as `make knee` prints them,
pedestal is 0, and TRIM is 3 at every corner.

### The drawn sink array (`signoff/sink_array.toml`)

![Drawn sink array](doc/sink_array_layout.png)

The drawn layout, from `make layout` (layout/sink_array.py), rendered by layout/plot_sink_array.py with
each column labelled from the GDS's EN labels: 16 unit columns mirrored in pairs through the centre
(14 12 ... 2 0 1 3 ... 13 15), a dummy column at each end, a p-tap stripe beside every column, and the
steering slices and equal RAMP and DUMP straps below. Each unit's EN and its complement pass the RAMP
cascode and riser as mirror images. The cell is 207.7 x 151.8 um (31,529 um^2).

| Item | Limit | Result | Source | Status |
|---|---|---|---|---|
| drc, KLayout's deck and Magic's full rules | zero errors | no violation | drawn layout | pass |
| lvs, Magic and netgen | match | 208 devices and 22 ports match | drawn layout | pass |
| pex | | 997.8 fF of wiring | drawn layout | pass |
| array_ratio, RAMP current of 16 units over 4 and of 8 over 2, RAMP and DUMP at 1.95 V | 3.96 to 4.04 | 3.9870 at ff_hot, sample 6 of 20 (120 values 3.9870 to 4.0103) | extracted array | met |
| planted fault layout_cascode_to_dump | caught | caught by lvs | drawn layout | pass |

tests/test_layout.py holds the layout's matching: every switched group ({0,1}, {0..3}, {0..7},
{0..15}) has its centroid, from the GDS's EN labels, within 0.01 um of the array's centre (and a
sequential copy fails, 46 to 80 um off), and each slice's EN and its complement couple to RAMP within
0.01 fF of each other in the extraction: 0.2044 and 0.2002 fF, 0.0042 fF apart at worst (0.017 LSB at the
knee), where the earlier drawing gave 0.2336 and 0.1364 fF.

### The readout (`signoff/sevlin.toml`)

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| slope_ratio_1v024, segment 2 over segment 1, 1.024 V range | 3.96 to 4.04 | 3.9817 | ss_cold, sample 11 of 20 | extracted array | met |
| slope_ratio_0v512, the same, 0.512 V range | 3.96 to 4.04 | 3.9824 | ff_hot, sample 15 of 20 | extracted array | met |
| buffer_phase_margin | at least 60 deg | 65.3 deg | ff_hot | schematic | met |
| comparator_az_phase_margin, worse of the two auto-zero loops | at least 45 deg | 63.6 deg | ss_cold | schematic | met |
| analog_power, AVDD and references over a row | at most 2.4 mW | 2.29 mW | tt | extracted array | met |
| column_offset_seg1, each column from the four-column mean | within 0.5 mV | -0.182 mV | ff_hot, sample 17 of 20 | extracted array | met |
| column_offset_seg2, three levels (0.30, 0.55, 0.80 V) | within 1 mV | -0.161 mV | ff_hot, sample 10 of 20 | extracted array | met |
| conversion_main_tt, columns converted of four | 4 | 4 | tt | extracted array | met |
| conversion_main_all | 4 | 4 | every corner | extracted array | met |
| conversion_inl_tt, endpoint fit of four levels (51, 189, 307 and 813 mV at tt) | within 4 LSB | +0.82 LSB | tt | extracted array | met |
| conversion_inl_all | within 7 LSB | +0.82 LSB | tt (-0.79 at ss_cold, +0.42 at ff_hot) | extracted array | met |
| ramp_noise (stretch), row noise after CDS, worst of a dark, a knee and a full-scale crossing in either range, .noise estimate | at most 80 uV rms | 140 uV rms | ff_hot, full scale (121 at tt, 107 at ss_cold) | extracted array | missed, gates nothing |
| model_inl, real-number model, 1.024 V range, code minus input on a 1/8-LSB sweep of every column, endpoint fit over 16 LSB at each end, outside 16 LSB around the 240-LSB knee, each sample's own block runs | within 3.5 LSB | -2.68 LSB | tt, sample 13 of 20 (20 values -2.68 to -2.11) | model | met |
| model_knee_error (stretch), worst error inside the knee window | within 4 LSB | -2.81 LSB | tt | model | met, gates nothing |
| model_agreement, model against transistors on the four levels' crossing voltages from edge times, per column | within 1.5 LSB | -0.29 LSB | ff_hot | model against extracted array | met |
| logic_bench_failures, self-checking bench around the model (6,528 checks) | 0 | 0 | tt | model and RTL | met |
| logic_reset_unknowns, output bits X or Z after reset | 0 | 0 | tt | RTL | met |
| logic_route_violations, stock OpenROAD flow on sky130hd | 0 | 0 | flow | routed logic | met |
| logic_setup_slack_slow, ss_100C_1v60, 100 MHz, 5 % derate | at least 0 | 0.472 ns | flow | routed logic | met |
| logic_hold_slack_slow | at least 0 | 0.165 ns | flow | routed logic | met |
| logic_setup_slack_fast, ff_n40C_1v95 | at least 0 | 6.375 ns | flow | routed logic | met |
| logic_hold_slack_fast | at least 0 | 0.143 ns | flow | routed logic | met |

The project adds its own rows for cases found in the reviews of the plan (doc/design_review.rst).
Their limits are the project's, not the specification's.

| Project row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| bus_back_at_autozero, bus less VRST at auto-zero release, second row | within 8 mV | 1.46 mV | ff_hot | extracted array | met |
| comparator_pair_margin, input pair's tail with both inputs 1.04 V down | at least 0 | 376 mV | ss_cold | schematic | met |
| buffer_input_margin, at the bottom of the untrimmed ramp, from the devices' vdsat | at least 0 | 345 mV | ff_hot | extracted array | met |
| buffer_output_margin, at the top of the ramp, from the devices' vdsat | at least 0 | 410 mV | ss_cold | extracted array | met |
| trim_reaches_low_slope, TRIM 7 slope over the nominal 0.1 V/us | at least 0 | 2.11 % | ss_cold, sample 20 of 20 | extracted array | met |
| trim_reaches_high_slope, TRIM 0 slope under the nominal 0.1 V/us | at least 0 | 9.10 % | ff_hot, sample 13 of 20 | extracted array | met |
| segment1_current, segment-1 RAMP current at TRIM 3 against IREF / 10 (array_ratio) | within 3 % | -2.16 % | ss_cold | extracted array | met |
| power_block_sum, AVDD's power less the blocks' own device currents over a row | within 1 uW | -0.16 uW | worst corner | extracted array | met |
| vbt_droop, VBT's largest move during a row's ramps with the rest of the group on it (4.2 mV shifts a segment-2 delay by 0.25 ns, 0.1 LSB) | at most 4.2 mV | 1.36 mV | ff_hot (0.56 at ss_cold) | extracted array | met |
| vofs_start_gap_1v024 and _0v512, signal start less reset start on RAMP (0.1 LSB) | within 0.1 and 0.05 mV | -0.033 and -0.014 mV | ss_cold | schematic | met |
| vofs_row_drift_1v024 and _0v512, the starts' largest change from row to row after a gap of one row (0.1 LSB) | at most 0.1 and 0.05 mV | 0.016 and 0.008 mV | worst corner | schematic | met |
| model_agreement_columns, model against transistors per column on the four CDS crossings, 5 mismatch samples, block runs and row on one circuit | within 1.5 LSB | +0.05 LSB | tt, sample 3 of 5 (5 values -0.02 to +0.05) | model against extracted array | met |
| model_edges_columns, the same runs, each comparator edge's crossing level alone | within 0.45 LSB | +0.08 LSB | tt, sample 3 of 5 (5 values +0.04 to +0.08) | model against extracted array | met |
| conversion_knee_tt, the conversion bench's four levels with the third 3.2 LSB past the knee, each level at the end of its bin that reads the third highest against the endpoint line | within 4 LSB | +2.56 LSB | tt | extracted array | met |
| conversion_knee_low_tt, the same at the ends that read it lowest | within 4 LSB | -3.09 LSB | tt | extracted array | met |
| model_agreement_knee, model against transistors on conversion_knee_tt's third crossing from edge times | within 1.5 LSB | -0.08 LSB | tt | model against extracted array | met |

Rows that are not met or whose parts are not built yet are listed with their reasons in
`signoff/pending`. The conversion bench's second-row codes at tt are 53, 198, 323 and 855 for column
steps of 51, 189, 307 and 813 mV (60, 222, 361 and 953 for 51, 188, 304 and 802 mV at ss_cold; 47, 175,
285 and 757 for 51, 190, 308 and 818 mV at ff_hot, where the MIM's spread moves full scale at TRIM 3).
Its first row reads 53, 198, 322 and 854 at tt: the units have sat on DUMP since the operating point, so
the first reset ramp starts late (doc/failures.md). Run with `--at range_change=1` at ce376b6 (a 0.512 V
row first, the range written in the second row's auto-zero), the first 1.024 V row reads 54, 199, 323
and 855, its segment-2 crossings 0.75 and 0.77 LSB high from edge times, since units 8 to 15 join the
knee after a long stay on DUMP. The datasheet tells a user to discard the first row after reset and
after a change of range. The bench's own four levels sit at least 15 LSB from the knee window and 40 LSB
under full scale at every corner; conversion_knee_tt and conversion_knee_low_tt put the third level
3.2 LSB past the knee, at the bottom and at the top of its segment-2 bin, with the outer two at the
opposite ends of theirs, the phases that read it highest and lowest against the endpoint line. The
bench's logic drives its lines 1 ns after each clock edge and steps at most 1 ns.

The bias mirror's four MIM plates on the units' cascode gate take mismatch draws of their own, so every
sample after them differs from the samples of earlier runs: at the nominal sample the slope ratio moved
by 0.01 % (3.99302 to 3.99355 at tt), while the worst of the 20 samples moved from 3.9852 to 3.9817.

ramp_noise estimates the row noise after CDS from `.noise` at fixed states of the row: the bus weighted
by CDS's transfer 4 sin^2(pi f dT) at a dark, a knee and a full-scale crossing, the two ramp starts with
the VOFS reservoir, a 10 nV/rtHz VOFS and VRST pin, VRST's share of the start and kT/C, and each sink
unit's current integrated over its own windows, with VBN's share common to all units on, on the extracted
array. In the CI run of e8fac48 the dark pixel reads 68, 57 and 83 uV at tt, ss_cold and ff_hot, and full scale 121, 107 and 140 uV
(the datasheet's Noise gives every part); the buffer sets the dark figure and the sinks and VBN full
scale. Both the stretch row and the 50-uV dark aim stay missed, with three recorded attempts each
(doc/failures.md).

Beyond CI, with 60 samples at each corner (`signoff sim ... --samples 60`, the same seeds), the slope
ratios of ramp_ratio on the extracted array of the previous drawing spanned 3.9881 to 4.0069 (1.024 V
range) and 3.9863 to 4.0082 (0.512 V range), and array_ratio 3.9883 to 4.0149, all within 0.5 % of 4.
That run was not repeated on the present drawing or with the bias mirror's present plates.

`make crossings` runs each block's shortest bench once at the locked corners and at the crossings of the
specification's ranges, outside CI, among them the level shifter at ss, -40 C, VLOGIC 1.62 V and AVDD 3.6 V
with a group's AZ load; doc/crossings.md holds its figures from the run of 1fb283a, in which no row was
missed at any crossing.

### The real-number model

model/sevlin_model.sv models the ramp (both ranges' slopes, the trim, VOFS - VRST as held on the ramp
node, the start of each ramp and the knee's time after their control edges), the buffer's lag as a
first-order tau solved exactly over each linear piece of the ramp, and each column's comparator: its own
input offset b and delay a, fitted through its two measured delays as d(s) = a + b / s, and its output
level while auto-zero holds it. The offset moves the column's threshold, so a crossing comes b / s later
on any slope. At each change of the ramp, a column line or the auto-zero line, every comparator's next
crossing is solved on the bus's exact track, so nothing is stepped. The counting is rtl/column_ctrl.sv
itself.

The model reads its figures at run time from plusargs (+name=value), so `make model` builds it once with
Verilator for every corner and sample (harness benches/model/model_rows.sv), and the benches refuse a
build whose sources' digest differs. The logic bench runs the same sources in Icarus, and a test holds
the two simulators to the same output lines for the same figures. The bench `model` runs the block runs
(benches/model_blocks.sp: ramp generator, buffer and four comparators, one row in each range, on the
extracted array, with every column crossing the reset ramp at slope 1 and segment 2 of the 1.024 V row)
at the row's corner and sample, then sweeps every column over the 1.024 V range in steps of 1/8 LSB
(sixteen model columns a row, four copies of each measured column), about 2 s of Verilator. inl_lsb is
the worst of the four columns' code minus input, less the line through the mean error over 16 LSB at each
end, outside 16 LSB around the 240-LSB knee; transition_inl_lsb, the transition-level INL, is printed
beside it.

The block runs carry reltol 1e-4 and trtol 2 in their own deck: at ngspice's default tolerance the
comparator delays read 38 ns at slope 1 and -25 to 23 ns at slope 2, and at reltol 1e-4 alone identical
columns still scattered by 0.11 ns. A hand run of the deck and the signoff run now agree within 0.015 ns.
The reader refuses a delay outside 0 to 30 ns and names the column and segment. Each start and knee of the
model's ramp is applied after its delay only if no enable change came since its edge, so a reset within
the knee's 19 ns no longer leaves a late knee behind (tests/cases/logic_enable_change_tb.sv).

At tt, nominal sample (the model run of `make knee` at e8fac48), the block runs give slopes of 0.095386
and 0.38039 V/us (ratio 3.988), tau 8.67 ns, and comparator delays of 10.13 ns at slope 1 and 8.033 to
8.078 ns at slope 2 in the four columns; the knee sits at 239.80 LSB (1.024 V range) and 239.72 LSB
(0.512 V range). The fit d(s) = a + b / s predicts 12.86 to 12.92 ns at the 0.512 V reset ramp, where
11.37 ns is measured (printed beside each other). The model's lines follow the clock by a flip-flop's
0.38 ns. The INL there is -2.33 LSB, the transition-level INL -0.59 LSB and the knee window's worst error
-2.81 LSB; an input converts up to 990.8 LSB (989.7 at ss_cold and 990.9 at ff_hot, nominal samples, model
runs at ce376b6 outside CI). The INL is segment 2's 4-LSB quantisation (±2 LSB) plus the bow that a slope
ratio under 4 gives segment 2 against the endpoint line, so the worst of 20 samples in the CI run,
-2.68 LSB, misses the aim of 2.5 LSB while meeting the locked 3.5.

knee_dly and knee_fine are chosen once, from the typical run (tt, nominal sample), and kept at every
corner and sample: `make knee` sweeps knee_dly 4 to 7 and knee_fine 0 to 3 in the model on that run's
block runs and keeps the pair with the smallest worst INL. A knee_dly step moves segment 2 by 3 LSB, so a
pair and the pair one knee_dly up with knee_fine 3 higher give identical codes; of tied pairs the tool
keeps the knee_dly nearest 2 + L (L, 3.419 counts at e8fac48, the lag of a reset-ramp crossing), then the
smallest knee_fine. It keeps 5 and 0 (-2.326 LSB, tied with 6 and 3); 5 and 1 read +2.435 LSB. Beside
each pair it prints the worst endpoint error over every choice of four levels from the sweep, the lowest
below the knee window and the highest above it: -4.415 LSB at 5 and 0, and no pair is within 4 LSB
(-4.123 at best). The worst choices put one level at the knee itself and the top level within a few
4-LSB bins of it; with the top level above 500 LSB the worst is -3.98 to +3.92 LSB. The model runs at
ss_cold and ff_hot (ce376b6) give -4.20 and -4.76 LSB, within 7. The datasheet quotes its output, and
`signoff/pending` lists the typical miss.

`model_agreement` runs the conversion bench on transistors and the model with the same corner's block
runs and the conversion run's own logic delay (d_cosim's 1 ns). Per column, the model reads the four
crossings -0.11 to -0.18 LSB from the transistors at tt, -0.07 to +0.03 at ss_cold and -0.16 to -0.29 at
ff_hot (CI run of e8fac48); model_agreement_knee reads the level 3.2 LSB past the knee -0.08 LSB from
the transistors at tt. At a nominal sample the four columns are the same, and the conversion bench's netlist gives its
comparators other mismatch draws than the block runs', so the bench `model_columns` runs a 1.024 V row at
the same four levels and the 1.024 V block runs in one ngspice run on one circuit, over 5 samples at tt.
Its CDS crossings agree within 0.05 LSB (model_agreement_columns). CDS cancels a column's offset when
segment 2 is four times segment 1, so it also judges each edge alone (model_edges_columns, within
0.45 LSB; worst +0.08 LSB), which catches a model that gives every column column 0's delays.
doc/datasheet.md holds the transfer curve and INL plot.

### The control logic

column_ctrl has the pins knee_fine[1:0] (0 to 3 LSB added to a segment-2 crossing, 2 being the bin's
centre) beside knee_dly, and pedestal[1:0], a black level of 0, 4, 8 or 16 LSB in every code: each column's
accumulator is loaded with it the count before its reset window opens, so nothing is added in the latch
path, and pedestal 0 gives the codes of before. No crossing counts once the next row's auto-zero has begun:
in the signal window's trailing counts a crossing counts at counts 0 and 1, whose synchroniser samples were
taken before auto-zero, and not from count 2 on. benches/logic/ holds the self-checking bench around the
model and the reset test of column_ctrl alone (every output bit at every clock edge for 1,200 clocks held
and 1,200 with the comparators toggling, the second half at pedestal 3). The bench runs 64 lanes, both
ranges at every knee_dly and knee_fine, three lanes at pedestals 1 to 3 (inputs down to 40 LSB below black,
the top's clamp, no_reset), and a lane at the typical block runs' figures at knee_dly 5 and knee_fine 0
(benches/logic/typical_figures.txt, written by benches/logic/typical.py from the bench model at tt): 6,528
checks of a dark pixel and one count either side of its reset count, inputs beyond full scale, missing
reset crossings, the knee window in half-LSB steps, edges half a count either side of the row boundary, and
levels across the range. Columns 1 and 3 sit high in every auto-zero, and a code or flag bit that is X or
Z fails. tests/column_ctrl_tb.sv (224 cases) covers every knee_fine on a segment-2 bin, the row boundary
and every line's edge count, the first valid and valid's period at every knee_dly, and every pedestal.

`python3 flow/logic_flow.py` takes column_ctrl through the kit's stock OpenROAD-flow-scripts flow on
sky130hd: CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), synthesis with -noabc and the counters
from plain gates, a 3 um core margin, and the constraints in flow/column_ctrl.sdc (100 MHz, a 5 %
derate, 2.5 ns port delays, false paths from the asynchronous comparator inputs and the static range,
knee_dly, knee_fine and pedestal pins). Slack is taken on the routed database with its extracted
parasitics, one corner's Liberty at a time, and so is power (flow/power.tcl, report_power at an activity
of 0.2 on every net): 1.97 mW at tt, 1.56 mW slow and 2.28 mW fast in the CI run, most of it the clock
tree and the flip-flops' clock pins.

### Planted faults of the readout

| Fault | What it plants | Fails | Status |
|---|---|---|---|
| enable_slip | unit 4's enable on EN3, so segment 1 runs five units | conversion_inl_all (-32.4 to -30.4 LSB at the three corners) | caught |
| unit15_on_ofs | unit 15's enable on OFS, so segment 2 runs fifteen units | model_inl (-14.15 to -13.6 LSB over 20 samples) | caught |
| bin_centre_dropped | the segment-2 correction left out, so a crossing past the knee adds nothing in place of knee_fine | logic_bench_failures (2,983 failures) | caught |
| row_boundary_dropped | the row-boundary rule left out, so a column high in the next row's auto-zero counts a crossing | logic_bench_failures (185 failures) | caught |
| column0_delays | every model column takes column 0's comparator delays | model_edges_columns (1.13 LSB at sample 1; three of five samples outside, -0.84 to +1.13) | caught |

column0_delays moves the CDS crossings by under 0.1 LSB, so model_agreement_columns alone does not catch
it (doc/failures.md).

### Run times

The whole of CI (`.ci/run` on a clean clone of e8fac48 with an empty HOME) took 2,391 s (39.9 minutes) on
8 cores, against the aim of 30 minutes: signoff's spec check of the readout 1,498 s and its faults 758 s,
with `make settling` and `make plots` running beside it for its first minutes. The clean-clone run of
1fb283a took 3,113 s (spec 1,969 s, faults 1,025 s) with `make crossings` beside it, and that of 121169e,
alone, 2,801 s. The knee's three project rows add two conversion runs and one model_agreement run at tt.
The clean-clone runs after e8fac48 ran about twice as slowly on this machine: in that of 666c2c7 every
conversion run timed out at the bench's 5 minutes (spec check 3,207 s), and in that of 94d013f
model_agreement's own conversion run at tt went past the 10 minutes that its script gave it (spec check
4,178 s), while each conversion run took about 10 minutes. A conversion run now has 20 minutes, and
model_agreement 25; in the clean-clone run of a52edc1 each took 13 minutes beside the others and the
readout's spec check passed 38 of 38 rows in 4,221 s (its faults had not ended when this was written).
A conversion run at tt with two other runs beside it reached 9.1 of its 11.1 us in 6 minutes; its time
step is at most 1 ns.
ramp_noise takes about 38 s alone against its 60-s budget. The missed budgets stand in `signoff/pending` (ci_run_time,
model_run_time, model_columns_run_time); the first to go is trtol 2 in the mismatch runs of the model,
whose precision the per-column rows need least.

Alone on this machine a model sample takes about 45 s (block runs with trtol 2 and a 2-s Verilator sweep),
model_columns about 55 s of CPU, and logic_bench 64 s (63 s before the
pedestal lanes, against 60 s). This machine runs the benches about twice as slowly as the one of an
earlier landing: the conversion bench of ed62640, unchanged, took about 2 minutes alone here against 76 s
there.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `ramp_gen.sp` and `readout.sp` are the thin levels above them |
| `rtl/` | `column_ctrl.sv`, the sequencer, switch lines and up/down counters |
| `model/` | `sevlin_model.sv`, the real-number model of the ramp, buffer and comparators around column_ctrl |
| `flow/` | the stock OpenROAD flow's configuration, constraints and the script of the bench logic_flow |
| `layout/` | `sink_array.py`, the klayout.db script that draws the sink array, and `plot_sink_array.py`, which renders doc/sink_array_layout.png from its GDS |
| `benches/` | ngspice decks, one for each group of rows; `readout_fixture.sp` is the common stimulus of conversion and power, with the logic in the loop through d_cosim; `offset_fixture.sp` is the short column bench of the two offset benches; `control_lines.sp` holds the 23 level-shifted control lines of the block benches; `column_load.sp` is the four real columns that load the bus |
| `benches/post/` | the conversion bench's measurement (codes, endpoint fit, edge-time errors) |
| `benches/model/` | the benches model, model_agreement and model_columns: block runs through signoff's header and netlist, the model's row harness, the INL, crossing and edge measurements, and `knee.py` (`make knee`); `benches/model_blocks.sp` is their block-run deck, with the optional agreement row of model_columns |
| `benches/logic/` | the logic's self-checking bench around the model, its typical figures and their generator, and the reset test |
| `faults/` | the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `crossings/` | the configuration of the crossings (outside signoff/, so CI does not run it) and the script that writes doc/crossings.md |
| `tests/` | the logic's unit testbench, and the tests of every measurement the benches make (conversion, model, logic runs, flow reports, crossings report, power bench, layout) |
| `signoff/` | both configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`plots.py`, `make plots`), the gain coefficients' script (`gain.py`, `make gain`), the design review table, the design failures met, and the crossings' figures |
