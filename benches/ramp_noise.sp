ramp_noise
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

* An estimate: ngspice has no periodic noise analysis, so .noise runs at one point of
* segment 1 and the control section adds the parts. The sinks' current noise is
* integrated on 10 pF over the 256 counts of segment 1, the buffer's output noise is
* taken over the band, and two resets of 10 pF add kT/C each.

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
iref avdd iref 10u
vreset_level reset_source 0 2.45
xreset_source reset_source vrst 0 sky130_fd_pr__res_high_po w=3 l=1.5 $ about 0.3 kOhm
voffset_level offset_source 0 2.466
xoffset_source offset_source vofs 0 sky130_fd_pr__res_high_po w=3 l=1.5
vdump_level dump_source 0 1.95
xdump_source dump_source vdmp 0 sky130_fd_pr__res_high_po w=3 l=1.5

* CONTROL LINES
* Segment 1 of the 1.024 V range: units 0 to 3 on the ramp, trim at 3, reset and offset switches open,
* auto-zero off, so each comparator is comparing
vlow low_logic 0 0
vhigh high_logic 0 {vlogic}
xlines avdd vlogic 0 low_logic low_logic low_logic low_logic
+ low_logic low_logic low_logic low_logic low_logic low_logic low_logic low_logic
+ low_logic low_logic low_logic low_logic high_logic high_logic high_logic high_logic
+ low_logic high_logic high_logic
+ rst ofs az az2 en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 trim2 trim1 trim0
+ control_lines

* RAMP GENERATOR AND BUFFER
xgen avdd 0 iref vrst vofs vdmp trim2 trim1 trim0 rst ofs en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 ramp vbn vbp vbt ramp_gen
xbuf avdd 0 vbp vbn ramp bus ramp_buffer

* BUS LOAD
* Four real columns, comparing: auto-zero is off, so each VRAMP input shows its comparing load.
vpixel pixel_source 0 {vdd - 2.6}
xcolumns avdd vlogic bus az az2 vbt pixel_source column_load
* Rest of the row, 10 pF in six plates, and 500 um of bus wire
xrow1 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow2 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow3 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow4 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow5 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xrow6 bus 0 sky130_fd_pr__cap_mim_m3_1 w=28.72 l=28.72
xwire bus 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF

* OPERATING POINT
* The ramp is held at the middle of segment 1, and a noiseless transresistance of
* 1 MOhm reads the sinks' current, so 1 uV/rtHz of sense is 1 pA/rtHz
vmiddle middle 0 dc 2.34 ac 1
vsense ramp middle 0
hsense sense 0 vsense 1meg
* With auto-zero off the comparator gates float in DC, and the operating point fell back to a transient
* one that left VBN unsettled; 1 TOhm from each node to ground gives them a DC level and moves no
* current that matters (sense_current_ua reads the sinks' 1 uA)
.option rshunt=1e12

.control
set num_threads=1
let kelvin = $temp + 273.15
let boltzmann = 1.380649e-23
let capacitance = 10e-12
let period = 2.56e-6

* RESISTOR CHECK
* The dump source resistor carries the 12 dumped units, so its value comes from the
* operating point, and its noise must read 4kTR at 1 MHz
op
let sense_current_ua = -i(vsense)*1e6
set sense_current_ua = "$&sense_current_ua"
let resistance = (v(dump_source) - v(vdmp))/(-i(vdump_level))
set poly_resistance_ohm = "$&resistance"
noise v(vdmp) vmiddle dec 10 1meg 10meg
setplot noise1
let poly_noise_ratio = onoise_spectrum[0]/sqrt(4*const.boltzmann*const.kelvin*$poly_resistance_ohm)
set poly_noise_ratio = "$&poly_noise_ratio"

* SINK CURRENT NOISE
* The integration over the segment weights the current noise by (sin(x)/x)^2 (T/C)^2,
* x = pi f T, averaged to 1/(2 x^2) above x = pi where the grid is too coarse for the ripple
noise v(sense) vmiddle dec 20 1k 1g
setplot noise3
let current = onoise_spectrum/1meg
let x = pi*frequency*const.period
let inside = x lt pi
let weight = (const.period/const.capacitance)^2*(inside*sin(x)^2/x^2 + (1 - inside)*0.5/x^2)
let variance = integ(current^2*weight)
let sink_uv = sqrt(variance[length(variance) - 1])*1e6
let lowest = vecmin(onoise_spectrum)
set sink_uv = "$&sink_uv"
set sense_min = "$&lowest"

* BUFFER OUTPUT NOISE
noise v(bus) vmiddle dec 20 1k 1g
setplot noise5
let power = integ(onoise_spectrum^2)
let buffer_uv = sqrt(power[length(power) - 1])*1e6
set buffer_uv = "$&buffer_uv"

* TWO RESETS
let ktc_uv = sqrt(2*const.boltzmann*const.kelvin/const.capacitance)*1e6
let noise_uv = sqrt($sink_uv^2 + $buffer_uv^2 + ktc_uv^2)

* FIGURES
echo "noise_uv = $&noise_uv"
echo "sink_uv = $sink_uv"
echo "buffer_uv = $buffer_uv"
echo "ktc_uv = $&ktc_uv"
echo "sense_current_ua = $sense_current_ua"
echo "poly_noise_ratio = $poly_noise_ratio"
echo "poly_resistance_ohm = $poly_resistance_ohm"
.endc
.end
