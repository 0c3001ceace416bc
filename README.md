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
                      RAMP or DUMP   |      Miller          +--> 10 pF of the rest of the row
                                     |
                      ramp_core: 10 pF MIM, RST to VRST, OFS to VOFS
```

## Running

The project needs the tools of its machine image: `signoff`, ngspice 45 with d_cosim's ivlng.so,
Icarus Verilog, KLayout, Magic, Netgen, and OpenROAD and Yosys with OpenROAD-flow-scripts in
`$FLOW_HOME`, and the sky130A PDK in `$PDK_ROOT`. Two commands do the set-up and the work:

```
python3 -m pip install -r requirements.txt && make convert   # main job: one conversion of four levels at tt
python3 -m pip install -r requirements.txt && make test      # the tests and signoff run, as CI runs them
```

## Sign-off

`signoff` is a needed tool: it judges every row of the specification on the benches in `benches/`, and
the drawn sink array's DRC, LVS and extraction. Only a last line of `SIGNOFF PASS` is signed off. While
any part is missing, the run ends `SIGNOFF OPEN`, and every row that is not met or not built stands in
`signoff/pending`, which `make test` prints after the run. In the CI run of 5a5acfc both configurations
ended `SIGNOFF PASS`: every row of the specification is built and met, save the stretch row ramp_noise,
which gates nothing. There are two configurations:
`signoff/sink_array.toml` (kind analog) for the drawn array alone, and `signoff/sevlin.toml` (kind
models) for the readout, in which the sink array is its extraction and the other blocks their schematics.

## Results

Figures are from the CI run of `make test` (`signoff run` on both configurations) on a clean clone of
revision 5a5acfc; the commits after it change only the README, doc/ (the datasheet, its plots and the
review and failure notes) and the pending list's words. Worst value over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives high) and
ff_hot (3.6 V, 125 C, passives low), and over 20 mismatch samples where the row has them. Every bench that
holds the sink array simulates the array's extraction (Magic, wiring capacitance) with the other blocks'
schematics ("extracted array" below); the block benches without the array run on schematics with estimated
wire loads. knee_dly is 6, its typical setting, and TRIM is 3 at every corner.

### The drawn sink array (`signoff/sink_array.toml`)

![Drawn sink array](doc/sink_array_layout.png)

The drawn layout, from `make layout` (layout/sink_array.py, the same script since the run that drew
the plot, named in its caption), rendered by layout/plot_sink_array.py: 16
unit columns mirrored in pairs through the centre (14 12 ... 2 0 1 3 ... 13 15), a dummy column at each
end, a p-tap stripe beside every column, and the steering slices and equal RAMP and DUMP straps below.
The cell is 207.7 x 151.8 um (31,529 um^2).

| Item | Limit | Result | Source | Status |
|---|---|---|---|---|
| drc, KLayout's deck and Magic's full rules | zero errors | no violation | drawn layout | pass |
| lvs, Magic and netgen | match | 208 devices and 22 ports match | drawn layout | pass |
| pex | | 986.6 fF of wiring | drawn layout | pass |
| array_ratio, RAMP current of 16 units over 4 and of 8 over 2, RAMP and DUMP at 1.95 V | 3.96 to 4.04 | 4.0149 at ss_cold, sample 16 of 20 (120 values 3.9883 to 4.0149) | extracted array | met |
| planted fault layout_cascode_to_dump | caught | caught by lvs | drawn layout | pass |

### The readout (`signoff/sevlin.toml`)

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| slope_ratio_1v024, segment 2 over segment 1, 1.024 V range | 3.96 to 4.04 | 3.9881 | ss_cold, sample 1 of 20 | extracted array | met |
| slope_ratio_0v512, the same, 0.512 V range | 3.96 to 4.04 | 3.9868 | ff_hot, sample 2 of 20 | extracted array | met |
| buffer_phase_margin | at least 60 deg | 72.1 deg | ff_hot | schematic | met |
| comparator_az_phase_margin, worse of the two auto-zero loops | at least 45 deg | 63.6 deg | ss_cold | schematic | met |
| analog_power, AVDD and references over a row | at most 2.4 mW | 1.63 mW | tt | extracted array | met |
| column_offset_seg1, each column from the four-column mean | within 0.5 mV | 0.190 mV | ff_hot, sample 7 of 20 | extracted array | met |
| column_offset_seg2, three levels (0.30, 0.55, 0.80 V) | within 1 mV | 0.219 mV | ff_hot, sample 7 of 20 | extracted array | met |
| conversion_main_tt, columns converted of four | 4 | 4 | tt | extracted array | met |
| conversion_main_all | 4 | 4 | every corner | extracted array | met |
| conversion_inl_tt, endpoint fit of four levels (51, 205, 307 and 843 mV at tt) | within 4 LSB | 0.45 LSB | tt | extracted array | met |
| conversion_inl_all | within 7 LSB | -0.95 LSB | ff_hot | extracted array | met |
| ramp_noise (stretch), .noise estimate | at most 80 uV rms | 134.1 uV rms | ff_hot (114.1 at tt) | extracted array | missed, gates nothing |
| model_inl, real-number model, 1.024 V range, endpoint INL outside 16 LSB around the 240-LSB knee, each sample's own block runs | within 3.5 LSB | -3.42 LSB | tt, sample 16 of 20 | model | met |
| model_knee_error (stretch), worst error inside the knee window | at most 4 LSB | -2.12 LSB | tt | model | met, gates nothing |
| model_agreement, model against transistors on the four levels' crossing voltages from edge times | within 1.5 LSB | -0.51 LSB (signoff's worst against the lone max: -0.29 at ss_cold) | ff_hot | model against extracted array | met |
| logic_bench_failures, self-checking bench around the model (3,840 checks) | 0 | 0 | tt | model and RTL | met |
| logic_reset_unknowns, output bits X or Z after reset | 0 | 0 | tt | RTL | met |
| logic_route_violations, stock OpenROAD flow on sky130hd | 0 | 0 | flow | routed logic | met |
| logic_setup_slack_slow, ss_100C_1v60, 100 MHz, 5 % derate | at least 0 | 0.745 ns | flow | routed logic | met |
| logic_hold_slack_slow | at least 0 | 0.192 ns | flow | routed logic | met |
| logic_setup_slack_fast, ff_n40C_1v95 | at least 0 | 6.382 ns | flow | routed logic | met |
| logic_hold_slack_fast | at least 0 | 0.142 ns | flow | routed logic | met |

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
`signoff/pending`. The conversion bench's codes at tt are 52, 209, 314 and 862 for column steps of 51,
205, 307 and 843 mV (59, 235, 352 and 964 for 51, 203, 304 and 831 mV at ss_cold; 46, 183, 276 and 760
for 51, 205, 308 and 849 mV at ff_hot, where the MIM's spread moves full scale at TRIM 3); the logic's lag allowance (knee_dly 6) was set from the typical run.

Beyond CI, with 60 samples at each corner (`signoff sim ... --samples 60`, the same seeds), the slope
ratios of ramp_ratio on the extracted array span 3.9881 to 4.0069 (1.024 V range) and 3.9863 to 4.0082
(0.512 V range), and array_ratio on the extraction gives
3.9883 to 4.0149 (16 over 4: 3.9933 to 4.0094; 8 over 2: 3.9883 to 4.0149), all within 0.5 % of 4.

`make crossings` runs each block's shortest bench once at the ten crossings of the specification's
ranges, outside CI; doc/crossings.md holds its figures.

### The real-number model

model/sevlin_model.sv models the ramp (both ranges' slopes, the trim, VOFS - VRST as held on the ramp
node, the start of each ramp and the knee's time after their control edges), the buffer's lag as a
first-order tau, and each column's comparator with its delay against slope, d(s) = a + b / s through the
two measured slopes. The counting is rtl/column_ctrl.sv itself. The bench `model` runs the block runs
(benches/model_blocks.sp: ramp generator, buffer and four comparators for one row in each range, on the
extracted array) at the row's corner and sample, gives their figures to the model, and runs it over
every code of the 1.024 V range (benches/model/). At tt the block runs give slopes of 0.098111 and 0.39157
V/us (ratio 3.9912), tau 8.24 ns and comparator delays of 9.93 and 7.95 ns; the knee sits at 240.2 LSB
(1.024 V range) and 240.1 LSB (0.512 V range). The model's lines follow the clock by a flip-flop's
0.38 ns. The INL is mostly segment 2's 4-LSB quantisation (codes read the bin's centre) with about 1 LSB
of segment-2 offset, which knee_dly, in whole counts of 3 LSB, cannot take out. An input converts up to
about 990 LSB: the ramp's depth of 1024 LSB less VOFS - VRST and its start. `model_agreement` runs the
conversion bench on transistors and the model with the same corner's block runs and the conversion
run's own logic delay (d_cosim's 5 ns). The model reads the four crossings -0.13 to -0.44 LSB from the
transistors at tt, -0.10 to -0.29 at ss_cold and -0.14 to -0.51 at ff_hot. doc/datasheet.md holds the
transfer curve and INL plot.

### The control logic

benches/logic/ holds the self-checking bench (16 lanes of the model, each range at knee_dly 0 to 7, 240
levels a lane: a 200-level sweep, the knee window in half-LSB steps, a dark pixel and one count either
side of its reset count, inputs beyond full scale, and missing reset crossings) and the reset test of
column_ctrl alone (every output bit at every clock edge for 1,200 clocks held and 1,200 with the
comparators toggling). `python3 flow/logic_flow.py` takes column_ctrl through the kit's stock
OpenROAD-flow-scripts flow on sky130hd: CORNERS = slow fast (ss_100C_1v60 and ff_n40C_1v95), synthesis
with -noabc and the counters from plain gates, and the constraints in flow/column_ctrl.sdc (100 MHz, a
5 % derate, 2.5 ns port delays, false paths from the asynchronous comparator inputs and the static range
and knee_dly pins). Slack is taken on the routed database with its extracted parasitics, one corner's
Liberty at a time. The logic is about 1,300 cells.

### Planted faults of the readout

| Fault | What it plants | Fails | Status |
|---|---|---|---|
| enable_slip | unit 4's enable on EN3, so segment 1 runs five units | slope_ratio_1v024 | caught |
| unit15_on_ofs | unit 15's enable on OFS, so segment 2 runs fifteen units | model_inl | caught |
| bin_centre_dropped | the logic's bin-centre correction left out, segment-2 codes 2 LSB low | logic_bench_failures | caught |

### Run times

The whole of CI (`.ci/run` on a clean clone of 5a5acfc with an empty HOME) took 1,403 s (23.4 minutes)
on 8 cores, with the layout checks, the logic's flow and the three planted faults' reruns of the readout
(signoff's spec check 856 s, faults 520 s). A second clean-clone run, of 2fb72ce (a change to the
model_agreement script alone, with the same figures), took 1,646 s (27.4 minutes; spec 955 s, faults
665 s), close to the 30-minute aim. In that run, with eight runs sharing the machine, each run
took (wall time): model 19.4 to 22.8 s a sample (block runs and the model, within the 30 s budget),
model_agreement 89 to 95 s, conversion 64 to 66 s, logic_bench 21 s, logic_flow 304 s on one thread
(within 10 minutes), ramp_ratio 13.7 to 25.6 s, offset_seg1 9.7 to 15.5 s and offset_seg2 24.3 to
38.7 s, against the plan's 15 s of CPU a mismatch run. Alone on one thread at tt, offset_seg1 takes
9.5 s, ramp_ratio 13.5 to 16 s and offset_seg2 27 s; offset_seg2, after three recorded attempts
(doc/failures.md), and ramp_ratio stand in `signoff/pending`. conversion takes 76 s alone at tt,
within its 90 s.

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
| `benches/model/` | the benches model and model_agreement: block runs through signoff's header and netlist, the model's row harness, and the INL and crossing measurements; `benches/model_blocks.sp` is their block-run deck |
| `benches/logic/` | the logic's self-checking bench around the model and its reset test |
| `faults/` | the planted faults, each a patch whose first lines say it is a deliberate test bug |
| `crossings/` | the configuration of the crossings (outside signoff/, so CI does not run it) and the script that writes doc/crossings.md |
| `tests/` | the logic's unit testbench, and the tests of every measurement the benches make (conversion, model, logic runs, flow reports, crossings report) |
| `signoff/` | both configurations, the locked limits and the pending list |
| `doc/` | the datasheet and its plots (`plots.py`, `make plots`), the design review table, the design failures met, and the crossings' figures |
