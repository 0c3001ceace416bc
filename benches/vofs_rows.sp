Sevlin VOFS reservoir over rows: a row, a gap of one row, two rows; each row's signal start less its reset start
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp
.include ../circuits/ramp_core.sp
.include ../circuits/ramp_gen.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/ls_1v8_3v3.sp
.include control_lines.sp

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8

* ROW TIMING
* The counts of the logic's row sequencer (column_ctrl): a line changes at the first count of its new
* state. Before row 1 and through the gap the lines stand as the logic leaves them in reset (RST and
* both auto-zero lines on, OFS off, every unit on the dump): the gap row never closes OFS, so the
* reservoir sees no charge for a row. Rows 3 and 4 run back to back, as a frame does.
.param count=10n edge=0.5n row={550 * count}
.param ofs_counts=3 rst_end={29 - ofs_counts} back_rst_end={101 - ofs_counts}
.param c_az={18 * count} c_az2={20 * count} c_ofs={(rst_end + 1) * count} c_reset={30 * count}
+ c_back={94 * count} c_back_ofs={(back_rst_end + 1) * count} c_signal={102 * count} c_knee={358 * count}
.param t1=10n t2={t1 + row} t3={t1 + 2 * row} t4={t1 + 3 * row}
.csparam ofs_counts={ofs_counts} count={count} c_ofs={c_ofs} c_reset={c_reset} c_back_ofs={c_back_ofs}
+ c_signal={c_signal} t1={t1} t3={t3} t4={t4}

* RANGE
* half=0: the 1.024 V range, VOFS 17.4 mV above VRST, units 0 to 3 in segment 1 and 4 to 15 at the knee.
* half=1: the 0.512 V range, VOFS 8.7 mV above VRST, units 0 and 1 in segment 1, 2 to 7 at the knee,
* 8 to 15 on the dump.
.param half=0
.param s2={vlogic * (1 - half)} s4={vlogic * (1 - half)}

* SUPPLIES AND REFERENCES
* VOFS from an ideal source through about 300 Ohm of kit poly, as every bench feeds it
.param vrst=2.45 vofs={vrst + 0.0174 / (1 + half)} vdmp=1.95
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
* Row 1 from t1, the gap from t2, rows 3 and 4 from t3 and t4. RST: counts 0 to rst_end and 94 to
* back_rst_end; OFS: the next ofs_counts counts, to 29 and to 101; segment 1 from 30 to 93 and from 102.
vreset reset_logic 0 pwl(0 {vlogic}
+ {t1 + c_ofs} {vlogic} {t1 + c_ofs + edge} 0 {t1 + c_back} 0 {t1 + c_back + edge} {vlogic}
+ {t1 + c_back_ofs} {vlogic} {t1 + c_back_ofs + edge} 0 {t2} 0 {t2 + edge} {vlogic}
+ {t3 + c_ofs} {vlogic} {t3 + c_ofs + edge} 0 {t3 + c_back} 0 {t3 + c_back + edge} {vlogic}
+ {t3 + c_back_ofs} {vlogic} {t3 + c_back_ofs + edge} 0 {t4} 0 {t4 + edge} {vlogic}
+ {t4 + c_ofs} {vlogic} {t4 + c_ofs + edge} 0 {t4 + c_back} 0 {t4 + c_back + edge} {vlogic}
+ {t4 + c_back_ofs} {vlogic} {t4 + c_back_ofs + edge} 0)
voffset offset_logic 0 pwl(0 0
+ {t1 + c_ofs} 0 {t1 + c_ofs + edge} {vlogic} {t1 + c_reset} {vlogic} {t1 + c_reset + edge} 0
+ {t1 + c_back_ofs} 0 {t1 + c_back_ofs + edge} {vlogic} {t1 + c_signal} {vlogic} {t1 + c_signal + edge} 0
+ {t3 + c_ofs} 0 {t3 + c_ofs + edge} {vlogic} {t3 + c_reset} {vlogic} {t3 + c_reset + edge} 0
+ {t3 + c_back_ofs} 0 {t3 + c_back_ofs + edge} {vlogic} {t3 + c_signal} {vlogic} {t3 + c_signal + edge} 0
+ {t4 + c_ofs} 0 {t4 + c_ofs + edge} {vlogic} {t4 + c_reset} {vlogic} {t4 + c_reset + edge} 0
+ {t4 + c_back_ofs} 0 {t4 + c_back_ofs + edge} {vlogic} {t4 + c_signal} {vlogic} {t4 + c_signal + edge} 0)
vaz az_logic 0 pwl(0 {vlogic} {t1 + c_az} {vlogic} {t1 + c_az + edge} 0 {t2} 0 {t2 + edge} {vlogic}
+ {t3 + c_az} {vlogic} {t3 + c_az + edge} 0 {t4} 0 {t4 + edge} {vlogic} {t4 + c_az} {vlogic} {t4 + c_az + edge} 0)
vaz2 az2_logic 0 pwl(0 {vlogic} {t1 + c_az2} {vlogic} {t1 + c_az2 + edge} 0 {t2} 0 {t2 + edge} {vlogic}
+ {t3 + c_az2} {vlogic} {t3 + c_az2 + edge} 0 {t4} 0 {t4 + edge} {vlogic} {t4 + c_az2} {vlogic} {t4 + c_az2 + edge} 0)
* Units 0 and 1: both ramps' segment 1 and segment 2
vfirst first_logic 0 pwl(0 0
+ {t1 + c_reset} 0 {t1 + c_reset + edge} {vlogic} {t1 + c_back} {vlogic} {t1 + c_back + edge} 0
+ {t1 + c_signal} 0 {t1 + c_signal + edge} {vlogic} {t2} {vlogic} {t2 + edge} 0
+ {t3 + c_reset} 0 {t3 + c_reset + edge} {vlogic} {t3 + c_back} {vlogic} {t3 + c_back + edge} 0
+ {t3 + c_signal} 0 {t3 + c_signal + edge} {vlogic} {t4} {vlogic} {t4 + edge} 0
+ {t4 + c_reset} 0 {t4 + c_reset + edge} {vlogic} {t4 + c_back} {vlogic} {t4 + c_back + edge} 0
+ {t4 + c_signal} 0 {t4 + c_signal + edge} {vlogic})
* Units 2 and 3: segment 1 in the 1.024 V range, from the knee in both
vsecond second_logic 0 pwl(0 0
+ {t1 + c_reset} 0 {t1 + c_reset + edge} {s2} {t1 + c_back} {s2} {t1 + c_back + edge} 0
+ {t1 + c_signal} 0 {t1 + c_signal + edge} {s2} {t1 + c_knee} {s2} {t1 + c_knee + edge} {vlogic}
+ {t2} {vlogic} {t2 + edge} 0
+ {t3 + c_reset} 0 {t3 + c_reset + edge} {s2} {t3 + c_back} {s2} {t3 + c_back + edge} 0
+ {t3 + c_signal} 0 {t3 + c_signal + edge} {s2} {t3 + c_knee} {s2} {t3 + c_knee + edge} {vlogic}
+ {t4} {vlogic} {t4 + edge} 0
+ {t4 + c_reset} 0 {t4 + c_reset + edge} {s2} {t4 + c_back} {s2} {t4 + c_back + edge} 0
+ {t4 + c_signal} 0 {t4 + c_signal + edge} {s2})
* Units 4 to 7 from the knee; units 8 to 15 from the knee in the 1.024 V range only
vthird third_logic 0 pwl(0 0 {t1 + c_knee} 0 {t1 + c_knee + edge} {vlogic} {t2} {vlogic} {t2 + edge} 0
+ {t3 + c_knee} 0 {t3 + c_knee + edge} {vlogic} {t4} {vlogic} {t4 + edge} 0)
vfourth fourth_logic 0 pwl(0 0 {t1 + c_knee} 0 {t1 + c_knee + edge} {s4} {t2} {s4} {t2 + edge} 0
+ {t3 + c_knee} 0 {t3 + c_knee + edge} {s4} {t4} {s4} {t4 + edge} 0)
vtrim2 trim2_logic 0 0
vtrim1 trim1_logic 0 {vlogic}
vtrim0 trim0_logic 0 {vlogic}
xlines avdd vlogic 0 reset_logic offset_logic az_logic az2_logic
+ fourth_logic fourth_logic fourth_logic fourth_logic fourth_logic fourth_logic fourth_logic fourth_logic
+ third_logic third_logic third_logic third_logic second_logic second_logic first_logic first_logic
+ trim2_logic trim1_logic trim0_logic
+ rst ofs az az2 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 trim2 trim1 trim0
+ control_lines

* RAMP GENERATOR AND BUFFER
xgen avdd 0 iref vrst vofs vdmp trim2 trim1 trim0 rst ofs en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 ramp vbn vbp vbt ramp_gen
xbuf avdd 0 vbp vbn ramp bus ramp_buffer

* BUS LOAD
* Rest of the row, 10 pF in six plates, and 500 um of bus wire, as the offset benches' fixture
xrow1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xwire bus 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF

.options reltol=1e-4

.control
set num_threads=1
save v(ramp) v(xgen.xcore.reservoir)

* Each ramp's start is the ramp node held half a nanosecond before OFS opens, as the block runs take
* it; the signal start less the reset start is what CDS leaves of the reservoir's sag. Row 2 is the gap.
* The return's residual is the ramp node less VRST as RST opens in the return (48 mV to settle in the 1.024 V range).
let before = 0.5e-9
let stop = t4 + c_signal + 10e-9
let range_index = 0
foreach range 1v024 0v512
  if range_index = 1
    alterparam half=1
    reset
  end
  tran 1n $&stop 0 50n
  let gaps = vector(3)
  let index = 0
  foreach r 1 3 4
    let at_rst = t{$r} + c_ofs - before
    let at_reset = t{$r} + c_reset - before
    let at_signal = t{$r} + c_signal - before
    meas tran rst_level find v(ramp) at=$&at_rst
    meas tran reset_start find v(ramp) at=$&at_reset
    meas tran signal_start find v(ramp) at=$&at_signal
    let at_back = t{$r} + c_back_ofs - before
    meas tran back_level find v(ramp) at=$&at_back
    let return_residual_mv = (back_level - rst_level) * 1000
    echo "row{$r}_return_residual_{$range}_mv = $&return_residual_mv"
    let reset_offset_mv = (reset_start - rst_level) * 1000
    let start_gap_mv = (signal_start - reset_start) * 1000
    let gaps[$&index] = start_gap_mv
    echo "row{$r}_reset_offset_{$range}_mv = $&reset_offset_mv"
    echo "row{$r}_start_gap_{$range}_mv = $&start_gap_mv"
    unlet rst_level reset_start signal_start back_level
    let index = index + 1
  end
* The largest row-to-row change: across the gap (row 1 to row 3) and between rows 3 and 4
  let change_gap = abs(gaps[1] - gaps[0])
  let change_next = abs(gaps[2] - gaps[1])
  let drift_mv = change_gap
  if change_next > change_gap
    let drift_mv = change_next
  end
  let worst_gap_mv = gaps[0]
  foreach i 1 2
    if abs(gaps[$i]) > abs(worst_gap_mv)
      let worst_gap_mv = gaps[$i]
    end
  end
  echo "drift_{$range}_mv = $&drift_mv"
  echo "start_gap_{$range}_mv = $&worst_gap_mv"
  let range_index = range_index + 1
end
.endc
.end
