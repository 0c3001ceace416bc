ramp_ratio
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp
.include ../circuits/ramp_core.sp
.include ../circuits/ramp_gen.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/ls_1v8_3v3.sp
.include ../circuits/comparator.sp
.include column_load.sp
.include control_lines.sp

* TIMING
.param start=300n knee=2.86u edge=0.5n

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
iref avdd iref 10u
vreset_level reset_source 0 2.45
xreset_source reset_source vrst 0 sky130_fd_pr__res_high_po w=3 l=1.5 $ about 0.3 kOhm
voffset_level offset_source 0 2.4674
xoffset_source offset_source vofs 0 sky130_fd_pr__res_high_po w=3 l=1.5
vdump_level dump_source 0 1.95
xdump_source dump_source vdmp 0 sky130_fd_pr__res_high_po w=3 l=1.5

* CONTROL LINES
* Bench sources at VLOGIC levels into the shared control lines (1 kOhm of poly, then a level shifter each)
vreset reset_logic 0 pwl(0 {vlogic} 180n {vlogic} {180n + edge} 0)
voffset offset_logic 0 pwl(0 0 200n 0 {200n + edge} {vlogic} {start} {vlogic} {start + edge} 0)
vfirst first_logic 0 pwl(0 0 {start} 0 {start + edge} {vlogic})
vsecond second_logic 0 pwl(0 0 {start} 0 {start + edge} {vlogic})
vthird third_logic 0 pwl(0 0 {knee} 0 {knee + edge} {vlogic})
vfourth fourth_logic 0 pwl(0 0 {knee} 0 {knee + edge} {vlogic})
vaz az_logic 0 pwl(0 {vlogic} 185n {vlogic} {185n + edge} 0)
vaz2 az2_logic 0 pwl(0 {vlogic} 205n {vlogic} {205n + edge} 0)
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
* Four real columns. Auto-zero ends before the ramps, and the pixel side then steps 1.2 V down so
* that no column crosses inside the slope windows: each VRAMP input shows its comparing load.
vpixel pixel_source 0 pwl(0 {vdd - 1.4} 240n {vdd - 1.4} 260n {vdd - 2.6})
xcolumns avdd vlogic bus az az2 vbt pixel_source column_load
* Rest of the row, 10 pF in six plates, and 500 um of bus wire
xrow1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xwire bus 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF

.control
set num_threads=1
* The buffer's tail (XM5) and output PMOS (XM6), each with its own saturation voltage
save v(bus) v(xbuf.tail) @m.xbuf.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] @m.xbuf.xm6.msky130_fd_pr__pfet_g5v0d10v5[vdsat]
save v(iref)
let logic_high = @vvlogic[dc]
set high = "$&logic_high"

* 1.024 V RANGE
* Segment 1 from count 40 to count 226, segment 2 from 40 counts past the knee to 10 before the end
tran 10n 4.78u 0 100n
meas tran first_high find v(bus) at=0.7u
meas tran first_low find v(bus) at=2.56u
meas tran second_high find v(bus) at=3.26u
meas tran second_low find v(bus) at=4.68u
meas tran bus_top find v(bus) at=0.3u
meas tran bus_bottom find v(bus) at=4.78u
meas tran tail_bottom find v(xbuf.tail) at=4.78u
meas tran tail_vdsat find @m.xbuf.xm5.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=4.78u
meas tran output_vdsat find @m.xbuf.xm6.msky130_fd_pr__pfet_g5v0d10v5[vdsat] at=0.3u
let first = (first_high - first_low)/1.86
let second = (second_high - second_low)/1.42
let ratio = second/first
let knee = (second_high - first_high + second*3.26 - first*0.7)/(second - first)
let knee_counts = (knee - 0.3)*100
let knee_bus = first_high - first*(knee - 0.7)
* Each margin is the device's drain-source voltage less its own vdsat at that point
let pair_margin = (tail_bottom - tail_vdsat)*1000
let output_margin = (@vavdd[dc] - bus_top - abs(output_vdsat))*1000
set slope1_1v024 = "$&first"
set slope2_1v024 = "$&second"
set ratio_1v024 = "$&ratio"
set knee_counts_1v024 = "$&knee_counts"
set knee_bus_1v024 = "$&knee_bus"
set bus_top_v = "$&bus_top"
set bus_bottom_v = "$&bus_bottom"
set buffer_pair_margin_mv = "$&pair_margin"
set buffer_output_margin_mv = "$&output_margin"
* The IREF pin at the operating point, the compliance that an IREF source needs
let iref_pin = v(iref)[0]
set iref_pin_v = "$&iref_pin"

* CODE GAIN
* At TRIM 3 against the nominal 0.1 V/us; code 1008 is 256 counts of segment 1 and 188 of segment 2.
* Each trim step scales the slope by 0.06 of its TRIM 3 value.
let gain = 0.1 / first
let full_scale = 1008 / gain
let best_trim = 3
let best_gain = gain
foreach code 0 1 2 4 5 6 7
  let trim_gain = gain / (1 + 0.06 * ($code - 3))
  if abs(trim_gain - 1) < abs(best_gain - 1)
    let best_trim = $code
    let best_gain = trim_gain
  end
end
set code_gain_trim3 = "$&gain"
set full_scale_trim3_mv = "$&full_scale"
set unity_trim = "$&best_trim"
set unity_trim_gain = "$&best_gain"

* 0.512 V RANGE
* Units 2 and 3 join at the knee, units 8 to 15 stay on the dump, VOFS is 8.7 mV above VRST
alter @vsecond[pwl] = [ 0 0 2.86e-6 0 2.8605e-6 $high ]
alter @vfourth[pwl] = [ 0 0 4.78e-6 0 ]
alter voffset_level dc = 2.4587
tran 10n 4.78u 0 100n
meas tran first_high find v(bus) at=0.7u
meas tran first_low find v(bus) at=2.56u
meas tran second_high find v(bus) at=3.26u
meas tran second_low find v(bus) at=4.68u
let first = (first_high - first_low)/1.86
let second = (second_high - second_low)/1.42
let ratio = second/first
let knee = (second_high - first_high + second*3.26 - first*0.7)/(second - first)
let knee_counts = (knee - 0.3)*100
set slope1_0v512 = "$&first"
set slope2_0v512 = "$&second"
set ratio_0v512 = "$&ratio"
set knee_counts_0v512 = "$&knee_counts"

* SLOPE TRIM
* Counts 20 to 70 of segment 1, 1.024 V range, at the lowest and highest codes
alter @vsecond[pwl] = [ 0 0 300e-9 0 300.5e-9 $high ]
alter voffset_level dc = 2.4674
alter vtrim1 dc = 0
alter vtrim0 dc = 0
tran 10n 1.1u 0 100n
meas tran first_high find v(bus) at=0.5u
meas tran first_low find v(bus) at=1.0u
let first = (first_high - first_low)/0.5
set slope1_trim0 = "$&first"
let reach = (1 - first / 0.1) * 100
set trim_reach_low_pct = "$&reach"
alter vtrim2 dc = $high
alter vtrim1 dc = $high
alter vtrim0 dc = $high
tran 10n 1.1u 0 100n
meas tran first_high find v(bus) at=0.5u
meas tran first_low find v(bus) at=1.0u
let first = (first_high - first_low)/0.5
set slope1_trim7 = "$&first"
let reach = (first / 0.1 - 1) * 100
set trim_reach_high_pct = "$&reach"

* FIGURES
echo "ratio_1v024 = $ratio_1v024"
echo "ratio_0v512 = $ratio_0v512"
echo "slope1_1v024 = $slope1_1v024"
echo "slope2_1v024 = $slope2_1v024"
echo "slope1_0v512 = $slope1_0v512"
echo "slope2_0v512 = $slope2_0v512"
echo "slope1_trim0 = $slope1_trim0"
echo "slope1_trim3 = $slope1_1v024"
echo "slope1_trim7 = $slope1_trim7"
* How far TRIM 0 and TRIM 7 reach past the nominal 0.1 V/us, in percent
echo "trim_reach_low_pct = $trim_reach_low_pct"
echo "trim_reach_high_pct = $trim_reach_high_pct"
echo "knee_counts_1v024 = $knee_counts_1v024"
echo "knee_counts_0v512 = $knee_counts_0v512"
echo "knee_bus_1v024 = $knee_bus_1v024"
echo "bus_top_v = $bus_top_v"
echo "bus_bottom_v = $bus_bottom_v"
echo "buffer_pair_margin_mv = $buffer_pair_margin_mv"
echo "buffer_output_margin_mv = $buffer_output_margin_mv"
echo "iref_pin_v = $iref_pin_v"
echo "code_gain_trim3 = $code_gain_trim3"
echo "full_scale_trim3_mv = $full_scale_trim3_mv"
* The TRIM code that brings the code gain nearest 1, and the gain there
echo "unity_trim = $unity_trim"
echo "unity_trim_gain = $unity_trim_gain"
rusage totalcputime
.endc
.end
