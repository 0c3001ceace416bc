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
                      RAMP or DUMP   |      Miller          +--> 10 pF of the rest of the group
                                     |
                      ramp_core: 10 pF MIM, RST to VRST, OFS to the VOFS reservoir
                      (1 kOhm of poly into 102 pF on chip)
```

The sixteen unit sinks are steered, never switched off: a unit that is not ramping sinks into DUMP, so
the array's current is settled when segment 2 starts. In the 1.024 V range units 0 to 3 run segment 1
and all sixteen run segment 2; in the 0.512 V range units 0 and 1, then 0 to 7. The sink array is drawn
common-centroid with dummy columns at both ends, and each unit's enable and its complement pass the RAMP
strap as mirror images, so their couplings to RAMP cancel at the knee.

![Drawn sink array](sink_array_layout.png)

### Columns a buffer serves

One ramp buffer, with its VBT and auto-zero drivers, serves a group of about 24 columns. A comparator
loads the bus by 0.27 to 0.5 pF while auto-zero holds its gate and by about 46 fF once its gate floats
during the ramps. The benches hold four real columns; 10 pF of kit capacitor on the bus stands for the
other 20 comparators in auto-zero, and benches/group_load.sp stands for them on VBT, AZ and AZ2: their
tail gates (1.16 pF a column on VBT), their stage-1 tails' Cgd to the bus (17.3 fF a column, every column
still ramping, the bright-scene case) and each column's AZ and AZ2 inputs. Every bench that holds the
columns carries that lump. The 10 pF stays on the bus through the ramps in every bench, while a real
group of 24 loads it by only about 1.1 to 1.4 pF then; the buffer's lag and phase margin at that lighter
load are not simulated in this release.

VBT is four diodes of the comparator tails' shape at 10 uA each (40 uA), so the bus's return between rows
and the ramps pull it by under 1.4 mV over a row with the group on it (the project row vbt_droop, bench
vbt_droop: 0.84 mV at tt, 0.53 mV at ss_cold, 1.33 mV at ff_hot). Its limit, 4.2 mV, is the move that
shifts a comparator's segment-2 delay by 0.25 ns (0.1 LSB at 0.4 V/us): a comparator run at tt gives
0.0585 ns a mV of VBT.

A row wider than one group hangs every group's buffer input (16 to 18 fF each, more with a wider pair)
on the one ramp capacitor, which moves the slope and the ratio. Such a row needs a master follower on RAMP
ahead of the groups' buffers. That follower is not built or simulated here.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD, AVSS | supply | analog | 3.0 to 3.6 V |
| VLOGIC | supply | logic | 1.62 to 1.98 V, the logic and the comparators' output inverters |
| IREF | input | analog | 10 uA reference current into the bias mirror, sunk from AVDD (see below) |
| VRST | input | analog | ramp reset level, 2.45 V; noise at most 10 nV/rtHz (see Noise) |
| VOFS | input | analog | ramp start level, VRST + 17.4 mV (1.024 V range) or VRST + 8.7 mV (0.512 V range); filtered on chip, so the ramp holds about 0.92 of the step (16 and 8 LSB). Noise at most 10 nV/rtHz, source at most 0.8 kOhm (see Noise) |
| VDMP | input | analog | dump level for steered units, 1.95 V, near mid-ramp |
| VPIX0 to VPIX3 | input | analog | column lines from the pixel source followers |
| BUS | output | analog | buffered ramp, for observation; loaded by the rest of the group (10 pF) |
| clk | input | logic | 100 MHz counter clock |
| rst_n | input | logic | asynchronous reset, active low |
| range | input | logic | 0: 1.024 V, 1: 0.512 V |
| knee_dly[2:0] | input | logic | counting windows trail the ramp by this many counts; 5 at every corner |
| knee_fine[1:0] | input | logic | LSB added to a segment-2 crossing, 0 to 3 (2 reads the centre of its 4-LSB bin); 0 at every corner |
| pedestal[1:0] | input | logic | black level added to every code: 0, 4, 8 or 16 LSB for 0 to 3 (see Codes) |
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
| IREF | 10 uA; the pin sits at 0.84 V (ff_hot) to 1.03 V (ss_cold) |
| knee_dly, knee_fine | 5 and 0, set at typical and kept at every corner |
| TRIM | 3 in every result below |
| range, knee_dly, knee_fine, pedestal, TRIM | static: written only between frames, while no code is read |
| Column line | settled at its reset level through auto-zero (counts 0 to 17) and at its signal level before count 102; it must move to the next row's reset level only once auto-zero is on (count 1 or later) |
| Input range | 0 to about 990 LSB converts at knee_dly 5, knee_fine 0 and pedestal 0 (see Codes) |

The level shifters take the logic lines from VLOGIC to AVDD. With a group's load on AZ (24 columns'
inputs and 500 um of wire), AZ falls in 1.79 ns and rises in 0.89 ns at ss, -40 C, VLOGIC 1.62 V and
AVDD 3.6 V, the widest gap between the rails at the slow corner, and is within 10 % of its rail in 2.4 ns
(`make crossings` at 1fb283a, doc/crossings.md).

## Row timing

Counts are clock edges after rst_n rises. rst_n low holds the row at count 0, with RST and both auto-zero
switches on and every unit on DUMP, and rows then run back to back, 550 counts each. The lines change
at the clock edge that starts their count.

| Counts | Phase | Lines |
|---|---|---|
| 0 to 17 | reset and auto-zero: ramp and bus back at VRST | RST, AZ and AZ2 on |
| 18, 20 | auto-zero released, stage 1 then stage 2 | AZ off at 18, AZ2 off at 20 |
| 20 to 26 | ramp held at VRST | RST on |
| 27 to 29 | ramp to the VOFS reservoir | RST off, OFS on |
| 30 to 93 | reset ramp, counters count down | OFS off, segment-1 units on RAMP |
| 94 to 98 | return to VRST; the column line steps to its signal level | units to DUMP, RST on |
| 99 to 101 | ramp to the VOFS reservoir, as at counts 27 to 29 | RST off, OFS on |
| 102 to 357 | signal ramp, segment 1, counters up by 1 | OFS off, segment-1 units on RAMP |
| 358 to 549 | segment 2, counters up by 4 | all segment-2 units on RAMP |

Both ramp starts come from VRST through the same three counts of OFS, so each draws the same charge from
the VOFS reservoir and the two starts agree: the signal start less the reset start reads -0.028 mV in the
1.024 V range and -0.014 mV in the 0.512 V range at tt (project rows vofs_start_gap, bench vofs_rows), and
a row after a gap of one row (the logic held in reset) differs from the rows after it by 0.013 and
0.007 mV (vofs_row_drift; limits 0.1 LSB). During counts 94 to 98 the bus sits at its auto-zero level, so
a comparator may chatter; no window counts then.

Every counting window trails its ramp phase by knee_dly counts, so the signal window closes at count
knee_dly - 1 of the next row. valid rises at the clock edge that starts count knee_dly of the next row and
lasts one clock: the first valid comes at edge 550 + knee_dly after rst_n rises (edge 555 at knee_dly 5),
then every 550 edges, knee_dly + 1 counts after the ramp ends. tests/column_ctrl_tb.sv asserts every line
of this table after every clock edge from rst_n to the second valid, and valid's first edge and period, at
each knee_dly 0 to 7 (`make logic-test`, part of CI).

## Setting up

### Slope trim

The slope follows IREF and the ramp capacitor, so the code gain (codes per LSB of input) moves with the
MIM's spread over corners. At TRIM 3 the segment-1 slope comes from ramp_ratio on the extracted sink array
(`signoff sim signoff/sevlin.toml ramp_ratio --corner C --samples 0`, nominal sample; tt from the run of
`make gain` at 3.3 V and 27 C, ss_cold and ff_hot from the same bench, both at f776ae9). Full scale is the
highest input that still converts, which is the top code over the gain: it comes from the model bench at
each corner (`signoff sim signoff/sevlin.toml model --corner C --samples 0` at ce376b6, nominal sample,
knee_dly 5 and knee_fine 0), as the last level of its dense sweep that converts, in LSB of the block runs'
own segment-1 step. Every input above it reads 1023. The code gain and both TRIM columns are computed
from the slope (gain = 0.1 V/us over the slope, and the TRIM rule below), not run. The slope sits about
2.7 % below the first cut's at every corner: the buffer's wider input pair loads RAMP more.

| Corner | Slope at TRIM 3 | Code gain (computed) | Full scale (model) | TRIM nearest unity (computed) | Gain there (computed) |
|---|---|---|---|---|---|
| tt | 0.09523 V/us | 1.050 | 945 mV (990.8 steps of 0.954 mV) | 4 | 0.991 |
| ss_cold | 0.08435 V/us | 1.186 | 836 mV (989.7 steps of 0.844 mV) | 6 | 1.005 |
| ff_hot | 0.10831 V/us | 0.923 | 1075 mV (990.9 steps of 1.085 mV) | 2 | 0.982 |

To trim, convert a known input near full scale, take the gain as code over input, and set
TRIM = 3 + round((gain - 1) / 0.06). Each step moves the slope by about 6 %, and the steps are not
equal: the step from TRIM 3 to 4, where bit 2 takes over from bits 0 and 1, moves the segment-1 current by
6.6 % at tt, 7.0 % at ss_cold and 6.3 % at ff_hot (bench vbn_settling, `make settling` at ce376b6). The
gain therefore lands within about half a step of unity, which at that step is up to 3.5 % (computed, at
ss_cold). TRIM 7 reaches 4.6 % above the nominal slope at ss_cold and TRIM 0 11.0 % below it at ff_hot on
the nominal sample (ramp_ratio at f776ae9); over 20 mismatch samples at every corner the rows trim_reaches_low_slope
and trim_reaches_high_slope hold both above 0 (Results), which is the room left for IREF.

VBN settles to 0.05 % of its segment-1 current in 112 us after power-up (IREF and AVDD stepped on) and in
38 us after a trim write from TRIM 3 to 4 at tt (`make settling` at ce376b6; 105 and 32 us at ss_cold,
123 and 47 us at ff_hot): write TRIM between frames and allow a frame for it, and start converting about
125 us after power-up. VBN carries about 72 pF of unit gates on its 1 uA.

After trim the code gain still moves with AVDD and temperature. `make gain` runs ramp_ratio at tt, nominal
sample, at 3.0 and 3.6 V and at -40 and 125 C, with an ideal IREF (at f776ae9):

| Run | Slope at TRIM 3 | Code gain |
|---|---|---|
| 3.3 V, 27 C | 0.0952328 V/us | 1.05006 |
| 3.0 V, 27 C | 0.0952624 V/us | 1.04973 |
| 3.6 V, 27 C | 0.0952586 V/us | 1.04977 |
| 3.3 V, -40 C | 0.0948220 V/us | 1.05461 |
| 3.3 V, 125 C | 0.0957091 V/us | 1.04483 |

The gain moves 0.007 % a volt of AVDD and -56 ppm/K (doc/gain.py, end points over the 3.3 V, 27 C
gain). The VBN feed's 1 uA copy is cascoded, its drain held at its diodes' by a replica, so the supply
term that its 0.66 V of extra Vsd gave (-0.93 %/V) is gone. IREF's own coefficient adds to the
temperature term.

### IREF

The sink current is a fixed ratio of IREF (the segment-1 current sits within 3 % of IREF / 10 at every
corner, the project row segment1_current), so the slope and the code gain follow IREF one to one:

- accuracy: the trim absorbs IREF's error with the MIM's spread, as long as IREF stays within about
  -4 % and +6 % of 10 uA (the trim reach above at its worst corners);
- temperature coefficient: IREF's drift is the code gain's drift after trim; every 100 ppm/K costs 1.65 %
  of gain over -40 to 125 C, which is under half a trim step, so the trim does not correct it;
- pin voltage: the IREF pin sits at 0.95 V at tt, 1.03 V at ss_cold and 0.84 V at ff_hot (ramp_ratio's
  operating point), so a source sinking IREF from AVDD must comply down to about 1.0 V.

### Knee settings

knee_dly moves every segment-2 code by 3 LSB a step (four counts of the knee less one of the reset) and
knee_fine by 1 LSB, so together they set segment 2 against segment 1 to the nearest LSB. They are chosen
once from the typical run: `make knee` runs the model at tt, nominal sample, over knee_dly 4 to 7 and
knee_fine 0 to 3 on the dense sweep, and takes the pair with the smallest worst INL. Pairs a knee_dly apart
with knee_fine 3 apart give identical codes, so among tied pairs it keeps the knee_dly nearest 2 + L (the
synchroniser and the lag of a reset-ramp crossing), then the smallest knee_fine. Beside each pair it
prints "four levels", the specification's endpoint test taken over every choice of four levels from the
sweep, the lowest below the knee window and the highest above it. Its last lines on the model run at
e8fac48:

```
knee_dly 5 knee_fine 0: segment-2 offset +1.457 +1.469 +1.469 +1.474 LSB, inl -2.326, transition inl -0.593, knee -2.806, four levels -4.415
knee_dly 5 knee_fine 1: segment-2 offset +2.457 +2.469 +2.469 +2.474 LSB, inl +2.435, transition inl -0.823, knee +2.198, four levels -4.369
knee_dly 6 knee_fine 3: segment-2 offset +1.457 +1.469 +1.469 +1.474 LSB, inl -2.326, transition inl -0.593, knee -2.806, four levels -4.415
lag L 3.419 counts, 2 + L = 5.419
tied on the smallest worst INL, 2.326 LSB: knee_dly 5 knee_fine 0, knee_dly 6 knee_fine 3
kept, knee_dly nearest 2 + L, then the smallest knee_fine: knee_dly 5 knee_fine 0
```

(three of its sixteen sweep lines are shown). The pair nearest zero mean offset (6 and 2, +0.46 LSB) reads
-3.078 LSB, because a slope ratio near 3.988 (block runs, tt) bows segment 2 below the endpoint line; the
kept pair's +1.46 LSB splits that bow, and one LSB more (5 and 1) reads +2.435 LSB.

Four levels at typical are within 4 LSB of their endpoint line for the specification's test levels and
for a level just past the knee at either end of its bin (Results), but not for every choice: the model's
worst over all choices is -4.415 LSB at the kept pair. Those choices put one level at the knee itself,
where the code is still segment 1's last, and the top level within a few 4-LSB bins of the knee, so one
bin sets the line; with the top level above 500 LSB the worst is -3.98 to +3.92 LSB. No pair brings every
choice within 4 LSB (-4.123 at best, knee_dly 6 and knee_fine 2), since a segment-2 bin alone spans 4 LSB.
The same figure from the model runs at the other corners is -4.20 LSB at ss_cold and -4.76 LSB at ff_hot,
within their 7 LSB.

The lag they match (buffer, level shifters, comparator and the synchroniser's two counts) varies over
corners by under one count, so they keep the typical setting at every corner. They must be set again when
the lag changes: a different clock, a different group size on the bus, or another buffer.

## Codes

- At pedestal 0 black reads 0, and every input below black reads 0 too: the clamp takes inputs up to
  the start above VRST that the ramp holds (16 LSB) below black, and beyond that a comparator already high as a window opens counts as
  crossing there.
- A column that never fires, an input beyond the ramp's reach, reads 1023.
- A missing reset crossing sets no_reset. The code is then the signal count less the whole 64-count reset
  window, about 48 LSB below the input (plus the pedestal), and should be discarded.
- The top of the range: no crossing counts once the next row's auto-zero has begun (a comparator can sit
  high in auto-zero), so a comparator edge that comes after the clock edge ending the ramp is lost. A
  crossing in the ramp's last lag L (start delay, buffer lag and comparator delay, about knee_dly - 2
  counts) reads 1023, which costs about 4 L LSB at the top of segment 2. The top code is
  1028 - 4 knee_dly + knee_fine - N_reset for knee_dly of 2 or more (N_reset, the reset count, about 16),
  about 992 at knee_dly 5 and knee_fine 0; the model converts up to 990.8 LSB at tt, 989.7 at ss_cold and
  990.9 at ff_hot (Slope trim).
- The first row after reset differs from the rows after it. Its sink units have sat on DUMP since
  power-up, so its reset ramp starts late. At tt the conversion bench's first row reads 53, 198, 322 and
  854 against 53, 198, 323 and 855 in the second (`signoff sim signoff/sevlin.toml conversion --corner tt
  --samples 0` in the CI run of e8fac48): its segment-2 codes read 1 LSB low. Discard the first row after
  reset.
- The first 1.024 V row after 0.512 V rows reads segment 2 about 0.75 LSB high. Units 8 to 15 never run in
  the 0.512 V range, so they join the knee after a long stay on DUMP and the knee comes late. In the same
  bench with `--at range_change=1` (its first row at 0.512 V, the range written in the second row's
  auto-zero, at ce376b6) the second row reads 54, 199, 323 and 855, and its crossings from edge times lie
  -0.01, +0.16, +0.77 and +0.75 LSB from those of the bench's own second row. Discard the first row after a change of
  range as well.

### Pedestal

pedestal[1:0] adds P = 0, 4, 8 or 16 LSB to every code before the clamp, so black reads P and an input x
LSB below black reads P - x, down to 0. P stops at 16 because the ramp starts 16 LSB below black
(the start that the ramp holds above VRST): an input further below black reads P - 16 or so (its comparator is high as the window opens)
and is clamped at 0. The top code rises by P and clamps at 1023, so the input range shrinks by P. A
no_reset code takes P too, and a column that never fires still reads 1023. The logic bench holds each
pedestal on inputs below black, the top's clamp and no_reset (logic_bench, a lane at each pedestal), and
column_ctrl_tb on dark, below-black, beyond-reach, top and no_reset cases at every pedestal.

| pedestal | P | Black reads | Lowest input above 0 | Highest input below 1023 at tt |
|---|---|---|---|---|
| 0 | 0 LSB | 0 | 0 LSB (nothing below black) | about 991 LSB |
| 1 | 4 LSB | 4 | -3 LSB | about 987 LSB |
| 2 | 8 LSB | 8 | -7 LSB | about 983 LSB |
| 3 | 16 LSB | 16 | -15 LSB | about 975 LSB |

The last column is the model's 990.8 LSB less P (computed).

A dark row's noise can be read from the codes with a pedestal. Take dark or optically black rows with
pedestal 1 or more, since at pedestal 0 the clamp cuts off every reading below black and biases both the
mean and the spread. A column's offset is then its mean code less P, the row noise (common to every column
of a row, seen as banding) is the standard deviation over rows of each row's mean code, and a column's own
noise is the spread of its code over rows less that row term. The expected spread is a fraction of an LSB
plus the column offsets (within 0.5 mV in segment 1), so pedestal 1 keeps the whole distribution clear of
0; pedestal 3 leaves room for a black level that drifts.

## Power

From the bench power in the CI run of e8fac48 (`signoff sim signoff/sevlin.toml power --corner C --samples 0`),
averaged over the second row, extracted sink array and the other blocks' schematics, with the rest of the
group on VBT, AZ and AZ2. Each part is the sum of its own devices' currents from the rail; the parts add up
to AVDD's total within 0.16 uW at every corner (the project row power_block_sum):

| Part | tt (3.3 V, 27 C) | ss_cold (3.0 V, -40 C) | ff_hot (3.6 V, 125 C) |
|---|---|---|---|
| Bias mirror and ramp core, their devices on AVDD (the sinks draw from the references; VBT 40 uA) | 207 uW | 191 uW | 222 uW |
| Ramp buffer | 1674 uW | 1524 uW | 1853 uW |
| Level shifters, together | 6.2 uW | 4.8 uW | 8.6 uW |
| IREF (10 uA from AVDD) | 33 uW | 30 uW | 36 uW |
| References VRST, VOFS, VDMP | 8.8 uW | 8.7 uW | 8.9 uW |
| One column (comparator), of the four | 81 to 98 uW | 76 to 93 uW | 86 to 104 uW |
| The rest of the group's line inputs (bench lump) | 1.3 uW | 1.0 uW | 2.0 uW |
| VLOGIC: comparator outputs and level shifters' low side | 0.4 uW | 0.3 uW | 1.7 uW |
| Analog total, AVDD and references | 2.29 mW | 2.10 mW | 2.51 mW |
| Control logic on VLOGIC, routed, activity 0.2 (see below) | 1.97 mW | 1.56 mW (ss_100C_1v60) | 2.28 mW (ff_n40C_1v95) |

The worst corner is ff_hot for every part. A ramp generator with its buffer and references draws about
1.93 mW at tt (2.12 mW at ff_hot), shared by the columns of its group, most of it the buffer, sized for
the row noise (Noise); a column adds 81 to 98 uW. The analog total's aim of 2.0 mW is missed (the locked
2.4 mW at tt is met).

The control logic runs in co-simulation and draws nothing from the bench's VLOGIC source, so its row
comes from the routed flow (bench logic_flow): OpenROAD's report_power on the final database with its
extracted parasitics, at the kit's tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 Liberty, 100 MHz, with
every net at an activity of 0.2 a clock. That activity is an upper figure: a counter flips about two of
its bits a clock while it counts, and the comparator inputs, the code registers and the static pins
toggle rarely. At zero activity the tt figure is still about 1.2 mW, the clock tree and the flip-flops'
clock pins (17 clkbuf_16 cells for 136 flip-flops); the logic's power is part of the column's power work.

## Noise

Row noise is common to every column of a row, so it shows as horizontal banding. ngspice has no periodic
noise analysis and its devices are silent in a transient, so every figure here is an estimate from
`.noise` at fixed states of the row (bench ramp_noise, `signoff sim signoff/sevlin.toml ramp_noise --corner
C --samples 0` in the CI run of e8fac48, extracted sink array and the other blocks' schematics, with the rest of the group on VBT,
AZ and AZ2), integrated from 1 kHz to 1 GHz. Digital CDS subtracts the reset crossing from the signal
crossing, so each source counts through the transfer of that difference:

- the bus (the buffer's noise): its spectrum weighted by 4 sin^2(pi f dT), dT the time between the two
  crossings (0.72 us for a dark pixel, 3.12 us at the knee, 5.04 us at full scale);
- each ramp start: the VOFS reservoir's noise and the VOFS pin's through the on-chip filter, weighted with
  the 0.72 us between the starts; VRST's share of the level that RST leaves, C / (C + C_res) = 0.093; and
  kT/C of the ramp capacitor at each of the two switch openings (taken as kT/C, not from `.noise`, whose
  fully-on nfet_g5v0d10v5 switches read negative thermal noise);
- the sinks: each unit's current integrated on RAMP from its ramp's start to the crossing (four units over
  both windows, the twelve that join at the knee over segment 2 only), and VBN's noise, common to every
  unit on, through their summed transconductance.

The VOFS and VRST pins are taken at 10 nV/rtHz each, white over the band: that is the pins' noise limit.
Row noise after CDS, 1.024 V range and 0.512 V range, in uV rms and in LSB:

| Corner | Dark pixel | Knee | Full scale | Dark, 0.512 V range | Full scale, 0.512 V range |
|---|---|---|---|---|---|
| tt | 68 uV (0.07 LSB) | 78 uV | 121 uV (0.12 LSB) | 66 uV (0.13 LSB) | 92 uV (0.18 LSB) |
| ss_cold | 57 uV (0.06 LSB) | 66 uV | 107 uV (0.11 LSB) | 56 uV (0.11 LSB) | 79 uV (0.16 LSB) |
| ff_hot | 83 uV (0.08 LSB) | 95 uV | 140 uV (0.14 LSB) | 81 uV (0.16 LSB) | 110 uV (0.22 LSB) |

Its parts, 1.024 V range, in uV rms after CDS (the total is their root sum of squares):

| Corner | kT/C, two starts | VOFS pin and reservoir | VRST share | Buffer, dark / full | Sinks, dark / full | VBN, dark / full |
|---|---|---|---|---|---|---|
| tt | 28.2 | 21.1 | 7.1 | 52.9 / 57.0 | 22.0 / 68.2 | 0.7 / 73.3 |
| ss_cold | 23.5 | 18.7 | 6.8 | 44.4 / 48.1 | 18.1 / 57.4 | 0.8 / 69.5 |
| ff_hot | 34.5 | 24.0 | 7.7 | 66.1 / 71.4 | 27.0 / 82.3 | 0.7 / 77.1 |

For a dark pixel the buffer sets the figure; at full scale the sinks' own noise and VBN's low-frequency
noise (mostly the reference diode, the trim's base leg and the feed's copy) do. The stretch row
ramp_noise (at most 80 uV) judges the worst crossing of either range and is missed at full scale; the
dark-pixel aim of 50 uV is missed too (doc/failures.md gives the attempts). The poly resistors make noise
in `.noise`: the VDMP source's reads 1.005 to 1.007 of 4kTR.

Column noise, from the same bench and also an estimate: column 0's comparator alone, referred to its
column line through its in-band stage-1 gain, and weighted through CDS at a dark pixel, is 334 uV rms at
tt, 249 uV at ss_cold and 474 uV at ff_hot (0.33, 0.25 and 0.47 LSB); its input density is about
108 nV/rtHz at 100 kHz at tt, mostly the stage-1 pair's flicker. It is each column's own, not common to
the row.

VOFS source: the reservoir recovers between the two starts through the on-chip 1.0 kOhm and the source's
resistance, so the source must stay under about 0.8 kOhm.

## Results

Every figure below is from the CI run of `make test` (`signoff run` on both configurations) on a clean
clone of revision e8fac48. Corners: tt (3.3 V, 27 C), ss_cold (3.0 V, -40 C, passives high) and ff_hot
(3.6 V, 125 C, passives low). "Extracted" means the sink array from its drawn layout with wiring
capacitance and the other blocks from their schematics; "schematic" means schematics with estimated wire
loads; "model" means the real-number SystemVerilog model with its figures from block runs at the same
corner and sample, the block runs themselves on the extracted array. knee_dly is 5 and knee_fine 0, pedestal 0.

| Figure | Limit | Result | Corner | Source |
|---|---|---|---|---|
| Slope ratio, 1.024 V range (20 samples) | 3.96 to 4.04 | 3.9817 worst | ss_cold, sample 11 | extracted |
| Slope ratio, 0.512 V range (20 samples) | 3.96 to 4.04 | 3.9824 worst | ff_hot, sample 15 | extracted |
| Sink array ratio, 16/4 and 8/2, DC (20 samples) | 3.96 to 4.04 | 3.9870 to 4.0103 | all | extracted |
| Column offset after CDS, segment 1, from each column's mean (20 samples) | within 0.5 mV (1 mV p-p) | -0.182 mV | ff_hot, sample 17 | extracted |
| Column offset after CDS, segment 2, three levels (20 samples) | within 1 mV (2 mV p-p) | -0.161 mV | ff_hot, sample 10 | extracted |
| Four levels converted | 4 of 4 | 4 | all | extracted |
| Endpoint error of four levels | within 4 LSB (tt), 7 LSB | +0.82 LSB (tt), -0.79 to +0.82 LSB | tt worst | extracted |
| The same, the third level 3.2 LSB past the knee, at the ends of its bin | within 4 LSB | +2.56 and -3.09 LSB | tt | extracted |
| Buffer phase margin | at least 60 deg | 65.3 deg | ff_hot | schematic |
| Comparator auto-zero loop phase margin | at least 45 deg | 63.6 deg | ss_cold | schematic |
| Analog power, AVDD and references | at most 2.4 mW | 2.29 mW | tt | extracted |
| Ramp noise after CDS, worst crossing, .noise estimate (stretch) | at most 80 uV rms | 107 to 140 uV (dark pixel 57 to 83 uV) | ff_hot worst | extracted, missed |
| Model INL, 1.024 V range, 1/8-LSB sweep of every column, outside 16 LSB around the knee (20 samples) | within 3.5 LSB | -2.68 LSB (20 samples -2.68 to -2.11) | tt, sample 13 | model |
| Model error inside the knee window (stretch) | within 4 LSB | -2.81 LSB | tt | model |
| Model against transistors, four crossings from edge times, per column | within 1.5 LSB | -0.29 LSB | ff_hot | model and extracted |
| The same, the level 3.2 LSB past the knee | within 1.5 LSB | -0.08 LSB | tt | model and extracted |
| The same per column over 5 mismatch samples, on one circuit (model_columns) | within 1.5 LSB | +0.05 LSB | tt, sample 3 | model and extracted |
| Each comparator edge alone, the same runs | within 0.45 LSB | +0.08 LSB | tt, sample 3 | model and extracted |
| VBT's largest move over a row with the group on it | at most 4.2 mV | 1.36 mV | ff_hot | extracted |
| Signal start less reset start, 1.024 / 0.512 V ranges | within 0.1 / 0.05 mV | -0.033 / -0.014 mV | ss_cold | schematic |
| Row-to-row drift of the starts after a gap of one row | at most 0.1 / 0.05 mV | 0.016 / 0.008 mV | all | schematic |
| Logic bench failures (6,528 checks) | 0 | 0 | tt | model and RTL |
| Output bits unknown after reset | 0 | 0 | tt | RTL |
| Route violations, stock flow on sky130hd | 0 | 0 | flow | routed logic |
| Setup and hold slack, 100 MHz, 5 % derate | at least 0 | 0.472 and 0.165 ns (slow), 6.375 and 0.143 ns (fast) | ss_100C_1v60, ff_n40C_1v95 | routed logic |

The codes of the conversion bench's second row at tt are 53, 198, 323 and 855 for inputs of 51, 189, 307
and 813 mV.

## Main curves

![Ramp and its knee](ramp_knee.png)

One row's ramp node and bus in the 1.024 V range, from the transient of the model bench's block runs at
tt (extracted sink array). The knee follows the count-358 edge by the level shifters' and the switches'
delay.

![Transfer curve and INL](model_transfer.png)

Transfer curve and endpoint INL of the 1.024 V range from the real-number model at tt (nominal sample), on
the 1/8-LSB sweep of every column, at knee_dly 5 and knee_fine 0. The INL band is the 4-LSB quantisation
of segment 2, whose mean sits 1.5 LSB above segment 1's, tilted by the slope ratio's bow. Inputs
beyond the ramp's reach read 1023 and are left out of the fit.

Both plots are made by doc/plots.py (`make plots`) from one run of `signoff sim signoff/sevlin.toml
model --corner tt --samples 0`, and each caption names the clean revision of that run.
