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

## Sign-off

`signoff` is a needed tool: it judges every row of the specification on the benches in `benches/`.
Only a last line of `SIGNOFF PASS` is signed off. While any part is missing, the run ends
`SIGNOFF OPEN`, and every row that is not met or not built stands in `signoff/pending`, which
`make test` prints after the run.

## Results

Figures are from `signoff run signoff/sevlin.toml` at this revision (the CI run), on the schematic
netlists with estimated wire loads. No layout is drawn or extracted yet. Worst value over the corners
tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives high) and ff_hot (3.6 V, 125 C, passives low), and over
20 mismatch samples where the row has them. knee_dly is 6, its typical setting, at every corner.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| slope_ratio_1v024, segment 2 over segment 1, 1.024 V range | 3.96 to 4.04 | 3.9757 | ss_cold, sample 5 of 20 | schematic | met (the array is not drawn yet) |
| slope_ratio_0v512, the same, 0.512 V range | 3.96 to 4.04 | 3.9683 | ss_cold, sample 1 of 20 | schematic | met (the array is not drawn yet) |
| buffer_phase_margin | at least 60 deg | 72.0 deg | ff_hot | schematic | met |
| comparator_az_phase_margin, worse of the two auto-zero loops | at least 45 deg | 63.5 deg | ss_cold | schematic | met |
| analog_power, AVDD and references over a row | at most 2.4 mW | 1.61 mW | tt | schematic | met |
| column_offset_seg1, each column from the four-column mean | within 0.5 mV | 0.025 mV | ff_hot, sample 2 of 20 | schematic | met |
| column_offset_seg2, three levels (0.30, 0.55, 0.80 V) | within 1 mV | -0.111 mV | ff_hot, sample 14 of 20 | schematic | met |
| conversion_main_tt, columns converted of four | 4 | 4 | tt | schematic | met |
| conversion_main_all | 4 | 4 | every corner | schematic | met |
| conversion_inl_tt, endpoint fit of four levels (51, 205, 307 and 843 mV at tt) | within 4 LSB | 1.01 LSB | tt | schematic | met |
| conversion_inl_all | within 7 LSB | 1.28 LSB | ff_hot | schematic | met |
| ramp_noise (stretch), .noise estimate | at most 80 uV rms | 143.6 uV rms | ff_hot (111.1 at tt) | schematic | missed, gates nothing |
| model_inl, model_knee_error (stretch), model_agreement | see the specification | | | model | not built |
| logic_bench_failures, logic_reset_unknowns, logic_route_violations, four slack rows | see the specification | | | logic | not built |

The project adds its own rows for cases found in the reviews of the plan (doc/design_review.rst).
Their limits are the project's, not the specification's.

| Project row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| bus_back_at_autozero, bus less VRST at auto-zero release, second row | within 8 mV | 1.90 mV | ff_hot | schematic | met |
| comparator_pair_margin, input pair's tail with both inputs 1.04 V down | at least 0 | 373 mV | ss_cold | schematic | met |
| buffer_input_margin, at the bottom of the untrimmed ramp | at least 0 | 107 mV | ff_hot | schematic | met |
| buffer_output_margin, at the top of the ramp | at least 0 | 233 mV | ss_cold | schematic | met |
| trim_reaches_low_slope, TRIM 7 slope over the nominal 0.1 V/us | at least 0 | -3.2 % | ss_cold | schematic | missed |
| trim_reaches_high_slope, TRIM 0 slope under the nominal 0.1 V/us | at least 0 | 5.6 % | ff_hot | schematic | met |

Rows that are not met or whose parts are not built yet are listed with their reasons in
`signoff/pending`. The conversion bench's codes at tt are 52, 207, 311 and 851 for column steps of 51, 205, 307 and
843 mV; the logic's lag allowance (knee_dly 6) was set from the typical run.

The whole of CI (`.ci/run` on a clean clone with an empty HOME) took 978 s, 16.3 minutes, on 8 cores.

## Use

Two commands do all the work, from the repository's root:

| command | what it does |
|---|---|
| `make convert` | builds the logic for co-simulation and converts four levels at tt, printing the four codes (CORNER=ss_cold or ff_hot for the others) |
| `make test` | runs the logic testbench, the measurement tests and `signoff run` on the whole configuration, then prints `signoff/pending` |

`.ci/run` installs what is missing (Debian's make and pip, PyPI's pytest) and runs `make test`.

Tools that must be on the machine: `signoff`, ngspice 45 with XSPICE and its Icarus co-simulation
(`ivlng.so`), Icarus Verilog 13, Python 3, and the SKY130 PDK (sky130A) under `$PDK_ROOT`.

## Layout of the repository

| folder | contents |
|---|---|
| `circuits/` | one SPICE subcircuit a block; `ramp_gen.sp` and `readout.sp` are the thin levels above them |
| `rtl/` | `column_ctrl.sv`, the sequencer, switch lines and up/down counters |
| `benches/` | ngspice decks, one for each group of rows; `readout_fixture.sp` is the common stimulus with the logic in the loop through d_cosim, and `column_load.sp` the four real columns that load the bus in the block benches |
| `benches/post/` | the conversion bench's measurement (codes, endpoint fit, edge-time errors) |
| `tests/` | the logic's self-checking testbench and the measurement's tests |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met |
