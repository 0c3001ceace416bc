Sevlin model parameters: ramp slopes, offsets and delays, buffer lag, and each column's comparator delays and auto-zero output, one row in each range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp
.include ../circuits/ramp_core.sp
.include ../circuits/ramp_gen.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/ls_1v8_3v3.sp
.include ../circuits/comparator.sp
.include group_load.sp
.include control_lines.sp
.include column_levels.sp

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8

* ROW TIMING
* Counts of 10 ns from the operating point, which has reset and both auto-zero switches on. A count-N
* line changes at N x 10 ns, and its source's 50 % point is a quarter of a nanosecond later.
.param count=10n edge=0.5n
* RST runs to count 26 and again from 94 (t_back) to 98; OFS from 27 to 29 and from 99 (t_back_ofs) to 101.
.param t_az={18 * count} t_az2={20 * count} t_rst={27 * count} t_reset={30 * count} t_back={94 * count}
+ t_back_ofs={99 * count} t_signal={102 * count} t_knee={358 * count} t_step={95 * count} t_step_end={97 * count}
.csparam count={count} edge={edge} t_az={t_az} t_rst={t_rst} t_reset={t_reset} t_back={t_back}
+ t_back_ofs={t_back_ofs} t_signal={t_signal} t_knee={t_knee} knee_end={t_knee + edge} t_step={t_step}
+ t_step_end={t_step_end}

* SUPPLIES AND REFERENCES
.param vrst=2.45 vofs={vrst + 0.0174} vdmp=1.95
.csparam offset_0v512={vrst + 0.0087}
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
* 1.024 V range, trim at 3. Units 0 to 3 run both ramps' segment 1 and units 4 to 15 join at the
* knee; the control section moves units 2 and 3 to the knee and leaves 8 to 15 on the dump for the
* 0.512 V range. The units start on RAMP, as the last row's segment 2 leaves them, and go to the dump
* at count 0: a unit that has sat on the dump since the operating point starts its ramp 8 ns later.
vreset reset_logic 0 pwl(0 {vlogic} {t_rst} {vlogic} {t_rst + edge} 0 {t_back} 0 {t_back + edge} {vlogic}
+ {t_back_ofs} {vlogic} {t_back_ofs + edge} 0)
voffset offset_logic 0 pwl(0 0 {t_rst} 0 {t_rst + edge} {vlogic} {t_reset} {vlogic} {t_reset + edge} 0
+ {t_back_ofs} 0 {t_back_ofs + edge} {vlogic} {t_signal} {vlogic} {t_signal + edge} 0)
vaz az_logic 0 pwl(0 {vlogic} {t_az} {vlogic} {t_az + edge} 0)
vaz2 az2_logic 0 pwl(0 {vlogic} {t_az2} {vlogic} {t_az2 + edge} 0)
vfirst first_logic 0 pwl(0 {vlogic} {edge} 0 {t_reset} 0 {t_reset + edge} {vlogic} {t_back} {vlogic} {t_back + edge} 0
+ {t_signal} 0 {t_signal + edge} {vlogic})
vsecond second_logic 0 pwl(0 {vlogic} {edge} 0 {t_reset} 0 {t_reset + edge} {vlogic} {t_back} {vlogic} {t_back + edge} 0
+ {t_signal} 0 {t_signal + edge} {vlogic})
vthird third_logic 0 pwl(0 {vlogic} {edge} 0 {t_knee} 0 {t_knee + edge} {vlogic})
vfourth fourth_logic 0 pwl(0 {vlogic} {edge} 0 {t_knee} 0 {t_knee + edge} {vlogic})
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

* COLUMNS
* Each pixel line stands at the reset level through auto-zero and steps down by its column's input
* from count 95 to 97. Every column crosses the reset ramp in segment 1 and the signal ramp in
* segment 2. At ss_cold 0.75 V crosses 200 ns before the last segment-2 point, and at ff_hot
* 0.45 V 190 ns after the first.
.param pixel_reset={vdd - 1.4} pixel_step0=0.45 pixel_step1=0.55 pixel_step2=0.65 pixel_step3=0.75
.csparam pixel_reset={pixel_reset} pixel_low={pixel_reset - 1.2}
vpixel0 source0 0 pwl(0 {pixel_reset} {t_step} {pixel_reset} {t_step_end} {pixel_reset - pixel_step0})
vpixel1 source1 0 pwl(0 {pixel_reset} {t_step} {pixel_reset} {t_step_end} {pixel_reset - pixel_step1})
vpixel2 source2 0 pwl(0 {pixel_reset} {t_step} {pixel_reset} {t_step_end} {pixel_reset - pixel_step2})
vpixel3 source3 0 pwl(0 {pixel_reset} {t_step} {pixel_reset} {t_step_end} {pixel_reset - pixel_step3})
xcolumns avdd vlogic bus az az2 vbt source0 source1 source2 source3 pixel0 pixel1 pixel2 pixel3
+ out0 out1 out2 out3 column_levels

* AGREEMENT ROW
* Set to 1 by the bench model_columns: one 1.024 V row at the conversion bench's four levels, two on
* each side of the knee, runs before the block runs on the same circuit and mismatch sample.
.param agreement_row=0 row_level0=0.05 row_level1=0.185 row_level2=0.30 row_level3=0.80
.csparam agreement_row={agreement_row} row_level0={row_level0} row_level1={row_level1}
+ row_level2={row_level2} row_level3={row_level3}

* BUS LOAD
* Rest of the row, 10 pF in six plates, and 500 um of bus wire
xrow1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xwire bus 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF
xwire_az az 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF of AZ wire
xwire_az2 az2 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF of AZ2 wire
* The rest of the group, 20 columns, on VBT, AZ and AZ2
xgroup_load avdd 0 bus az az2 vbt group_load

* SOLVER
* KLU gives Sparse's figures within 0.01 ns, in some 10 % less time. The comparator delays need reltol
* 1e-4, which signoff also sets: at the default 1e-3 they read 38 ns at slope 1 and -25 to 23 ns at
* slope 2. At 1e-4 alone they still move by up to 0.12 ns with the start-up file (the kit's HSPICE
* compatibility) and scatter 0.11 ns between identical columns; trtol 2 holds them within 0.02 ns of
* each other and of reltol 1e-5, for about a third more time.
.options klu reltol=1e-4 trtol=2

.control
set num_threads=1
save v(ramp) v(bus) v(pixel0) v(pixel1) v(pixel2) v(pixel3) v(out0) v(out1) v(out2) v(out3)
let logic_rail = @vvlogic[dc]
set high = "$&logic_rail"
let threshold = logic_rail / 2
set half = "$&threshold"

* SAMPLING
* Held levels half a nanosecond before the edge that ends them, and the comparator outputs at
* count 12 of auto-zero. Each slope from two points well inside its segment; every crossing must
* stay at least 100 ns from these and from the knee.
let before = 0.5e-9
let held_out = 12 * count
let held_az = t_az - before
let held_rst = t_rst - before
let held_reset_ofs = t_reset - before
let held_signal_ofs = t_signal - before
let reset_a = 66 * count
let reset_b = 90 * count
let first_a = 140 * count
let first_b = 340 * count
let second_a = 380 * count
let second_b = 540 * count
let stop = second_b + 1e-9
let reset_mid = t_reset + edge / 2
let signal_mid = t_signal + edge / 2
let knee_mid = t_knee + edge / 2
* Local bus slopes for the lag, over 20 ns either side of its two points
let span = 20e-9
let first_early = first_b - span
let first_late = first_b + span
let second_early = second_a - span
let second_late = second_a + span

* AGREEMENT ROW
* Each column's reset and signal edges and the input that its pixel line holds at the signal edge,
* with the row's clock edges and the control lines' delay after them (their 50 % point). The reset
* that follows gives the block runs their own sources back, and they keep their vectors in the
* constant plot as without the row.
if agreement_row > 0
  let row_stop = 550 * count
  foreach column 0 1 2 3
    let row_low = pixel_reset - row_level{$column}
    alter @vpixel{$column}[pwl] = [ 0 $&pixel_reset $&t_step $&pixel_reset $&t_step_end $&row_low ]
  end
  tran 1n $&row_stop 0 100n
  echo "reset_ramp_start = $&t_reset"
  echo "signal_ramp_start = $&t_signal"
  echo "knee_start = $&t_knee"
  let line_delay_ns = edge / 2 * 1e9
  echo "row_line_delay_ns = $&line_delay_ns"
  foreach column 0 1 2 3
    meas tran row_pixel_az_{$column} find v(pixel{$column}) at=$&held_az
    meas tran reset_edge_col{$column} when v(out{$column})=$half rise=1 from=$&t_reset
    meas tran signal_edge_col{$column} when v(out{$column})=$half rise=1 from=$&t_signal
    let signal_edge = signal_edge_col{$column}
    meas tran row_pixel_{$column} find v(pixel{$column}) at=$&signal_edge
    let vin_mv = (row_pixel_az_{$column} - row_pixel_{$column}) * 1000
    echo "vin_mv_col{$column} = $&vin_mv"
  end
  reset
  setplot const
  destroy all
end

* The agreement row's model converts in the 1.024 V range alone, so its run leaves the 0.512 V row out.
set ranges = ( "1v024" "0v512" )
if agreement_row > 0
  set ranges = ( "1v024" )
end
let range_index = 1
foreach range $ranges

* 0.512 V RANGE
* Units 2 and 3 join at the knee, units 8 to 15 stay on the dump, VOFS is 8.7 mV above VRST. The
* pixels step 1.2 V down, so no column crosses the signal ramp, and the run ends at a nearer
* second segment-2 point.
  if range_index = 2
    let second_b = 460 * count
    let stop = second_b + 1e-9
    alter @vsecond[pwl] = [ 0 $high $&edge 0 $&t_knee 0 $&knee_end $high ]
    alter @vfourth[pwl] = [ 0 0 1e-6 0 ]
    alter voffset_level dc = $&offset_0v512
    foreach column 0 1 2 3
      alter @vpixel{$column}[pwl] = [ 0 $&pixel_reset $&t_step $&pixel_reset $&t_step_end $&pixel_low ]
    end
  end
  tran 1n $&stop 0 100n

* RAMP NODE
  meas tran ramp_rst_{$range} find v(ramp) at=$&held_rst
  meas tran ramp_reset_ofs_{$range} find v(ramp) at=$&held_reset_ofs
  meas tran ramp_signal_ofs_{$range} find v(ramp) at=$&held_signal_ofs
  meas tran ramp_reset_a_{$range} find v(ramp) at=$&reset_a
  meas tran ramp_reset_b_{$range} find v(ramp) at=$&reset_b
  meas tran ramp_first_a_{$range} find v(ramp) at=$&first_a
  meas tran ramp_first_b_{$range} find v(ramp) at=$&first_b
  meas tran ramp_second_a_{$range} find v(ramp) at=$&second_a
  meas tran ramp_second_b_{$range} find v(ramp) at=$&second_b
  let rst_level = ramp_rst_{$range}
  let reset_ofs_level = ramp_reset_ofs_{$range}
  let signal_ofs_level = ramp_signal_ofs_{$range}
  let reset_a_level = ramp_reset_a_{$range}
  let reset_b_level = ramp_reset_b_{$range}
  let first_a_level = ramp_first_a_{$range}
  let first_b_level = ramp_first_b_{$range}
  let second_a_level = ramp_second_a_{$range}
  let second_b_level = ramp_second_b_{$range}

* Lines through the two points of each segment, falling slopes in V/s
  let reset_slope = (reset_a_level - reset_b_level) / (reset_b - reset_a)
  let first_slope = (first_a_level - first_b_level) / (first_b - first_a)
  let second_slope = (second_a_level - second_b_level) / (second_b - second_a)
  let reset_start = reset_a + (reset_a_level - reset_ofs_level) / reset_slope
  let signal_start = first_a + (first_a_level - signal_ofs_level) / first_slope
  let knee_time = (second_a_level - first_a_level + second_slope * second_a - first_slope * first_a) / (second_slope - first_slope)

  let slope1 = first_slope / 1e6
  let slope2 = second_slope / 1e6
  let offset_mv = (signal_ofs_level - rst_level) * 1000
  let start_delay_ns = (signal_start - signal_mid) * 1e9
  let knee_delay_ns = (knee_time - knee_mid) * 1e9
  let reset_offset_mv = (reset_ofs_level - rst_level) * 1000
  let reset_start_delay_ns = (reset_start - reset_mid) * 1e9
  echo "slope1_{$range} = $&slope1"
  echo "slope2_{$range} = $&slope2"
  echo "offset_{$range}_mv = $&offset_mv"
  echo "start_delay_{$range}_ns = $&start_delay_ns"
  echo "knee_delay_{$range}_ns = $&knee_delay_ns"
  echo "reset_offset_{$range}_mv = $&reset_offset_mv"
  echo "reset_start_delay_{$range}_ns = $&reset_start_delay_ns"

  if range_index = 1

* BUFFER LAG
* The bus less the ramp node at the last segment-1 point and at the first segment-2 point, against
* the bus slopes there, fits d = offset + slope x tau.
    meas tran bus_first find v(bus) at=$&first_b
    meas tran bus_first_early find v(bus) at=$&first_early
    meas tran bus_first_late find v(bus) at=$&first_late
    meas tran bus_second find v(bus) at=$&second_a
    meas tran bus_second_early find v(bus) at=$&second_early
    meas tran bus_second_late find v(bus) at=$&second_late
    let lag_first = bus_first - first_b_level
    let lag_second = bus_second - second_a_level
    let bus_slope_first = (bus_first_early - bus_first_late) / (2 * span)
    let bus_slope_second = (bus_second_early - bus_second_late) / (2 * span)
    let tau = (lag_second - lag_first) / (bus_slope_second - bus_slope_first)
    let tau_ns = tau * 1e9
    let buffer_offset_mv = (lag_first - bus_slope_first * tau) * 1000
    echo "tau_ns = $&tau_ns"
    echo "buffer_offset_mv = $&buffer_offset_mv"
  end

* CROSSINGS
* A column crosses where the bus has fallen as far as its pixel, each from its level at the end of
* auto-zero; its delay runs from there to the output edge at half the logic rail. Each column's
* reset crossing gives its delay at slope 1, and in the 1.024 V range its signal crossing its delay
* at slope 2. Against runs in steps of at most 2 ns these delays agree within 0.25 ns, but the
* 0.512 V row's reset delays, which its slower ramp reaches in steps of 30 to 40 ns, only within 1.5 ns.
  if range_index = 1
    let per_column = 4
  else
    let per_column = 2
  end
  let events = vector(4 * per_column)
  let reset_delays = vector(4)
  let signal_delays = vector(4)
  meas tran bus_az_{$range} find v(bus) at=$&held_az
  let bus_az = bus_az_{$range}
  foreach column 0 1 2 3
    meas tran pixel_az_{$range}_{$column} find v(pixel{$column}) at=$&held_az
    let approach = (v(bus) - bus_az) - (v(pixel{$column}) - pixel_az_{$range}_{$column})
    meas tran reset_crossing_{$range}_{$column} when approach=0 fall=1 from=$&t_reset
    meas tran reset_edge_{$range}_{$column} when v(out{$column})=$half rise=1 from=$&t_reset
    let events[per_column * $column] = reset_crossing_{$range}_{$column}
    let events[per_column * $column + 1] = reset_edge_{$range}_{$column}
    let reset_delays[$column] = (reset_edge_{$range}_{$column} - reset_crossing_{$range}_{$column}) * 1e9
    let delay_ns = reset_delays[$column]
    if range_index = 1
      echo "delay_seg1_col{$column}_ns = $&delay_ns"
      meas tran crossing_{$column} when approach=0 fall=1 from=$&t_signal
      meas tran edge_{$column} when v(out{$column})=$half rise=1 from=$&t_signal
      let events[per_column * $column + 2] = crossing_{$column}
      let events[per_column * $column + 3] = edge_{$column}
      let signal_delays[$column] = (edge_{$column} - crossing_{$column}) * 1e9
      let delay_ns = signal_delays[$column]
      echo "delay_seg2_col{$column}_ns = $&delay_ns"
      meas tran az_out_{$column} find v(out{$column}) at=$&held_out
      let az_out = az_out_{$column}
      echo "az_out_col{$column}_v = $&az_out"
    else
      echo "delay_reset_{$range}_col{$column}_ns = $&delay_ns"
    end
  end
* Spacing of every crossing and output edge from the sampling instants and the knee
  let instants = vector(18)
  let instants[0] = held_az
  let instants[1] = held_rst
  let instants[2] = held_reset_ofs
  let instants[3] = held_signal_ofs
  let instants[4] = reset_a
  let instants[5] = reset_b
  let instants[6] = first_a
  let instants[7] = first_b
  let instants[8] = second_a
  let instants[9] = second_b
  let instants[10] = knee_mid
  let instants[11] = first_early
  let instants[12] = first_late
  let instants[13] = second_early
  let instants[14] = second_late
  let instants[15] = t_back
  let instants[16] = signal_mid
  let instants[17] = held_out
  let spacing = 1
  foreach instant 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let gap = vecmin(abs(events - instants[$instant]))
    if gap < spacing
      let spacing = gap
    end
  end
  let spacing_ns = spacing * 1e9
  echo "crossing_spacing_{$range}_ns = $&spacing_ns"
  if spacing < 100e-9
    echo "Error: a crossing or output edge lies within 100 ns of a sampling instant or the knee"
    quit 1
  end
  let range_index = range_index + 1
end
rusage totalcputime
.endc
.end
