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
| Column line | settled at its reset level through auto-zero (counts 0 to 17) and at its signal level before count 102; it must move to the next row's reset level only once auto-zero is on (count 1 or later) |
| Input range | 0 to about 990 LSB converts; the ramp's depth is 1024 LSB below VOFS, less VOFS - VRST (16 LSB) and its start delay, and an input beyond that reads 1023 |

## Results

Every figure below is from the CI run of `make test` named in the README (`signoff run` on both
configurations, revision given there), except where a row says otherwise. Corners: tt (3.3 V, 27 C),
ss_cold (3.0 V, -40 C, passives high) and ff_hot (3.6 V, 125 C, passives low). "Extracted" means the
sink array from its drawn layout with wiring capacitance and the other blocks from their schematics;
"schematic" means schematics with estimated wire loads; "model" means the real-number SystemVerilog model
with its parameters from block runs at the same corner and sample, the block runs themselves on the
extracted array.

RESULTS_TABLE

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

Both plots are made by doc/plots.py from one run of `signoff sim signoff/sevlin.toml model --corner tt
--samples 0`; each caption names the revision of that run.
