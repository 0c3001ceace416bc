comparator auto-zero loops, pair margin and delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/comparator.sp
.include ../circuits/bias_mirror.sp
.include ../circuits/ls_1v8_3v3.sp
.include group_load.sp

* SUPPLIES
Vavdd avdd 0 {vdd}
Vcolumn avdd_column 0 {vdd}
Vlogic vlogic 0 {vlogic}

* BIAS AT TRIM 3
Iref avdd iref 10u
Xbias avdd 0 iref low high high vbn vbnc vbp vbpc vbt bias_mirror
Vhigh high_source 0 {vdd}
XRhigh high_source high 0 sky130_fd_pr__res_high_po_0p35 l=0.8
XRlow 0 low 0 sky130_fd_pr__res_high_po_0p35 l=0.8

* CONTROL LINES
* AZ rises again after the delays are measured, so that the shifter's both edges are timed.
Vaz az_source 0 pwl(0 {vlogic} 180n {vlogic} 180.5n 0 1060n 0 1060.5n {vlogic})
Vaz2 az2_source 0 pwl(0 {vlogic} 200n {vlogic} 200.5n 0)
XRaz az_source az_logic 0 sky130_fd_pr__res_high_po_0p35 l=0.8
XRaz2 az2_source az2_logic 0 sky130_fd_pr__res_high_po_0p35 l=0.8
Xshift_az avdd vlogic 0 az_logic az az_unused ls_1v8_3v3
Xshift_az2 avdd vlogic 0 az2_logic az2 az2_unused ls_1v8_3v3
* Each shifter drives its line as in a group of 24 columns: the DUT, 23 columns' complement inverters,
* dummies and switch gates (group_load's switch_line_input), and 500 um of line wire.
XCWAZ az 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF of AZ wire
XCWAZ2 az2 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 $ 100 fF of AZ2 wire
XAZ1 avdd_column 0 az switch_line_input
XAZ2 avdd_column 0 az switch_line_input
XAZ3 avdd_column 0 az switch_line_input
XAZ4 avdd_column 0 az switch_line_input
XAZ5 avdd_column 0 az switch_line_input
XAZ6 avdd_column 0 az switch_line_input
XAZ7 avdd_column 0 az switch_line_input
XAZ8 avdd_column 0 az switch_line_input
XAZ9 avdd_column 0 az switch_line_input
XAZ10 avdd_column 0 az switch_line_input
XAZ11 avdd_column 0 az switch_line_input
XAZ12 avdd_column 0 az switch_line_input
XAZ13 avdd_column 0 az switch_line_input
XAZ14 avdd_column 0 az switch_line_input
XAZ15 avdd_column 0 az switch_line_input
XAZ16 avdd_column 0 az switch_line_input
XAZ17 avdd_column 0 az switch_line_input
XAZ18 avdd_column 0 az switch_line_input
XAZ19 avdd_column 0 az switch_line_input
XAZ20 avdd_column 0 az switch_line_input
XAZ21 avdd_column 0 az switch_line_input
XAZ22 avdd_column 0 az switch_line_input
XAZ23 avdd_column 0 az switch_line_input
XAZ2_1 avdd_column 0 az2 switch_line_input
XAZ2_2 avdd_column 0 az2 switch_line_input
XAZ2_3 avdd_column 0 az2 switch_line_input
XAZ2_4 avdd_column 0 az2 switch_line_input
XAZ2_5 avdd_column 0 az2 switch_line_input
XAZ2_6 avdd_column 0 az2 switch_line_input
XAZ2_7 avdd_column 0 az2 switch_line_input
XAZ2_8 avdd_column 0 az2 switch_line_input
XAZ2_9 avdd_column 0 az2 switch_line_input
XAZ2_10 avdd_column 0 az2 switch_line_input
XAZ2_11 avdd_column 0 az2 switch_line_input
XAZ2_12 avdd_column 0 az2 switch_line_input
XAZ2_13 avdd_column 0 az2 switch_line_input
XAZ2_14 avdd_column 0 az2 switch_line_input
XAZ2_15 avdd_column 0 az2 switch_line_input
XAZ2_16 avdd_column 0 az2 switch_line_input
XAZ2_17 avdd_column 0 az2 switch_line_input
XAZ2_18 avdd_column 0 az2 switch_line_input
XAZ2_19 avdd_column 0 az2 switch_line_input
XAZ2_20 avdd_column 0 az2 switch_line_input
XAZ2_21 avdd_column 0 az2 switch_line_input
XAZ2_22 avdd_column 0 az2 switch_line_input
XAZ2_23 avdd_column 0 az2 switch_line_input

* TRANSIENT COLUMN
* The pixel sits at its reset level through auto-zero, then steps 1.04 V down to its signal.
Vpix pix_source 0 pwl(0 2.2 600n 2.2 640n 1.16)
XRpix pix_source pix 0 sky130_fd_pr__res_high_po_0p35 l=9 $ pixel source, about 10 k
XCpix1 pix 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ column line, 2 pF
XCpix2 pix 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
* The ramp steps to VOFS and crosses the reset level at 0.1 V/us. It then returns to VOFS,
* runs fast to 30 mV above the full-scale crossing and crosses it at 0.4 V/us.
Vramp ramp_source 0 pwl(0 2.45 220n 2.45 300n 2.466 600n 2.436 680n 2.466 700n 2.466 905n 1.44 1050n 1.382)
XRramp ramp_source ramp sky130_fd_pr__res_generic_po w=1 l=2 $ buffer output, about 100 Ohm
Xdut avdd_column 0 vlogic pix ramp az az2 vbt out comparator
XCout out 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ synchroniser input and wire

* LOOP BREAKS
* Each loop instance holds both switches of its stage open. On each side Lbreak stands in
* for the closed switch path at DC and Cbreak injects the test signal, in antiphase on the
* two sides: these elements are the measurement's loop break. A replica of the switch
* (same size as in the cell, gate at AVSS) after each injection point keeps its on-resistance
* in the loop.
Vpix_dc pix_dc_source 0 2.2
XRpix_dc pix_dc_source pix_dc 0 sky130_fd_pr__res_high_po_0p35 l=9
XCpix_dc1 pix_dc 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCpix_dc2 pix_dc 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
Vramp_dc ramp_dc_source 0 2.45
XRramp_dc ramp_dc_source ramp_dc sky130_fd_pr__res_generic_po w=1 l=2
Vtest test 0 dc 0 ac 1
Vtestb testb 0 dc 0 ac 1 180

* Stage 1, with stage 2 in auto-zero as it is while AZ is high
Xloop1 avdd 0 vlogic pix_dc ramp_dc low high vbt out_loop1 comparator
Lbreak1 xloop1.out1_pix inject1 1e6
Cbreak1 test inject1 1
XSreplica1 inject1 0 xloop1.gate_pix avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Lbreak1b xloop1.out1_ramp inject1b 1e6
Cbreak1b testb inject1b 1
XSreplica1b inject1b 0 xloop1.gate_ramp avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCload1 out_loop1 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* Stage 2, with stage 1 released as in the two counts before AZ2 falls
* Lhold keeps stage 1's gates at their auto-zero level at DC only.
Xloop2 avdd 0 vlogic pix_dc ramp_dc low low vbt out_loop2 comparator
Lhold2 xloop2.out1_pix xloop2.gate_pix 1e6
Lhold2b xloop2.out1_ramp xloop2.gate_ramp 1e6
Lbreak2 xloop2.out2_pix inject2 1e6
Cbreak2 test inject2 1
XSreplica2 inject2 0 xloop2.gate2_pix avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
Lbreak2b xloop2.out2_ramp inject2b 1e6
Cbreak2b testb inject2b 1
XSreplica2b inject2b 0 xloop2.gate2_ramp avdd sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCload2 out_loop2 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.control
set num_threads=1

* LOOP GAINS
ac dec 40 1k 10g
let loop1 = -(v(xloop1.out1_pix)-v(xloop1.out1_ramp))/(v(inject1)-v(inject1b))
let loop2 = -(v(xloop2.out2_pix)-v(xloop2.out2_ramp))/(v(inject2)-v(inject2b))
let gain1 = mag(loop1)
let gain2 = mag(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac ugf_stage1 when gain1=1 fall=1
meas ac ugf_stage2 when gain2=1 fall=1
meas ac phase_stage1 find phase1 at=ugf_stage1
meas ac phase_stage2 find phase2 at=ugf_stage2
let pm_stage1_deg = 180 + phase_stage1
let pm_stage2_deg = 180 + phase_stage2
let phase_margin_deg = min(pm_stage1_deg, pm_stage2_deg)
print phase_margin_deg pm_stage1_deg pm_stage2_deg

* TRANSIENT
* The breaks close, so the loop instances sit still and the step stays short.
alter lhold2 = 1e-9
alter lhold2b = 1e-9
alter lbreak1 = 1e-9
alter lbreak1b = 1e-9
alter lbreak2 = 1e-9
alter lbreak2b = 1e-9
alter cbreak1 = 1e-15
alter cbreak1b = 1e-15
alter cbreak2 = 1e-15
alter cbreak2b = 1e-15
save v(vlogic) v(pix) v(ramp) v(out) v(xdut.tail1) v(az_logic) v(az) v(avdd) i(vcolumn) @m.xdut.xm1tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat]
tran 0.1n 1090n 0 0.5n
meas tran pix_az find v(pix) at=179n
meas tran ramp_az find v(ramp) at=179n
let out_share = v(out)/v(vlogic)
* Crossings count from the levels stored at auto-zero.
let moved = (v(ramp) - ramp_az) - (v(pix) - pix_az)
meas tran cross_seg1 when moved=0 fall=1 from=300n to=600n
meas tran edge_seg1 when out_share=0.5 rise=1 from=300n to=600n
meas tran cross_seg2 when moved=0 fall=1 from=905n to=1045n
meas tran edge_seg2 when out_share=0.5 rise=1 from=905n to=1045n
* Pair margin: the tail's Vds less its own vdsat, at the full-scale crossing
meas tran tail_full find v(xdut.tail1) at=cross_seg2
meas tran vdsat_full find @m.xdut.xm1tail.msky130_fd_pr__nfet_g5v0d10v5[vdsat] at=cross_seg2
meas tran column_current avg i(vcolumn) from=250n to=440n
let delay_seg1_ns = (edge_seg1 - cross_seg1)*1e9
let delay_seg2_ns = (edge_seg2 - cross_seg2)*1e9
let pair_margin_mv = (tail_full - vdsat_full)*1000
let icomp_ua = -column_current*1e6
print pair_margin_mv delay_seg1_ns delay_seg2_ns icomp_ua
* AZ through its shifter into the group's load: each edge's delay from the logic input's half-way point
* to AZ's, and the time to 10 % from AVDD's far rail; a clean edge has settled within a count (10 ns).
let logic_half = v(vlogic)[0]/2
let az_half = v(avdd)[0]/2
let az_low = 0.1*v(avdd)[0]
let az_high = 0.9*v(avdd)[0]
meas tran az_fall trig v(az_logic) val=$&logic_half fall=1 td=170n targ v(az) val=$&az_half fall=1 td=170n
meas tran az_fall_end trig v(az_logic) val=$&logic_half fall=1 td=170n targ v(az) val=$&az_low fall=1 td=170n
meas tran az_rise trig v(az_logic) val=$&logic_half rise=1 td=1050n targ v(az) val=$&az_half rise=1 td=1050n
meas tran az_rise_end trig v(az_logic) val=$&logic_half rise=1 td=1050n targ v(az) val=$&az_high rise=1 td=1050n
let az_fall_delay_ns = az_fall*1e9
let az_rise_delay_ns = az_rise*1e9
let az_fall_settle_ns = az_fall_end*1e9
let az_rise_settle_ns = az_rise_end*1e9
let az_edge_ns = az_fall_settle_ns
if az_rise_settle_ns > az_fall_settle_ns
  let az_edge_ns = az_rise_settle_ns
end
print az_fall_delay_ns az_rise_delay_ns az_fall_settle_ns az_rise_settle_ns az_edge_ns
.endc
.end
