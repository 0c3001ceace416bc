# Sevlin column readout: datasheet

Sevlin is column-parallel readout IP on SKY130. Each column holds a 10-bit single-slope converter that
compares its column line with a shared two-segment ramp. The ramp falls at one slope for 256 counts and at
four times that slope for the last 192 counts, so a row converts in 550 counts of a 100 MHz clock (5.5 us).
The counters count down through a 64-count reset ramp and up through the signal ramp, by four past the
knee, so digital correlated double sampling gives the 10-bit code directly. There are two full-scale
ranges, 1.024 V (1 mV a code) and 0.512 V (0.5 mV a code). This release holds the ramp generator, the ramp
buffer, four columns and the control logic.

## Block diagram

```
 column_ctrl (sky130_fd_sc_hd, VLOGIC)                                    comp[3:0]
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

The sixteen unit sinks are steered, never switched off: a unit that is not ramping sinks into DUMP, so
the array's current is settled when segment 2 starts. In the 1.024 V range units 0 to 3 run segment 1
and all sixteen run segment 2; in the 0.512 V range units 0 and 1, then 0 to 7. The sink array is drawn
common-centroid with dummy columns at both ends.

![Drawn sink array](sink_array_layout.png)

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | analog | 3.0 to 3.6 V |
| VLOGIC | supply | logic | 1.62 to 1.98 V, the logic and the comparators' output inverters |
| IREF | input | analog | 10 uA reference current into the bias mirror |
| VRST | input | analog | ramp reset level, 2.45 V |
| VOFS | input | analog | ramp start level, VRST + 16 mV (1.024 V range) or VRST + 8 mV (0.512 V range) |
| VDMP | input | analog | dump level for steered units, 1.95 V, near mid-ramp |
| VPIX0 to VPIX3 | input | analog | column lines from the pixel source followers |
| BUS | output | analog | buffered ramp, for observation; loaded by the rest of the row (10 pF) |
| clk | input | logic | 100 MHz counter clock |
| rst_n | input | logic | asynchronous reset, active low |
| range | input | logic | 0: 1.024 V, 1: 0.512 V |
| knee_dly[2:0] | input | logic | counting windows trail the ramp by this many counts; 6 at every corner |
| TRIM[2:0] | input | logic | slope trim, gain 1 + 0.06 (TRIM - 3); 3 is untrimmed |
| code[39:0] | output | logic | four 10-bit codes, column 0 in bits 9:0 |
| no_reset[3:0] | output | logic | a column saw no crossing in the reset ramp |
| valid | output | logic | one clock when code and no_reset change |

## Operating conditions

| Condition | Value |
|---|---|
| AVDD | 3.0 to 3.6 V |
| VLOGIC | 1.62 to 1.98 V |
| Temperature | -40 to 125 C |
| Clock | 100 MHz; one row is 550 counts |
| knee_dly | 6 (set at typical, kept at every corner) |
| TRIM | 3 in every result below |
| range, knee_dly, TRIM | static: written only between frames, while no code is read |
| Column line | settled at its reset level through auto-zero (counts 0 to 17) and at its signal level before count 102; it must move to the next row's reset level only once auto-zero is on (count 1 or later) |
| Input range | 0 to about 990 LSB converts; the ramp's depth is 1024 LSB below VOFS, less VOFS - VRST (16 LSB) and its start delay, and an input beyond that reads 1023 |

## Results

Every figure below is from the CI run of `make test` (`signoff run` on both configurations) on a clean
clone of revision 5a5acfc. Corners: tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C, passives high) and ff_hot (3.6 V, 125 C, passives low). "Extracted" means the
sink array from its drawn layout with wiring capacitance and the other blocks from their schematics;
"schematic" means schematics with estimated wire loads; "model" means the real-number SystemVerilog model
with its parameters from block runs at the same corner and sample, the block runs themselves on the
extracted array.

| Figure | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Slope ratio, 1.024 V range (20 samples) | 3.96 to 4.04 | 3.9881 worst | ss_cold, sample 1 | extracted |
| Slope ratio, 0.512 V range (20 samples) | 3.96 to 4.04 | 3.9868 worst | ff_hot, sample 2 | extracted |
| Sink array ratio, 16/4 and 8/2, DC (20 samples) | 3.96 to 4.04 | 3.9883 to 4.0149 | all | extracted |
| Column offset after CDS, segment 1, from each column's mean (20 samples) | within 0.5 mV (1 mV p-p) | 0.190 mV | ff_hot, sample 7 | extracted |
| Column offset after CDS, segment 2, three levels (20 samples) | within 1 mV (2 mV p-p) | 0.219 mV | ff_hot, sample 7 | extracted |
| Four levels converted | 4 of 4 | 4 | all | extracted |
| Endpoint error of four levels | within 4 LSB (tt), 7 LSB | 0.45 LSB (tt), -0.95 LSB | tt, ff_hot | extracted |
| Buffer phase margin | at least 60 deg | 72.1 deg | ff_hot | schematic |
| Comparator auto-zero loop phase margin | at least 45 deg | 63.6 deg | ss_cold | schematic |
| Analog power, AVDD and references | at most 2.4 mW | 1.63 mW | tt | extracted |
| Ramp noise on the bus, .noise estimate (stretch) | at most 80 uV rms | 114 uV (tt), 134 uV | tt, ff_hot | extracted, missed |
| Model INL, 1.024 V range, outside 16 LSB around the knee (20 samples) | within 3.5 LSB | -3.42 LSB | tt, sample 16 | model |
| Model error inside the knee window (stretch) | at most 4 LSB | -2.12 LSB | tt | model |
| Model against transistors, four crossings from edge times | within 1.5 LSB | -0.51 LSB | ff_hot | model and extracted |
| Knee's input from the block runs, 1.024 V and 0.512 V ranges | | 240.2 and 240.1 LSB | tt | extracted |
| Logic bench failures (3,840 checks) | 0 | 0 | tt | model and RTL |
| Output bits unknown after reset | 0 | 0 | tt | RTL |
| Route violations, stock flow on sky130hd | 0 | 0 | flow | routed logic |
| Setup and hold slack, 100 MHz, 5 % derate | at least 0 | 0.745 and 0.192 ns (slow), 6.382 and 0.142 ns (fast) | ss_100C_1v60, ff_n40C_1v95 | routed logic |

## Main curves

![Ramp and its knee](ramp_knee.png)

One row's ramp node and bus in the 1.024 V range, from the transient of the model bench's block runs at
tt (extracted sink array). The knee follows the count-358 edge by the level shifters' and the switches'
delay; the ramp node steps up by a fraction of a millivolt as the segment-2 units steer onto it.

![Transfer curve and INL](model_transfer.png)

Transfer curve and endpoint INL of the 1.024 V range from the real-number model at tt (nominal sample),
one input at the centre of every code. The INL band is the 4-LSB quantisation of segment 2: a code past
the knee reads the centre of its bin. The band moves by one level where the segment-2 bins, 3.991 LSB
wide at this sample's slope ratio, slip past the input grid. Inputs beyond the ramp's reach read 1023 and
are left out of the fit.

Both plots are made by doc/plots.py (`make plots`) from one run of `signoff sim signoff/sevlin.toml
model --corner tt --samples 0`, and each caption names the revision of that run. Its figures equal
those of the CI run's nominal sample at tt.
