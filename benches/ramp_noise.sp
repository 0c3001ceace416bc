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
.include group_load.sp
.include control_lines.sp

* ROW NOISE AFTER CDS, AN ESTIMATE
* ngspice has no periodic noise analysis, and its devices are silent in a transient, so this is an
* estimate from .noise at fixed states of the row. Digital CDS subtracts the reset crossing from the
* signal crossing, so each noise counts through the transfer of that difference:
* - the bus, sampled at two crossings dT apart: its spectrum weighted by 4 sin^2(pi f dT);
* - each ramp start, the level held on RAMP when OFS opens, 0.72 us apart: the reservoir's noise and the
*   VOFS pin's through the filter, and VRST's share C / (C + C_res) of the level left by RST, weighted
*   the same way with dT = 0.72 us; the two switch openings add kT/C each, taken as kT/C and not from
*   .noise, since the kit's fully-on nfet_g5v0d10v5 reads negative thermal noise;
* - the sinks' current, integrated on C from each ramp's start to its crossing: units 0 to 3 over both
*   windows, units 4 to 15 over segment 2 only, each through the Fourier transform of its windows;
*   VBN's noise is common to all units on, so it counts through the sum of their transconductances.
* Three crossings (0, 1, 2 below): a dark pixel (both crossings 16 counts into their ramps), the knee (the signal
* crossing at 2.56 us) and full scale (2.56 us with four units, then 1.92 us with sixteen).

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
vvlogic vlogic 0 {vlogic}
iref avdd iref 10u
vreset_level reset_source 0 dc 2.45 ac 0
xreset_source reset_source vrst 0 sky130_fd_pr__res_high_po w=3 l=1.5 $ about 0.3 kOhm
voffset_level offset_source 0 dc 2.4674 ac 0
xoffset_source offset_source vofs 0 sky130_fd_pr__res_high_po w=3 l=1.5
vdump_level dump_source 0 1.95
xdump_source dump_source vdmp 0 sky130_fd_pr__res_high_po w=3 l=1.5

* PIN NOISE
* The noise densities that VRST and VOFS may carry (the datasheet's pin limits), white over the band
.param vofs_pin_noise=10n vrst_pin_noise=10n
.csparam vofs_pin_noise={vofs_pin_noise} vrst_pin_noise={vrst_pin_noise} vlogic_level={vlogic}

* CONTROL LINES
* Trim at 3, auto-zero off so each comparator is comparing. Each state of the row sets RST, OFS and four
* groups of units from these sources: units 0 and 1, 2 and 3, 4 to 7, and 8 to 15. The 1.024 V range
* runs units 0 to 3 in segment 1 and all sixteen in segment 2; the 0.512 V range 0 and 1, then 0 to 7.
vlow low_logic 0 0
vhigh high_logic 0 {vlogic}
vrst_line rst_logic 0 0
vofs_line ofs_logic 0 0
vunits01 units01_logic 0 {vlogic}
vunits23 units23_logic 0 {vlogic}
vunits47 units47_logic 0 0
vunits815 units815_logic 0 0
xlines avdd vlogic 0 rst_logic ofs_logic low_logic low_logic
+ units815_logic units815_logic units815_logic units815_logic units815_logic units815_logic
+ units815_logic units815_logic units47_logic units47_logic units47_logic units47_logic
+ units23_logic units23_logic units01_logic units01_logic low_logic high_logic high_logic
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
* The rest of the buffer's group on VBT, AZ and AZ2
xgroup avdd 0 bus az az2 vbt group_load

* MEASUREMENT
* During the ramps RAMP is held at a level of the segment through a noiseless 1 mOhm, and a noiseless
* transresistance of 1 MOhm reads the sinks' current, so 1 uV/rtHz of sense is 1 pA/rtHz. For the
* states where RST closes, the holding resistor is raised to 1e15 Ohm and RAMP floats on its switch.
* iprobe injects into VBN for the units' transconductance from VBN; it is off in the noise runs.
vmiddle middle 0 dc 2.34 ac 1
rhold hold middle r=1e-3 noisy=0
vsense ramp hold 0
hsense sense 0 vsense 1meg
iprobe 0 vbn dc 0 ac 0
* Two more probes measure the capacitance of RAMP and of the VOFS reservoir from their admittance,
* C = Im(1/Z) / w at 1 MHz, in the states where each node hangs on resistors alone.
iramp 0 ramp dc 0 ac 0
ireservoir 0 xgen.xcore.reservoir dc 0 ac 0
* Column 0's comparator holds the gate levels that auto-zero left: 10 GOhm from each gate to its stage-1
* output, noiseless, sets them in DC as auto-zero did (against rshunt's 1 TOhm) and is open above 100 Hz.
* ipixel and ibus probe the gains from the column line and from the bus to that output.
rgate_pix xcolumns.xcolumn0.gate_pix xcolumns.xcolumn0.out1_pix r=1e10 noisy=0
rgate_ramp xcolumns.xcolumn0.gate_ramp xcolumns.xcolumn0.out1_ramp r=1e10 noisy=0
ipixel 0 xcolumns.pixel dc 0 ac 0
ibus 0 bus dc 0 ac 0
* With auto-zero off the other comparators' gates float in DC, and the operating point fell back to a transient
* one that left VBN unsettled; 1 TOhm from each node to ground gives them a DC level and moves no
* current that matters (sense_current_ua reads the sinks' 1 uA)
.option rshunt=1e12

.control
set num_threads=1
* Before the first analysis these go to the constants' plot, which every later plot can read
let temperature_k = $temp + 273.15
let starts = 0.72e-6
let reset_cross = 0.16e-6
let knee_time = 2.56e-6

* RESISTOR CHECK
* The dump source resistor carries the 12 dumped units, so its value comes from the operating point,
* and its noise must read 4kTR at 1 MHz
op
let sense_current_ua = -i(vsense)*1e6
set sense_current_ua = "$&sense_current_ua"
let resistance = (v(dump_source) - v(vdmp))/(-i(vdump_level))
set poly_resistance_ohm = "$&resistance"
noise v(vdmp) vmiddle dec 10 1meg 10meg
setplot previous
let poly_noise_ratio = onoise_spectrum[0]/sqrt(4*const.boltz*const.temperature_k*$poly_resistance_ohm)
set poly_noise_ratio = "$&poly_noise_ratio"

* STATE 1: SEGMENT 1, FOUR UNITS ON, RAMP HELD AT 2.34 V
* The sinks' current, VBN, the bus and the reservoir; each noise run names its spectrum's plot
noise v(sense) vmiddle dec 20 1k 1g
setplot previous
set sense_1v024_first_plot = $curplot
noise v(vbn) vmiddle dec 20 1k 1g
setplot previous
set vbn_plot = $curplot
noise v(bus) vmiddle dec 20 1k 1g
setplot previous
set bus1_plot = $curplot
noise v(xgen.xcore.reservoir) vmiddle dec 20 1k 1g
setplot previous
set reservoir_plot = $curplot
* Then VBN to the sinks' current, the VOFS pin to the reservoir and the reservoir's capacitance;
* each ac run leaves its gain
alter vmiddle acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let gain = mag(v(sense))/1meg/mag(v(vbn))
set vbn4_plot = $curplot
alter iprobe acmag = 0
alter voffset_level acmag = 1
ac dec 20 1k 1g
let gain = mag(v(xgen.xcore.reservoir))
set pin_plot = $curplot
alter voffset_level acmag = 0
alter ireservoir acmag = 1
ac lin 1 1meg 1meg
let reservoir_capacitance = imag(1/v(xgen.xcore.reservoir))/(2*pi*1meg)
set reservoir_pf = "$&reservoir_capacitance"
alter ireservoir acmag = 0
* Column 0's stage-1 output, the column line, and the gains from the column line and the bus to it
alter vmiddle acmag = 1
noise v(xcolumns.xcolumn0.out1_pix, xcolumns.xcolumn0.out1_ramp) vmiddle dec 20 1k 1g
setplot previous
set column_plot = $curplot
noise v(xcolumns.pixel) vmiddle dec 20 1k 1g
setplot previous
set pixel_plot = $curplot
alter vmiddle acmag = 0
alter ipixel acmag = 1
ac dec 20 1k 1g
let gain = mag(v(xcolumns.xcolumn0.out1_pix) - v(xcolumns.xcolumn0.out1_ramp))/mag(v(xcolumns.pixel))
set pixel_gain_plot = $curplot
alter ipixel acmag = 0
alter ibus acmag = 1
ac dec 20 1k 1g
let gain = mag(v(xcolumns.xcolumn0.out1_pix) - v(xcolumns.xcolumn0.out1_ramp))/mag(v(bus))
set bus_gain_plot = $curplot
alter ibus acmag = 0

* STATE 2: SEGMENT 2, SIXTEEN UNITS ON, RAMP HELD AT 1.8 V
* The sinks' current and the bus, then VBN to the sinks' current
alter vmiddle acmag = 1
alter vmiddle dc = 1.8
alter vunits47 dc = $&vlogic_level
alter vunits815 dc = $&vlogic_level
op
let seg2_current_ua = -i(vsense)*1e6
set seg2_current_ua = "$&seg2_current_ua"
noise v(sense) vmiddle dec 20 1k 1g
setplot previous
set sense_1v024_second_plot = $curplot
noise v(bus) vmiddle dec 20 1k 1g
setplot previous
set bus2_plot = $curplot
alter vmiddle acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let gain = mag(v(sense))/1meg/mag(v(vbn))
set vbn16_plot = $curplot
alter iprobe acmag = 0

* STATE 3: RST CLOSED, UNITS OFF, RAMP ON ITS SWITCH
* RAMP with the reset switch and VRST's source, then the VRST pin to RAMP and RAMP's capacitance
alter vunits01 dc = 0
alter vunits23 dc = 0
alter vunits47 dc = 0
alter vunits815 dc = 0
alter vrst_line dc = $&vlogic_level
alter rhold r = 1e15
alter vmiddle dc = 2.45
alter vreset_level acmag = 1
op
noise v(ramp) vreset_level dec 20 1k 1g
setplot previous
set reset_noise_plot = $curplot
ac dec 20 1k 1g
let gain = mag(v(ramp))
set reset_plot = $curplot
alter vreset_level acmag = 0
alter iramp acmag = 1
ac lin 1 1meg 1meg
let ramp_capacitance = imag(1/v(ramp))/(2*pi*1meg)
set ramp_pf = "$&ramp_capacitance"
alter iramp acmag = 0

* STATE 4: THE 0.512 V RANGE, SEGMENT 1 (UNITS 0 AND 1) AT 2.40 V, THEN SEGMENT 2 (UNITS 0 TO 7) AT 2.1 V
* The sinks' current in each segment, each followed by VBN to the sinks' current
alter vrst_line dc = 0
alter rhold r = 1e-3
alter vmiddle dc = 2.40
alter vmiddle acmag = 1
alter vunits01 dc = $&vlogic_level
op
let range2_seg1_current_ua = -i(vsense)*1e6
set range2_seg1_current_ua = "$&range2_seg1_current_ua"
noise v(sense) vmiddle dec 20 1k 1g
setplot previous
set sense_0v512_first_plot = $curplot
alter vmiddle acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let gain = mag(v(sense))/1meg/mag(v(vbn))
set vbn2_plot = $curplot
alter iprobe acmag = 0
alter vmiddle acmag = 1
alter vmiddle dc = 2.1
alter vunits23 dc = $&vlogic_level
alter vunits47 dc = $&vlogic_level
op
let range2_seg2_current_ua = -i(vsense)*1e6
set range2_seg2_current_ua = "$&range2_seg2_current_ua"
noise v(sense) vmiddle dec 20 1k 1g
setplot previous
set sense_0v512_second_plot = $curplot
alter vmiddle acmag = 0
alter iprobe acmag = 1
ac dec 20 1k 1g
let gain = mag(v(sense))/1meg/mag(v(vbn))
set vbn8_plot = $curplot

* SPECTRA
* Every vector below lies on the first noise run's frequency grid, which every later run repeats.
setplot $sense_1v024_first_plot
let f = frequency
let omega = 2*pi*f
let vbn_power = {$vbn_plot}.onoise_spectrum^2
let bus1 = {$bus1_plot}.onoise_spectrum^2
let reservoir_power = {$reservoir_plot}.onoise_spectrum^2
let pin_gain = {$pin_plot}.gain
let bus2 = {$bus2_plot}.onoise_spectrum^2
let reset_power = {$reset_noise_plot}.onoise_spectrum^2
let reset_gain = {$reset_plot}.gain
* The sinks' current with the first and the second segment's units on, for each range
let sense_1v024_first = ({$sense_1v024_first_plot}.onoise_spectrum/1meg)^2
let sense_1v024_second = ({$sense_1v024_second_plot}.onoise_spectrum/1meg)^2
let sense_0v512_first = ({$sense_0v512_first_plot}.onoise_spectrum/1meg)^2
let sense_0v512_second = ({$sense_0v512_second_plot}.onoise_spectrum/1meg)^2
let gm_1v024_first = {$vbn4_plot}.gain
let gm_1v024_second = {$vbn16_plot}.gain
let gm_0v512_first = {$vbn2_plot}.gain
let gm_0v512_second = {$vbn8_plot}.gain
let lsb_1v024 = 1e-3
let lsb_0v512 = 0.5e-3
let vbn_gm4_ua_per_v = gm_1v024_first[0]*1e6
let vbn_gm16_ua_per_v = gm_1v024_second[0]*1e6

* THE STARTS, COMMON TO ALL THREE CROSSINGS
let capacitance = $ramp_pf
let reservoir_capacitance = $reservoir_pf
let ramp_pf = capacitance*1e12
let reservoir_pf = reservoir_capacitance*1e12
let start_weight = 4*sin(pi*f*starts)^2
let vofs_power = integ((reservoir_power + (vofs_pin_noise*pin_gain)^2)*start_weight)
let vofs_uv = sqrt(vofs_power[length(vofs_power) - 1])*1e6
let vrst_share = capacitance/(capacitance + reservoir_capacitance)
let vrst_power = integ((reset_power + (vrst_pin_noise*reset_gain)^2)*start_weight)
let vrst_uv = vrst_share*sqrt(vrst_power[length(vrst_power) - 1])*1e6
let ktc_uv = sqrt(2*const.boltz*const.temperature_k/capacitance)*1e6

* THE CROSSINGS
* The Fourier transform of a window [a, b] is ((sin wb - sin wa) + j (cos wb - cos wa)) / w.
* Segment 1's units run over the reset window [0, reset_cross] and the signal window [starts, starts + T];
* the units that join at the knee over [starts + knee_time, starts + T] once T passes it (three quarters
* of segment 2's units). The units' own noise is their current's less VBN's share through their
* transconductance; VBN's share is common to all units on.
let signal_times = vector(3)
let signal_times[0] = reset_cross
let signal_times[1] = knee_time
let signal_times[2] = knee_time + 1.92e-6
let noise_uv = 0
foreach range 1v024 0v512
  let own_first = sense_{$range}_first - gm_{$range}_first^2*vbn_power
  let own_first = own_first*(own_first gt 0)
  let own_second = sense_{$range}_second - gm_{$range}_second^2*vbn_power
  let own_second = own_second*(own_second gt 0)
  let totals = vector(3)
  let buffers = vector(3)
  let sinks = vector(3)
  let biases = vector(3)
  foreach crossing 0 1 2
    let signal_time = signal_times[$crossing]
    let gap = starts + signal_time - reset_cross
    let sig_end = starts + signal_time
    let a_re = (sin(omega*sig_end) - sin(omega*starts) - sin(omega*reset_cross))/omega
    let a_im = (cos(omega*sig_end) - cos(omega*starts) - cos(omega*reset_cross) + 1)/omega
    let second = signal_time gt knee_time
    let b_re = second*(sin(omega*sig_end) - sin(omega*(starts + knee_time)))/omega
    let b_im = second*(cos(omega*sig_end) - cos(omega*(starts + knee_time)))/omega
    let own_power = integ((own_first*(a_re^2 + a_im^2) + 0.75*own_second*(b_re^2 + b_im^2))/capacitance^2)
    let sinks[$crossing] = sqrt(own_power[length(own_power) - 1])*1e6
    let common_re = gm_{$range}_first*a_re + (gm_{$range}_second - gm_{$range}_first)*b_re
    let common_im = gm_{$range}_first*a_im + (gm_{$range}_second - gm_{$range}_first)*b_im
    let bias_power = integ(vbn_power*(common_re^2 + common_im^2)/capacitance^2)
    let biases[$crossing] = sqrt(bias_power[length(bias_power) - 1])*1e6
    let bus = bus1*(1 - second/2) + bus2*second/2
    let buffer_power = integ(bus*4*sin(pi*f*gap)^2)
    let buffers[$crossing] = sqrt(buffer_power[length(buffer_power) - 1])*1e6
    let totals[$crossing] = sqrt(ktc_uv^2 + vofs_uv^2 + vrst_uv^2 + buffers[$crossing]^2 + sinks[$crossing]^2 + biases[$crossing]^2)
  end
  let worst = vecmax(totals)
  if worst gt noise_uv
    let noise_uv = worst
  end
  let lsb_uv = lsb_{$range}*1e6
  let noise_dark = totals[0]
  let noise_knee = totals[1]
  let noise_full = totals[2]
  let noise_dark_lsb = noise_dark/lsb_uv
  let noise_full_lsb = noise_full/lsb_uv
  let sinks_dark = sinks[0]
  let sinks_knee = sinks[1]
  let sinks_full = sinks[2]
  let bias_dark = biases[0]
  let bias_knee = biases[1]
  let bias_full = biases[2]
  echo "noise_dark_uv_{$range} = $&noise_dark"
  echo "noise_knee_uv_{$range} = $&noise_knee"
  echo "noise_full_uv_{$range} = $&noise_full"
  echo "noise_dark_lsb_{$range} = $&noise_dark_lsb"
  echo "noise_full_lsb_{$range} = $&noise_full_lsb"
  echo "sinks_dark_uv_{$range} = $&sinks_dark"
  echo "sinks_knee_uv_{$range} = $&sinks_knee"
  echo "sinks_full_uv_{$range} = $&sinks_full"
  echo "bias_dark_uv_{$range} = $&bias_dark"
  echo "bias_knee_uv_{$range} = $&bias_knee"
  echo "bias_full_uv_{$range} = $&bias_full"
end
* COLUMN NOISE
* Column 0's comparator alone, referred to its column line: its stage-1 output noise less the shares of the
* bus and of the column line, over the in-band gain from the column line (at 100 kHz, so stage 1's own
* bandwidth limits the noise that moves its crossing); then through CDS at a dark pixel.
let column_out = {$column_plot}.onoise_spectrum^2
let pixel_power = {$pixel_plot}.onoise_spectrum^2
let pixel_gain = {$pixel_gain_plot}.gain
let bus_gain = {$bus_gain_plot}.gain
let comparator_in = (column_out - bus_gain^2*bus1 - pixel_gain^2*pixel_power)/pixel_gain[40]^2
let column_gain = pixel_gain[40]
let comparator_in = comparator_in*(comparator_in gt 0)
let column_power = integ(comparator_in*4*sin(pi*f*starts)^2)
let column_uv = sqrt(column_power[length(column_power) - 1])*1e6
let column_density = sqrt(comparator_in[40])*1e9
let buffer_dark = buffers[0]
let buffer_knee = buffers[1]
let buffer_full = buffers[2]

* The bus alone, unweighted over the band, for comparison with a single sample
let single = integ(bus1)
let buffer_single_uv = sqrt(single[length(single) - 1])*1e6

* FIGURES
* The row's figure is the worst crossing of either range; the ranges' lines are printed above.
echo "noise_uv = $&noise_uv"
echo "ktc_uv = $&ktc_uv"
echo "vofs_uv = $&vofs_uv"
echo "vrst_uv = $&vrst_uv"
echo "vrst_share = $&vrst_share"
echo "ramp_pf = $&ramp_pf"
echo "reservoir_pf = $&reservoir_pf"
echo "buffer_dark_uv = $&buffer_dark"
echo "buffer_knee_uv = $&buffer_knee"
echo "buffer_full_uv = $&buffer_full"
echo "buffer_single_uv = $&buffer_single_uv"
echo "column_noise_uv = $&column_uv"
echo "column_density_nv_100khz = $&column_density"
echo "column_gain = $&column_gain"
echo "vbn_gm4_ua_per_v = $&vbn_gm4_ua_per_v"
echo "vbn_gm16_ua_per_v = $&vbn_gm16_ua_per_v"
echo "sense_current_ua = $sense_current_ua"
echo "seg2_current_ua = $seg2_current_ua"
echo "range2_seg1_current_ua = $range2_seg1_current_ua"
echo "range2_seg2_current_ua = $range2_seg2_current_ua"
echo "poly_noise_ratio = $poly_noise_ratio"
echo "poly_resistance_ohm = $poly_resistance_ohm"
.endc
.end
