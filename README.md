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
                      ramp_core: 10 pF MIM, RST to VRST, OFS to VOFS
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
`signoff/pending`, which `make test` prints after the run. In the CI run of 999d51b both configurations
ended `SIGNOFF PASS`: every row of the specification is built and met, save the stretch row ramp_noise,
which gates nothing. There are two configurations:
`signoff/sink_array.toml` (kind analog) for the drawn array alone, and `signoff/sevlin.toml` (kind
models) for the readout, in which the sink array is its extraction and the other blocks their schematics.
The locks of the comparator's and the ramp buffer's own configurations are copied too; those blocks are
not drawn yet, and the pending list says so.

## Results

Figures are from the CI run of `make test` (`signoff run` on both configurations) on a clean clone of
revision 999d51b; the commits after it change only the README, doc/ and the pending list's words. Worst
value over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives high) and ff_hot (3.6 V,
125 C, passives low), and over 20 mismatch samples where the row has them. Every bench that holds the
sink array simulates the array's extraction (Magic, wiring capacitance) with the other blocks'
schematics ("extracted array" below); the block benches without the array run on schematics with
estimated wire loads. knee_dly is 6 and knee_fine 3, their typical settings, and TRIM is 3 at every
corner.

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
| array_ratio, RAMP current of 16 units over 4 and of 8 over 2, RAMP and DUMP at 1.95 V | 3.96 to 4.04 | 4.0149 at ss_cold, sample 16 of 20 (120 values 3.9883 to 4.0149) | extracted array | met |
| planted fault layout_cascode_to_dump | caught | caught by lvs | drawn layout | pass |

tests/test_layout.py holds the layout's matching: every switched group ({0,1}, {0..3}, {0..7},
{0..15}) has its centroid, from the GDS's EN labels, within 0.01 um of the array's centre (and a
sequential copy fails, 46 to 80 um off), and each slice's EN and its complement couple to RAMP within
0.01 fF of each other in the extraction: 0.2044 and 0.2002 fF, 0.0042 fF apart at worst (0.017 LSB at the
knee), where the earlier drawing gave 0.2336 and 0.1364 fF.

### The readout (`signoff/sevlin.toml`)

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| slope_ratio_1v024, segment 2 over segment 1, 1.024 V range | 3.96 to 4.04 | 3.9881 | ss_cold, sample 1 of 20 | extracted array | met |
| slope_ratio_0v512, the same, 0.512 V range | 3.96 to 4.04 | 3.9868 | ff_hot, sample 2 of 20 | extracted array | met |
| buffer_phase_margin | at least 60 deg | 72.1 deg | ff_hot | schematic | met |
| comparator_az_phase_margin, worse of the two auto-zero loops | at least 45 deg | 63.6 deg | ss_cold | schematic | met |
| analog_power, AVDD and references over a row | at most 2.4 mW | 1.63 mW | tt | extracted array | met |
| column_offset_seg1, each column from the four-column mean | within 0.5 mV | -0.243 mV | ff_hot, sample 20 of 20 | extracted array | met |
| column_offset_seg2, three levels (0.30, 0.55, 0.80 V) | within 1 mV | -0.231 mV | ff_hot, sample 6 of 20 | extracted array | met |
| conversion_main_tt, columns converted of four | 4 | 4 | tt | extracted array | met |
| conversion_main_all | 4 | 4 | every corner | extracted array | met |
| conversion_inl_tt, endpoint fit of four levels (51, 205, 307 and 843 mV at tt) | within 4 LSB | -1.29 LSB | tt | extracted array | met |
| conversion_inl_all | within 7 LSB | -1.29 LSB | tt | extracted array | met |
| ramp_noise (stretch), .noise estimate | at most 80 uV rms | 134.1 uV rms | ff_hot (114.1 at tt, 99.3 at ss_cold) | extracted array | missed, gates nothing |
| model_inl, real-number model, 1.024 V range, code minus input on a 1/8-LSB sweep of every column, endpoint fit over 16 LSB at each end, outside 16 LSB around the 240-LSB knee, each sample's own block runs | within 3.5 LSB | -2.74 LSB | tt, sample 2 of 20 (20 values -2.74 to -2.05) | model | met |
| model_knee_error (stretch), worst error inside the knee window | within 4 LSB | -2.83 LSB | tt | model | met, gates nothing |
| model_agreement, model against transistors on the four levels' crossing voltages from edge times, per column | within 1.5 LSB | -0.66 LSB | ff_hot, column 3 | model against extracted array | met |
| logic_bench_failures, self-checking bench around the model (6,240 checks) | 0 | 0 | tt | model and RTL | met |
| logic_reset_unknowns, output bits X or Z after reset | 0 | 0 | tt | RTL | met |
| logic_route_violations, stock OpenROAD flow on sky130hd | 0 | 0 | flow | routed logic | met |
| logic_setup_slack_slow, ss_100C_1v60, 100 MHz, 5 % derate | at least 0 | 0.759 ns | flow | routed logic | met |
| logic_hold_slack_slow | at least 0 | 0.225 ns | flow | routed logic | met |
| logic_setup_slack_fast, ff_n40C_1v95 | at least 0 | 6.384 ns | flow | routed logic | met |
| logic_hold_slack_fast | at least 0 | 0.145 ns | flow | routed logic | met |

The project adds its own rows for cases found in the reviews of the plan (doc/design_review.rst).
Their limits are the project's, not the specification's.

| Project row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| bus_back_at_autozero, bus less VRST at auto-zero release, second row | within 8 mV | 1.90 mV | ff_hot | extracted array | met |
| comparator_pair_margin, input pair's tail with both inputs 1.04 V down | at least 0 | 376 mV | ss_cold | schematic | met |
| buffer_input_margin, at the bottom of the untrimmed ramp, from the devices' vdsat | at least 0 | 196 mV | ff_hot | extracted array | met |
| buffer_output_margin, at the top of the ramp, from the devices' vdsat | at least 0 | 409 mV | ss_cold | extracted array | met |
| trim_reaches_low_slope, TRIM 7 slope over the nominal 0.1 V/us | at least 0 | 4.26 % | ss_cold, sample 20 of 20 | extracted array | met |
| trim_reaches_high_slope, TRIM 0 slope under the nominal 0.1 V/us | at least 0 | 6.20 % | ff_hot, sample 13 of 20 | extracted array | met |
| segment1_current, segment-1 RAMP current at TRIM 3 against IREF / 10 (array_ratio) | within 3 % | -1.89 % | ss_cold | extracted array | met |

Rows that are not met or whose parts are not built yet are listed with their reasons in
`signoff/pending`. The conversion bench's second-row codes at tt are 52, 208, 315 and 863 for column
steps of 51, 205, 307 and 843 mV (59, 235, 353 and 965 for 51, 203, 304 and 831 mV at ss_cold; 46, 183,
277 and 761 for 51, 205, 308 and 849 mV at ff_hot, where the MIM's spread moves full scale at TRIM 3).
Its first row reads one LSB lower (51, 208, 314 and 862 at tt): the units have sat on DUMP since the
operating point, so the first reset ramp starts 8.7 ns late (doc/failures.md); the datasheet tells a user
to discard the first row after reset.

Beyond CI, with 60 samples at each corner (`signoff sim ... --samples 60`, the same seeds), the slope
ratios of ramp_ratio on the extracted array of the previous drawing spanned 3.9881 to 4.0069 (1.024 V
range) and 3.9863 to 4.0082 (0.512 V range), and array_ratio 3.9883 to 4.0149, all within 0.5 % of 4.
That run was not repeated on the present drawing, whose CI figures above are unchanged.

`make crossings` runs each block's shortest bench once at the ten crossings of the specification's
ranges, outside CI; doc/crossings.md holds its figures from the run of d4d9d44, in which no row was missed
at any crossing.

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

At tt, nominal sample, the block runs give slopes of 0.098109 and 0.39156 V/us (ratio 3.9911), tau
8.23 ns, and comparator delays of 9.93 ns at slope 1 and 8.00 to 8.03 ns at slope 2 in the four columns;
the knee sits at 240.16 LSB (1.024 V range) and 240.03 LSB (0.512 V range). The model's lines follow the
clock by a flip-flop's 0.38 ns. The INL there is -2.47 LSB, the transition-level INL -0.53 LSB and the
knee window's worst error -2.83 LSB; an input converts up to 992 LSB. The INL is segment 2's 4-LSB
quantisation (±2 LSB) plus the bow that a slope ratio under 4 gives segment 2 against the endpoint line,
so the worst of 20 samples, -2.74 LSB, misses the aim of 2.5 LSB while meeting the locked 3.5.

knee_dly and knee_fine are chosen once, from the typical run (tt, nominal sample), and kept at every
corner and sample: `make knee` sweeps knee_dly 4 to 7 and knee_fine 0 to 3 in the model on that run's
block runs and takes the pair with the smallest worst INL, 6 and 3. Segment 2's mean offset is nearer zero
at 6 and 2 (-0.2 LSB against +0.8), but there the bow puts -3.22 LSB just past the knee.

`model_agreement` runs the conversion bench on transistors and the model with the same corner's block
runs and the conversion run's own logic delay (d_cosim's 5 ns). Per column, the model reads the four
crossings -0.11 to -0.36 LSB from the transistors at tt, -0.10 to -0.23 at ss_cold and -0.14 to -0.66 at
ff_hot. doc/datasheet.md holds the transfer curve and INL plot.

### The control logic

column_ctrl has the pins knee_fine[1:0] (0 to 3 LSB added to a segment-2 crossing, 2 being the bin's
centre) beside knee_dly, and no crossing counts once the next row's auto-zero has begun: in the signal
window's trailing counts a crossing counts at counts 0 and 1, whose synchroniser samples were taken before
auto-zero, and not from count 2 on. benches/logic/ holds the self-checking bench around the model and the
reset test of column_ctrl alone (every output bit at every clock edge for 1,200 clocks held and 1,200 with
the comparators toggling). The bench runs 64 lanes, both ranges at every knee_dly and knee_fine, and a
65th at the typical block runs' figures (benches/logic/typical_figures.txt, written by
benches/logic/typical.py from the bench model at tt), 96 cases a lane: a dark pixel and one count either
side of its reset count, inputs beyond full scale, missing reset crossings, the knee window in half-LSB
steps, edges half a count either side of the row boundary, and 52 levels of the range 20 LSB apart, the
four knee_fine lanes of a knee_dly 5 LSB apart. Columns 1 and 3 sit high in every auto-zero, and a code or
flag bit that is X or Z fails. tests/column_ctrl_tb.sv (144 cases) covers every knee_fine on a segment-2
bin and the row boundary at every knee_dly.

`python3 flow/logic_flow.py` takes column_ctrl through the kit's stock OpenROAD-flow-scripts flow on
sky130hd: CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), synthesis with -noabc and the counters
from plain gates, a 3 um core margin, and the constraints in flow/column_ctrl.sdc (100 MHz, a 5 %
derate, 2.5 ns port delays, false paths from the asynchronous comparator inputs and the static range,
knee_dly and knee_fine pins). Slack is taken on the routed database with its extracted parasitics, one
corner's Liberty at a time.

### Planted faults of the readout

| Fault | What it plants | Fails | Status |
|---|---|---|---|
| enable_slip | unit 4's enable on EN3, so segment 1 runs five units | conversion_inl_all (-32.7 to -30.4 LSB at the three corners) | caught |
| unit15_on_ofs | unit 15's enable on OFS, so segment 2 runs fifteen units | model_inl (-14.2 to -13.5 LSB over 20 samples) | caught |
| bin_centre_dropped | the segment-2 correction left out, so a crossing past the knee adds nothing in place of knee_fine | logic_bench_failures (2,916 failures) | caught |

### Run times

The whole of CI (`.ci/run` on a clean clone of 999d51b with an empty HOME) took 1,643 s (27.4 minutes)
on 8 cores, with the layout checks, the logic's flow and the three planted faults' reruns of the readout
(sink_array 2 minutes with the build, signoff's spec check of the readout 1,311 s, faults 236 s). The
logic's flow sets the spec check's end: signoff starts the runs in the order of the locked rows, so the
flow (468 s on one thread) starts about 15 minutes in. enable_slip reruns three nominal conversions,
where the slope ratio would rerun 60 mismatch runs; an earlier clean-clone run of 10ad623, with the fault
on the slope ratio, took 2,248 s (faults 748 s).

In that run, with eight runs sharing the machine, each run took (wall time): model 22 to 33 s a sample
(block runs 20 to 29 s and the sweep about 2 s, against the plan's 30 s), model_agreement 149 to 166 s,
conversion 121 to 143 s (against 90 s), power 140 s, logic_bench 44 s (within 60 s), ramp_ratio 18 to
37 s, offset_seg1 14 to 26 s and offset_seg2 41 to 67 s, against the plan's 15 s of CPU a mismatch run.
This machine runs the benches about twice as slowly as the one of the last landing: the conversion bench
of ed62640, unchanged, took about 2 minutes alone here against 76 s there. The budgets that are missed
stand in `signoff/pending`.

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
| `benches/model/` | the benches model and model_agreement: block runs through signoff's header and netlist, the model's row harness, the INL and crossing measurements, and `knee.py` (`make knee`); `benches/model_blocks.sp` is their block-run deck |
| `benches/logic/` | the logic's self-checking bench around the model, its typical figures and their generator, and the reset test |
| `faults/` | the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `crossings/` | the configuration of the crossings (outside signoff/, so CI does not run it) and the script that writes doc/crossings.md |
| `tests/` | the logic's unit testbench, and the tests of every measurement the benches make (conversion, model, logic runs, flow reports, crossings report, power bench, layout) |
| `signoff/` | both configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`plots.py`, `make plots`), the design review table, the design failures met, and the crossings' figures |
