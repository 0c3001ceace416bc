* SHORT COLUMN FIXTURE
* The offset benches' common part: the ramp generator and the ramp buffer on the bus, without the logic.
* Bench sources drive the control lines at the logic's row timing, in counts of 10 ns from the start of
* a row. Each bench adds its groups of four real columns (column_group), one group for each input
* level, with their initial conditions, and sets the stop.
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp
.include ../circuits/ramp_core.sp
.include ../circuits/ramp_gen.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/ls_1v8_3v3.sp
.include ../circuits/comparator.sp
.include column_load.sp
.include group_load.sp
.include control_lines.sp

* ROW TIMING
* The counts of the logic's row sequencer (column_ctrl): a line changes at the first count of its new state. Count 0
* starts at t_row; before it the lines hold count 549 of the row before, a segment-2 count.
.param count=10n edge=0.5n t_row=10n
* RST runs to count 26 and again from 94 to 98 (back_to_rst to back_rst_end), OFS from 27 to 29 and
* from 99 to 101, so both ramp starts come from VRST and close OFS for three counts.
.param az_end=17 az2_end=19 rst_end=26 ofs_start=27 reset_ramp=30 reset_end=93 back_to_rst=94
+ back_rst_end=98 back_to_ofs=99 signal_ramp=102 knee=358 row_counts=550
.param t_az={t_row + (az_end + 1) * count} t_az2={t_row + (az2_end + 1) * count}
+ t_rst={t_row + (rst_end + 1) * count} t_ofs={t_row + ofs_start * count}
+ t_reset={t_row + reset_ramp * count} t_back={t_row + back_to_rst * count}
+ t_back_rst={t_row + (back_rst_end + 1) * count} t_back_ofs={t_row + back_to_ofs * count}
+ t_signal={t_row + signal_ramp * count} t_knee={t_row + knee * count}
.csparam t_reset={t_reset} t_signal={t_signal} t_knee={t_knee} t_row_end={t_row + row_counts * count}

* SUPPLIES AND REFERENCES
.param vrst=2.45 vofs={vrst + 0.0174} vdmp=1.95
vavdd avdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
iref avdd iref 10u
vreset_level reset_source 0 {vrst}
xreset_source reset_source vrst 0 sky130_fd_pr__res_high_po w=3 l=1.5 $ about 0.3 kOhm
voffset_level offset_source 0 {vofs}
xoffset_source offset_source vofs 0 sky130_fd_pr__res_high_po w=3 l=1.5
vdump_level dump_source 0 {vdmp}
xdump_source dump_source vdmp 0 sky130_fd_pr__res_high_po w=3 l=1.5

* CONTROL LINES
* 1.024 V range, trim at 3. Units 0 to 3 (segment 1) go to the ramp for the reset ramp and again for
* the signal ramp; units 4 to 15 go from the dump to the ramp at the knee, as the logic steers them.
vreset reset_logic 0 pwl(0 {prior * vlogic} {t_row} {prior * vlogic} {t_row + edge} {vlogic} {t_rst} {vlogic} {t_rst + edge} 0
+ {t_back} 0 {t_back + edge} {vlogic} {t_back_rst} {vlogic} {t_back_rst + edge} 0)
vofs_line offset_logic 0 pwl(0 0 {t_ofs} 0 {t_ofs + edge} {vlogic} {t_reset} {vlogic} {t_reset + edge} 0
+ {t_back_ofs} 0 {t_back_ofs + edge} {vlogic} {t_signal} {vlogic} {t_signal + edge} 0)
vaz az_logic 0 pwl(0 {prior * vlogic} {t_row} {prior * vlogic} {t_row + edge} {vlogic} {t_az} {vlogic} {t_az + edge} 0)
vaz2 az2_logic 0 pwl(0 {prior * vlogic} {t_row} {prior * vlogic} {t_row + edge} {vlogic} {t_az2} {vlogic} {t_az2 + edge} 0)
vsegment1 segment1_logic 0 pwl(0 {vlogic} {t_row} {vlogic} {t_row + edge} 0 {t_reset} 0 {t_reset + edge} {vlogic}
+ {t_back} {vlogic} {t_back + edge} 0 {t_signal} 0 {t_signal + edge} {vlogic})
vsegment2 segment2_logic 0 pwl(0 {vlogic} {t_row} {vlogic} {t_row + edge} 0 {t_knee} 0 {t_knee + edge} {vlogic})
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 {vlogic}
vtrim0 trim0_logic 0 {vlogic}
xlines avdd vlogic 0 reset_logic offset_logic az_logic az2_logic
+ segment2_logic segment2_logic segment2_logic segment2_logic segment2_logic segment2_logic
+ segment2_logic segment2_logic segment2_logic segment2_logic segment2_logic segment2_logic
+ segment1_logic segment1_logic segment1_logic segment1_logic trim2_logic trim1_logic trim0_logic
+ rst ofs az az2 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 trim2 trim1 trim0
+ control_lines

* RAMP GENERATOR AND BUFFER
xgen avdd 0 iref vrst vofs vdmp trim2 trim1 trim0 rst ofs en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 ramp vbn vbp vbt ramp_gen
xbuf avdd 0 vbp vbn ramp bus ramp_buffer

* COLUMN GROUP
* Four real columns on one pixel line. The pixel array has changed rows before count 0, so the line
* stands at the new row's reset level through auto-zero and steps down by the group's level at count
* 95 (the return to VOFS), through 10 kOhm with 2 pF of column line.
.param pixel_reset={vdd - 1.4} t_step={t_row + 95 * count} t_step_end={t_row + 97 * count}
.subckt column_group AVDD VLOGIC BUS AZ AZ2 VBT level=0.1
vpixel pixel_source 0 pwl(0 {pixel_reset} {t_step} {pixel_reset} {t_step_end} {pixel_reset - level})
xcolumns AVDD VLOGIC BUS AZ AZ2 VBT pixel_source column_load
.ends column_group

* BUS LOAD
* Rest of the row, 10 pF in six plates, and 500 um each of bus, AZ and AZ2 wire
xrow1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xwire bus 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xwire_az az 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xwire_az2 az2 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
* The rest of the group, 20 columns, on VBT, AZ and AZ2
xgroup_load avdd 0 bus az az2 vbt group_load

* START AS AFTER A FULL-SCALE ROW
* At count 549 of a row that converted full scale, all 16 units are on the ramp, the ramp stands at
* the bottom (VOFS - 1.040 V) with the bus on it, and every comparator has fired. Each gate still
* holds the charge of that row's auto-zero: the ramp gates fell from their auto-zero level with the
* bus, from its level at auto-zero to the bottom, times the coupling k1 (about 0.96); the pixel gates
* are back at theirs with the pixel at reset. Stage 1 is driven hard to the pixel side: its ramp output
* at AVDD, its pixel output as far below the auto-zero level, and the stage-2 gates follow times k2
* (about 0.9). Each level is the column's own, from an operating point of the row before's auto-zero
* (prior = 1: reset and both auto-zero switches on); the benches give each gate its .ic from the
* parameters set here (ramp1_G_C, pixel1_G_C, ramp2_G_C, pixel2_G_C for column C of group G), and the
* row then runs with prior = 0.
.param prior=1 bottom={vofs - 1.040}
.csparam bottom={bottom} groups={groups}
.ic v(ramp)={bottom}

.control
set num_threads=1
op
let k1 = 0.96
let k2 = 0.9
let supply = @vavdd[dc]
let fall = v(bus) - bottom
let group = 1
while group <= groups
  set g = "$&group"
  foreach c 0 1 2 3
    let level1 = v(xgroup{$g}.xcolumns.xcolumn{$c}.gate_ramp)
    let value = level1 - k1 * fall
    alterparam ramp1_{$g}_{$c}=$&value
    let value = v(xgroup{$g}.xcolumns.xcolumn{$c}.gate2_ramp) + k2 * (supply - level1)
    alterparam ramp2_{$g}_{$c}=$&value
    let level1 = v(xgroup{$g}.xcolumns.xcolumn{$c}.gate_pix)
    alterparam pixel1_{$g}_{$c}=$&level1
    let value = v(xgroup{$g}.xcolumns.xcolumn{$c}.gate2_pix) - k2 * (supply - level1)
    alterparam pixel2_{$g}_{$c}=$&value
  end
  let group = group + 1
end
alterparam prior=0
reset
.endc
