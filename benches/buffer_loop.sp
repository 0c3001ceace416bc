buffer_loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/comparator.sp
.include column_load.sp
.include group_load.sp
.include ../circuits/ls_1v8_3v3.sp

* SUPPLIES
vavdd avdd 0 {vdd}
vbuffer avdd_buffer 0 {vdd}
vlogic vlogic 0 {vlogic}

* BIAS
* TRIM = 3 (TRIM1 and TRIM0 high) is the untrimmed setting.
iref avdd iref 10u
xbias avdd 0 iref 0 avdd avdd vbn vbnc vbp vbpc vbt bias_mirror

* INPUT
vramp source 0 dc 1.95 ac 1 pwl(0 1.43 20n 1.43 21n 2.45 400n 2.45)
xsource source in 0 sky130_fd_pr__res_high_po w=1 l=3 $ about 1.3 kOhm, the reset switch and source

xdut avdd_buffer 0 vbp vbn in out ramp_buffer

* LOAD
* Four real columns in auto-zero, where each VRAMP input shows its whole input capacitor (about 0.5 pF)
* and the bus climbs back between rows. The pixel side sits at a reset level.
vazline az_source 0 {vlogic}
xraz az_source az_in sky130_fd_pr__res_generic_po w=1 l=21
xlsaz avdd vlogic 0 az_in az az_b ls_1v8_3v3
vpixel pixel_source 0 {vdd - 1.4}
xcolumns avdd vlogic out az az vbt pixel_source column_load
* The rest of the group: its tails' pull from the bus to VBT, and its 40 switch-line inputs on AZ
xgroup avdd 0 out az az vbt group_load
xrow1 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87 $ 10 pF row load, six plates
xrow2 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xrow3 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xrow4 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xrow5 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xrow6 out 0 sky130_fd_pr__cap_mim_m3_1 w=28.87 l=28.87
xwire out 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 500 um of bus at 0.2 fF/um

.control
set num_threads=1
save in out avdd xdut.tail xdut.stage1 vbuffer#branch

* LOOP GAIN
* OUT meets the inverting input inside the cell, so the loop cannot be broken outside it. With
* unity feedback the loop gain follows exactly from the closed loop, T = H / (1 - H), H = v(out)/v(in).
foreach level 1.43 1.95 2.47
  alter vramp dc = $level
  op
  if $level = 1.43
    set tail_bottom = "$&v(xdut.tail)"
  end
  if $level = 1.95
    let current = -i(vbuffer)*1e6
    set ibuf = "$&current"
  end
  if $level = 2.47
    let vsd = v(avdd) - v(out)
    let vds = v(xdut.stage1) - v(xdut.tail)
    set out_vsd_top = "$&vsd"
    set pair_vds_top = "$&vds"
  end
  ac dec 40 10k 1g
  let loop = v(out)/(v(in) - v(out))
  let loop_db = db(loop)
  let loop_phase = 180/pi*cph(loop)
  meas ac crossing when loop_db=0 fall=1
  meas ac phase_at_crossing find loop_phase when loop_db=0 fall=1
  meas ac low_frequency find loop_db at=10k
  let margin = 180 + phase_at_crossing
  let frequency = crossing/1e6
  set pm_$level = "$&margin"
  set ugf_$level = "$&frequency"
  set gain_$level = "$&low_frequency"
end

* BUS RETURN
* Timed against the settled bus, so the follower's static offset, which CDS removes, does not count.
tran 0.1n 400n
let settled = v(out)[length(v(out)) - 1]
let error = abs(v(out) - settled)
meas tran returned when error=1m cross=last
let return_ns = returned*1e9 - 20

* FIGURES
let margins = vector(3)
let margins[0] = $pm_1.43
let margins[1] = $pm_1.95
let margins[2] = $pm_2.47
let frequencies = vector(3)
let frequencies[0] = $ugf_1.43
let frequencies[1] = $ugf_1.95
let frequencies[2] = $ugf_2.47
let gains = vector(3)
let gains[0] = $gain_1.43
let gains[1] = $gain_1.95
let gains[2] = $gain_2.47
let phase_margin_deg = vecmin(margins)
let dc_gain_db = vecmin(gains)
let ugf_mhz = vecmin(frequencies)
let tau_ns = 1e3/(2*pi*ugf_mhz)
echo "phase_margin_deg = $&phase_margin_deg"
echo "pm_bottom_deg = $pm_1.43"
echo "pm_middle_deg = $pm_1.95"
echo "pm_top_deg = $pm_2.47"
echo "ugf_mhz = $&ugf_mhz"
echo "tau_ns = $&tau_ns"
echo "dc_gain_db = $&dc_gain_db"
echo "return_ns = $&return_ns"
echo "ibuf_ua = $ibuf"
echo "tail_bottom_v = $tail_bottom"
echo "pair_vds_top_v = $pair_vds_top"
echo "out_vsd_top_v = $out_vsd_top"
.endc
.end
