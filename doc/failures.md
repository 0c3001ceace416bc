# Design failures

Each entry is a failure met while building the first cut, with its cause and the fix that was made.

## Slope ratio 0.55 % low once the buffer loaded the ramp
The ratio read 3.977 in both ranges. The sink cascodes sat below the steering switches, so in segment 2,
with RAMP below AVDD - Vgs, each enabled unit's switch source followed RAMP and added about 3 fF to it in
segment 2 only. The cascodes now sit above the switches, one on the RAMP branch and one on the DUMP branch
of each unit, so RAMP sees the same drains whichever way a unit is steered. The ratio went to 3.9985.

## Segment-2 codes 4 LSB high: the offset switch moved the ramp start
The whole chain read +5.1 LSB from the endpoint fit at tt, all of it at the knee. The offset transmission
gate opens as each ramp starts, and its PMOS gate feedthrough lifted RAMP by 1.85 mV (about 19 ns of
segment 1). That delays both ramp starts, which CDS cancels, but not the knee, so segment 2 sat 1.2
counts early against the counters. Half-size dummies of both switch devices, driven in opposite phase,
now cancel the charge. The endpoint error at tt fell to 2.4 LSB, and to 0.4 LSB with the knee delay set
to 6 at tt.

## Buffer bias kicked the shared VBN
The buffer's tail and output sink were biased straight from VBN while their drains follow the bus.
Through Cgd, the 1 V return between rows lifted VBN by 25 mV at ss_cold, and it took over 100 ns to
recover, which the sinks and comparators share. The buffer now biases its tail and sink from its own
diode fed from VBP. The return at ss_cold went from 124 ns to 80 ns.

## Comparator output stage kicked VBN
A W=52 L=4 sink on VBN had its drain swinging 3.3 V in the comparator's output stage. Stage 3 now has
its own NMOS mirror, so no device on VBN swings rail to rail.

## Comparator delay 35 ns
The first comparator had a Miller load on stage 2 and a 2.5 V output swing. A symmetric third stage with
diode loads, an output that only has to reach the logic threshold, and smaller pair devices brought the
delay to about 10 ns.

## Operating point failed with the logic in the loop
d_cosim holds every output at 0 until the logic has run, so at the operating point RST and AZ were off,
and RAMP and the comparator gates were held only by capacitors. The bench's logic harness now sends the
lines that are high in reset (RST, AZ, AZ2) inverted, and the fixture inverts them back with XSPICE
inverters, so the operating point sees the reset state.

## Conversion run of 110 s
With the 100 MHz clock made as an analog pulse, its 2200 edges set the simulator's steps. The clock now
stays digital (an XSPICE oscillator into the logic), and the analog side sees only the switch lines. The
run at tt went to about 45 s.

## Icarus went back in time
offset_seg2 stopped with "time reversal in Icarus Shim VPI" where the logic's outputs changed. When an
accepted time step ends more than d_cosim's output delay after a clock edge, d_cosim shortens the step,
and Icarus, which cannot go back, was already ahead. The logic's outputs now follow each clock edge by
5 ns, and no bench takes a step longer than 5 ns.

## Transient failed in offset_seg2's third row
"Timestep too small" at the pixel step of the third row. The shared pixel source stepped 0.55 V in 10 ns,
and the TRIM pins were held by bare sources. The pixel step now takes 20 ns and the TRIM lines have their
own source resistors.

## 0.512 V slope ratio missed over mismatch
With two W=14.75 L=20 devices in series a unit (590 um^2), the 0.512 V ratio read 3.953 in one of 20
samples at ss_cold, under 3.96. That range sets two units against eight, so unit mismatch counts most
there. Each unit now has three devices in series, 1220 um^2 of gate at the same W/L, for about 0.30 %
sigma. The worst of 60 samples went to 3.968.

## Three-device sink carried 3.5 % less
At the W/L of VBN's definition, three devices in series carried 3.5 % less than two (4 % at ss_cold),
because the upper two ride on the lower ones' drain voltage. The untrimmed slope at ss_cold fell to
0.083 V/us, which would have lost the top test level. W went from 20.9 to 21.6 um, which restored
0.0857 V/us.

## Half of each enabled unit's current went to DUMP
With the sink unit as one subcircuit, array_ratio read a segment-1 current of 0.72 uA where 1 uA was
meant, and 1 mA flowed out of the DUMP source. The unit's own inverter drove a node named `dump`, which
ngspice, blind to case, took for the DUMP port: the inverter's output was the DUMP line. The inverter's
output is now `en_bar`. The segment-1 current went to 0.999 uA at tt.

## VBN feed 43 % high from a narrow copy
The first feed of the unit-stack diode was a W = 1, L = 2 copy of the W = 10, L = 2 VBP diode. Its
threshold sat 0.1 V under the wide device's, so it gave 1.43 uA for 1 uA, and its 2 um^2 of gate spread
the segment-1 current by 5 % sigma over 20 samples. The feed now has its own diode of ten W = 4, L = 20
devices and a copy of the same shape (80 um^2), and the buffer's VBP comes from an untrimmed copy of the
reference.

## Slope sigma 1.4 to 2 % from the reference mirror
With the feed mended, the segment-1 current still spread by 1.4 % (tt) and 2.0 % (ss_cold) sigma over
20 samples of array_ratio, against the plan's 1.5 %. The copy's size moved it little; the reference
diode and the trim legs at L 4, near weak inversion, gave most of it. At L 8, with twice the gate area,
the sigma is 0.92 % at tt and 1.10 % at ss_cold; ramp_ratio's segment-1 slope spreads by 0.97 % at
ss_cold.

## Trim reach, second attempt: met
First attempt (previous cut): TRIM 7 reached 0.0968 V/us at ss_cold, 3.2 % short of 0.1 V/us. Second
attempt: the sinks' VBN from a diode of unit-sink stacks, a feed path sized for matching, and the trim
1 + 0.06 (TRIM - 3). Over 20 samples of ramp_ratio on the schematic, TRIM 7 reaches at least +6.25 %
(ss_cold) and TRIM 0 at least 5.85 % below (ff_hot); trim_reaches_low_slope and trim_reaches_high_slope
are met at every corner.

## Slope ratio 0.2 to 0.3 % low: comparator tails on the sinks' VBN
In the previous cut the ratio's mean over 20 samples sat at 3.9900 at ss_cold (1.024 V range), and the
nominal run gave the same 3.9887, while the array alone at DC (array_ratio on that cut's netlists) gave
3.9996 with a 20-sample mean of 3.9983: the error was systematic and outside the array. The four
comparator tails hung on the sinks' VBN, and their tail nodes follow the falling bus, so their Cgd pulled
VBN down in proportion to the slope, four times harder in segment 2. The comparators now run on their own
VBT. With the new bias, ramp_ratio at ss_cold reads 3.9972 (20-sample mean 3.9972); wiring the columns
back onto VBN in that bench, as a check, gives 3.9223, since the new VBN diode runs at 1 uA and not 10.

## Comparator pair margin -63 mV at ss_cold: cascode-gate reference doubled
When the reference moved to L 8, the copy that sets VBPC went to W 26 at L 8, half the diode's W/L and
not a quarter, so VBPC, VBNC and the comparators' VBT ran at twice their current. comparator_az gave a
pair margin of -63 mV at ss_cold, and the crossings run -7.6 mV at ss 3.0 V 125 C; each column drew
about 60 uA. The copy is W 13, L 8 (2.5 uA): the margin is 376 mV at ss_cold and at least 376 mV over
every crossing, and the analog power at tt went back from 2.04 to 1.63 mW.

## ramp_noise's operating point fell back to a transient one
Every gmin and source stepping failed, so ngspice took a transient operating point in which VBN had not
settled (1.062 V for 1.083 V) and the sink sense read 1.84 uA for 1.00 uA. The comparator gates float
in DC with auto-zero off, and AZ2 shared a level shifter with AZ. On the shared control-line fixture,
with AZ2 on its own shifter, dynamic gmin stepping converged and the run fell from 44 s to 6 s. On the
extracted array that was not enough: in the CI run at tt every stepping failed again (signoff runs ngspice in its
HSPICE compatibility mode; outside it, with 1000 Newton steps, the same deck converged), and the sense read 1.95 uA.
The bench now sets rshunt = 1e12, 1 TOhm from each node to ground, which gives the floating gates a DC
level: the operating point converges at all three corners, the sense reads 0.98 to 1.01 uA, and the bench
prints it as sense_current_ua.

## Short offset benches: no reset crossing, then kicked gates
Started as after a full-scale row, the first cut of the short offset bench had the pixel line return at
count 2, and its 10 kOhm and 2 pF were still 41 mV low when auto-zero released, so the ramp started
below the pixel. The line now stands at its reset level from count 0, as in the row timing. Auto-zero
taken in the operating point with the bus held at the bottom then set the gates' history with the wrong
sign: returning the bus kicked the ramp gates about 1 V above their level. The bench now takes one
operating point in the previous row's auto-zero, sets each gate from it, and runs the row from there.

## offset_seg2 voided at ff_hot
All 20 runs at ff_hot failed: the 0.30 V level crossed about 103 ns after the knee, inside the fixed
segment-2 slope window. Each window now ends just before the first crossing.

## offset_seg2 over the 15 s run budget, three attempts
First attempt: the first landing co-simulated the logic over three rows, 70 to 107 s a run in CI.
Second: the short column bench (offset fixture, bench sources for the control lines, a start as after a
full-scale row, a stop after the last crossing) takes 27 s of CPU alone at tt, 25.8 to 43.1 s in the CI runs with
eight runs at once. Its three rows take about 9.4 s each: some 1,200 timepoints and 4,900 Newton
iterations a row at reltol 1e-4, mostly at the row start, the auto-zero release, the return to VOFS and
the knee, and 0.5 s for each row's operating point. Third, on that bench at tt sample 1: trtol 20 and 50
cut the run to 21.6 and 17.4 s, but the comparator edges lost their resolution and every deviation fell
to 1e-5 mV, against 0.002 to 0.05 mV at the default, so they do not stand; Gear integration took 37 s.
A reltol of 1e-3 in the deck gave wrong results, and 1 ns control edges gained nothing. The bench stays
at 27 s, and the budget stays open in the pending list. offset_seg1 (one row) takes 9.5 s.

## Model block runs taken from the operating point
The first cut of the model's block runs started from the operating point with every unit on the dump.
Its reset ramp then started 8 ns later than its signal ramp, and its segment-1 slope read 0.18 % lower
than in rows that follow rows. Against the conversion bench's second row the model read 0.76 LSB low in
segment 1 at tt. The sinks remember where they were steered over microseconds. The block runs now
start with the units on RAMP, as the last row's segment 2 leaves them, and steer them to the dump at
count 0: the two ramps' starts then differ by 1 ns, and the model agrees within 0.44 LSB at tt.

## Inputs below black read full scale
The self-checking logic bench found that a column whose comparator is already high when the signal
window opens (an input more than VOFS - VRST below black) was never counted as crossing, so it read 1023.
The counters took a crossing only on the synchronised rising edge. A comparator that is high as a
counting window opens now counts as crossing at once, and such an input reads 0.

## Model comparator edges out of order
A short fire and release of a model comparator (a pixel stepping while the bus climbs back to VOFS) was
scheduled with two different delays, so the release could land first and leave the output high. An
edge is now never scheduled before the column's previous edge.

## Column line moved before auto-zero
The model's first sweep moved each column line to the next row's reset level at count 0, before the
auto-zero switches held the comparators. A column that had not fired then crossed inside the last counts
of the signal window, which trails the ramp by knee_dly counts, and read 993 instead of 1023. The column
line must reach the next row's reset level after auto-zero is on (count 1 or later); the model bench
moves it at count 2, and the datasheet states the condition.

## Control logic's first flow run: setup missed at the slow corner
The first run of column_ctrl through the stock flow missed setup by 1.05 ns at ss_100C_1v60. Its worst
path started at knee_dly, timed like a live input with a 2.5 ns input delay, and the kit's full and half
adder cells sat on the counter path (count, window subtraction, decode, column adder and clamp). range and
knee_dly are static pins, written only between frames, so the constraints now take them as false paths,
and synthesis builds the adders from plain gates (ADDER_MAP_FILE empty). With a wider placement the
slow-corner setup slack is 0.74 ns on the current logic.

## Model INL read from an aliasing grid
The model bench fed one level per LSB, at the centre of each code, while segment 2's bins are 3.99 LSB
wide, so the grid slipped 0.009 LSB a bin and the worst INL moved by 0.8 LSB with the grid's phase alone.
The INL is now code minus input on a 1/8-LSB sweep of every column, with 16-LSB end spans. That sweep is
32,256 conversions a sample, about 32 s in Icarus (16,384 took 16 s). The model now runs in Verilator, built once
with its figures read from plusargs, and takes about 2 s.

## Comparator delays fitted through two columns
The block runs gave one delay at slope 1 (columns 0 and 1) and one at slope 2 (columns 2 and 3), so the
columns' offsets entered d(s) = a + b / s. Each column now gives both delays from its own edges: its
reset crossing at slope 1 and its signal crossing in segment 2, with all four signal levels there. In
mismatch samples a column's delay reads 0.85 to 17.6 ns at slope 1 and below zero in the 0.512 V range,
because b is its input offset (1 mV is 10 ns at 0.1 V/us). The model now moves the column's threshold by
b and fires a after the crossing, which gives the same edge on a straight ramp and stays causal.

## Comparator delays set by the simulator's steps
A slow segment-1 crossing, reached after a quiet stretch in steps of up to 40 ns, took a charge error onto
the comparator's floating input nodes: one slope-1 delay at ff_hot read 2.65 ns short, and up to 0.7 ns
in tt samples. Taking slope 1 from the reset crossings, soon after the ramp starts, and slope 2 from
segment-2 crossings brought every delay within 0.25 ns of runs in steps of at most 2 ns.

## Model timers in two simulators
Three constructs of the model behaved differently in Icarus and Verilator. Verilator dropped some
delayed nonblocking assignments, so comparator edges went missing. Its killed waits (fork, join_any and
disable fork) were never freed, and a 1,024-row sweep took 32 s, growing as the square of its length.
Icarus gave every timer forked in one time step the last one's time, so all four columns fired at the
last column's crossing. The model now solves each crossing on its piece of the bus and wakes on a timer
that each simulator keeps: a forked block in Verilator, a delayed assignment in Icarus. A test holds both
simulators to the same lines for the same figures.

## Knee settings nearest zero offset were not the best
At knee_dly 6 and knee_fine 2 segment 2's mean offset was -0.2 LSB, yet the worst INL was -3.22 LSB. The
slope ratio near 3.991 bows segment 2 against the endpoint line by about 1.7 LSB across the segment, so
the worst lies just past the knee. The rule is now the pair with the smallest worst INL at tt, nominal
sample: knee_dly 6 and knee_fine 3, -2.47 LSB.

## Row boundary: a column high in the next row's auto-zero counted as a crossing
The signal window's trailing counts took samples from after the next row's auto-zero began. In the
testbench a column that never fired read 991 to 1007 at knee_dly 4 to 7 instead of 1023. Those counts now
take a crossing only through count 1, while the synchroniser still holds the sample from the auto-zero
edge. The ramp's last comparator delay, about 4 LSB, no longer converts.

## First row after reset 1 LSB low
Row 1's reset crossing came 8.7 ns later than row 2's at tt, so its reset count was one higher: its sink
units had sat on DUMP since the operating point, and the node between each unit's RAMP switch and cascode
sat 0.25 V higher than after a row. Holding the units on RAMP through reset matched the rows, but the
model's knee then took effect after the enables had already fallen in a two-edge reset, and model_inl
went to 10.5 LSB. That change was not kept; the datasheet states the first row's 1 LSB.

## Logic bench over its time with the knee_fine lanes
With 64 lanes of 244 cases the bench took 196 s on the stepping model and 79 s on the event model,
against 60 s, because every lane simulates for as long as the longest. The four knee_fine lanes of a
knee_dly now share its 200-level sweep, 52 levels each at 20 LSB, so every lane still spans the range and
the knee_dly keeps every level: 49 s alone.

## Flow: met3 pins against a power stripe on the core's edge
After knee_fine was added the die grew to 165.66 um, and the last met4 VDD stripe fell on the core's
right edge, 0.16 um from the met3 pins there. The router kept 29 spacing violations after 16 iterations.
CORE_MARGIN is now 3 um, and the flow routes clean in 8 minutes.

## EN and its complement coupled unequally to RAMP
EN ran 0.25 um from the RAMP cascode's drain and 1 um from its riser, and its met1 branch to the inverter
passed just below the straps, while the complement passed the DUMP cascode. The complement now rises as
EN's mirror image about the RAMP cascode and riser, and EN reaches the inverter in poly between its two
devices. An AVSS shield over the branch did not help (0.035 fF): the coupling came from the riser's side.
Running the cascode poly past EN as well kept the complement from coupling 0.14 fF more to VBNC. The
difference to RAMP fell from 0.097 to 0.004 fF a slice.

## Block currents for the power table
ngspice's .probe finds only top-level instances, so it cannot meter the readout's blocks, and
savecurrents gives no source, bulk or gate current for the kit's transistors. The power bench sums each
block's own device currents, saved by name: drain current and substrate current of every PMOS on the
rail, the poly loads' head currents and the bias mirror's two MIM plates. Without the substrate current
the sum fell 2.3 uW short of AVDD's total at ss_cold; with it the parts agree within 0.13 uW at every
corner.

## Knee pair named from a run that had gone stale
The README and the datasheet named knee_dly 6 with knee_fine 3, chosen before the model's output edges
and switch lines were reworked; make knee, run again, printed another pair, and 6 and 3 give the same
codes as 5 and 0 anyway. The tool now prints every pair tied on the smallest worst INL and keeps the
knee_dly nearest 2 + L, then the smallest knee_fine. On the block runs with trtol 2 it keeps knee_dly 5
with knee_fine 1 (+2.305 LSB against -2.465 for 5 and 0), and every bench and document takes that pair.

## Block-run delays scattered with the solver
At reltol 1e-4 the four identical columns' slope-2 delays still spread by 0.11 ns, out of order of level,
and a hand run read up to 0.12 ns from the signoff run; at ngspice's default reltol they read 38 ns at
slope 1 and -25 to 23 ns at slope 2. The deck now carries reltol 1e-4 and trtol 2: identical columns agree
within 0.02 ns, and a hand run with the signoff run within 0.015 ns, for about a third more time.

## Pedestal in the latch path
Adding the pedestal by a select at the reset window's first count took the slow corner's setup slack from
0.76 to 0.50 ns in the stock flow. Each accumulator is now loaded with the pedestal one count before the
window opens, so nothing is added in the latch path: 0.72 ns, with identical logic-bench codes.

## Pedestal bits lost on the way into d_cosim
With the pedestal added to the logic's input vector and the fixture's AIN bridge, the d_cosim line still
took twelve inputs. ngspice only warned of the mismatch ("mismatched XSPICE/co-simulator input counts")
and ran with the inputs shifted. The d_cosim line now takes all fourteen, and the model benches' run
reader treats that warning as an error.

## Per-column agreement blind to a column mix-up
A model that gave every column column 0's comparator delays moved the four CDS crossings by under 0.1 LSB
over five mismatch samples, so model_agreement_columns could not catch it. A column's offset b enters both
edges and cancels in CDS when segment 2 is four times segment 1, and the columns' own delays a lie within
0.4 ns of each other. Each edge alone carries b, so the bench model_columns also judges each edge's
crossing level (model_edges_columns, within 0.45 LSB; the correct model's worst of five samples is
-0.21 LSB), which catches the mix-up at 1.35 LSB.

## VBT drifted with the bus's return once the group hung on it
With the rest of the buffer's group lumped on VBT (twenty more columns' tail gates, and their stage-1
tails' Cgd to the bus), VBT moved 6.5 mV during a row at tt, over the 4.2 mV that costs 0.1 LSB of
segment-2 delay. Most of it was not the ramp's steady Cgd current (about 1.5 mV) but the bus's 1 V
return between rows, which kicks VBT through the same Cgd; one diode (123 uS on about 28 pF) settled
it over about 1 us, past auto-zero. 33 pF more on VBT gave 5.1 mV: a larger kick's charge, settling
slower. VBT now has four diodes of the tails' shape at four times the current: 0.96 mV at tt.

## The VBN feed's cascode in the shared well
The copy's new cascode and its replica, with their bodies on AVDD, had body effect, and the replica's
1 uA sink fell into triode at AVDD 3.0 V (its node at 0.1 V). Each of the two now sits in its own well.

## A narrow buffer mirror moved the follower's offset with AVDD
With the buffer's mirror at W 100, the pair's inverting side sat at Vds 0.33 V at the ramp's top at
AVDD 3.0 V, so the follower's offset moved with level and supply, and the code gain's supply coefficient
went back up to 0.24 %/V. The mirror is now W 200 (0.026 %/V).

## VBN's settling read 200 us from trapezoidal ringing
Trapezoidal integration rang by 0.8 % on the held RAMP's current once the steps grew long, which read
as a trim write settling in 200 us. The settling deck runs Gear integration: 38 us at tt.

## Row noise: the buffer, three attempts at the dark aim
The dark-pixel row noise after CDS is aimed at 50 uV. The first cut's buffer (Cc 3 pF) gave 131 uV
alone at tt with the CDS weight. With 29 uV of kTC, about 20 uV of VOFS and about 25 uV of the sinks'
own noise in the two 0.16 us windows, the buffer may take about 25 uV. Attempts, from .noise at tt with
the CDS weight at 0.72 us:
1. Pair W 240 at 140 uA a side with Cc 18 pF, same UGF: 59 uV. The output stage, the nulling resistor
   and the mirror then dominate.
2. The output sink on its own high-Vdsat, filtered bias, mirror W 100: 52 uV.
3. Bias branches cut to 10 uA, mirror W 200 for headroom at 3.0 V: 53 uV, the design kept (2.30 mW in
   all). Cascode compensation without the nulling resistor put the cascode's pole at the UGF (49 deg).
The output stage's terms go as kT/C of the 12 pF bus, which Cc and gm1 do not touch: 37 uV alone at tt.
Halving it needs twice the bus load with twice gm6, and the pair's term down to 15 uV needs gm1 near
12.5 mS with Cc near 100 pF, several mW in all, past the 2.4 mW limit.

## Row noise at full scale: degenerating the sinks made it worse
At full scale VBN's low-frequency noise and the units' own noise each give about 75 uV. A schematic
try put 2 MOhm of res_high_po_0p35 (0.5 V at 250 nA) under every unit and every VBN diode stack. The
units' transconductance from VBN fell 80 times, but the full-scale figure rose from 182 to 377 uV: a
mirror copies its reference's current noise whatever its degeneration, and VBN's noise (mostly the
reference diode, the trim's base leg and the feed's copy, in that order) went up as the diodes' gm fell,
while the degenerated diode loop peaked near 1 MHz. The try was not kept, and the array was not
redrawn. A lower full-scale figure needs a quieter reference and feed (larger devices, for their flicker)
rather than degeneration.

## A conversion level drifted into the knee window at ss_cold
The buffer's wider input pair loads RAMP more, so the slope fell about 2.7 % and the code gain at ss_cold
rose from 1.16 to 1.19. The conversion bench's second level (0.20 V) then read 244 LSB, one count past
the 240-LSB knee, where the model's comparators meet a slope change within their own delay; the CI run of
121169e failed model_agreement there at -1.80 LSB (the other levels within 0.10 LSB). The top level
(0.83 V) read 989 LSB, within 1 LSB of full scale. The levels are now 0.05, 0.185, 0.30 and 0.80 V, each at
least 15 LSB from the knee window and 40 LSB under full scale at every corner; model_agreement reads
-0.08 LSB at ss_cold and -0.33 LSB at worst (ff_hot).

## The ramp lagged its segment-2 line for 60 ns after the knee
A conversion case with its third level 6 LSB past the knee, at the bottom of its 4-LSB bin and with
the outer levels at the tops of theirs, read +5.93 LSB against 4 at tt, and the model's crossing for
that level sat 1.86 LSB from the transistors'. The conversion bench's own levels sit at least 15 LSB
clear of the knee window, so nothing had converted there. A probe of the ramp generator and buffer
showed the ramp up to 1.4 mV above the corner of its two segment lines 15 ns after the knee, back
within 0.1 mV only after 60 ns. The cause was VBNC, the units' cascode gate, on a diode of 150 kOhm
with about 0.35 pF. An off unit's RAMP cascode source floats about 0.3 V above its working level, and
when twelve units joined, their Cgs pulled VBNC down 45 mV. Every unit's sink node followed it down and
back, and the cascodes passed less current while it did. With VDMP at the ramp's knee level the shape
did not change, which ruled out the dumped units' swing. 7.3 pF of MIM on VBNC (2 pF left a 0.12 mV
tail) holds the dip near 4 mV. The bus now follows a first-order lag of the sharp corner within 0.07 mV
from 5 ns past the knee at tt, 0.41 mV at ss_cold and 0.24 mV at ff_hot. The array was not changed.

## The conversion bench's lines ran 5 ns behind the clock
With the knee sharp, a sweep of the third level in 0.5-mV steps still read +3.94 LSB within 0.5 mV of
its bin's bottom, where the model at the knee settings' own timing read at most +3.3 for such levels. The bench's d_cosim drove its lines 5 ns after each clock edge,
the longest time step, and its input bridge added 1 ns to each comparator edge. The ramp then ran
4.6 ns late against the counters, and segment 2 read about 1.7 LSB high against segment 1 in every
conversion. The bench now steps at most 1 ns with a 1-ns delay, and the bridge adds 1 ps. A 0.5-ns
step lost the row's lines. With the sharp knee, make knee moved from knee_fine 1 to
knee_fine 0 (-2.33 against +2.44 LSB).

## Four levels around the knee
Over every choice of four levels with the outer two outside the knee window, the model's worst
endpoint error at tt is -4.42 LSB (make knee at ce376b6). The worst choices put one level at the knee
itself, where the code is still the last of segment 1, and the top level within a few segment-2 bins
of it, so that one 4-LSB bin sets the line. With the top level above 500 LSB it reads -3.98 to +3.92.
No knee pair brings it within 4 LSB (4.12 at best), since a 4-LSB bin alone spans that. The
specification's test levels and the two knee cases meet 4 LSB on transistors.

## Conversion runs timed out at 5 minutes
With its time step at most 1 ns, a conversion run takes more than 6 minutes on this machine, and 10 to
13 minutes in CI beside the other runs. Its time-out, 5 minutes from the first cut, was met in the first
CI run after the change and failed all five conversion runs of the next (666c2c7), each stopped after
its first row. With 15 minutes (94d013f) the conversion runs passed, but model_agreement's script gave
its own run of the deck 10 minutes, which the tt run passed. The bench now has 20 minutes, and
model_agreement 25, with 20 for its conversion run. The plan's 90 s a run stays missed.
