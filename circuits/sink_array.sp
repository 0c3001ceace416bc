.subckt sink_unit AVDD AVSS VBN VBNC RAMP DUMP EN
* SINK
* Seven equal devices in series act as one of W 9.2 um and L 132 um, for a Vdsat near 0.25 V at
* 250 nA with 1220 um^2 of gate. One device can be at most L 20 um in the kit's model bins.
XM1 stack1 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ one seventh of the sink, W 9.2 L 18.9
XM2 stack2 VBN stack1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape
XM3 stack3 VBN stack2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape
XM4 stack4 VBN stack3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape
XM5 stack5 VBN stack4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape
XM6 stack6 VBN stack5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape
XM7 sink VBN stack6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98 $ same shape

* STEERING
XMR ramp_leg EN sink AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to RAMP, about 1 mV drop
XMD dump_leg en_bar sink AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ to DUMP, twin of XMR
* The cascodes sit above the switches, so RAMP sees the same drains whichever way a unit is steered.
XMC RAMP VBNC ramp_leg AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ RAMP cascode
XME DUMP VBNC dump_leg AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ DUMP cascode, twin of XMC
XMP en_bar EN AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN en_bar EN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
.ends sink_unit

.subckt sink_array AVDD AVSS VBN VBNC RAMP DUMP EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0
XU0 AVDD AVSS VBN VBNC RAMP DUMP EN0 sink_unit
XU1 AVDD AVSS VBN VBNC RAMP DUMP EN1 sink_unit
XU2 AVDD AVSS VBN VBNC RAMP DUMP EN2 sink_unit
XU3 AVDD AVSS VBN VBNC RAMP DUMP EN3 sink_unit
XU4 AVDD AVSS VBN VBNC RAMP DUMP EN4 sink_unit
XU5 AVDD AVSS VBN VBNC RAMP DUMP EN5 sink_unit
XU6 AVDD AVSS VBN VBNC RAMP DUMP EN6 sink_unit
XU7 AVDD AVSS VBN VBNC RAMP DUMP EN7 sink_unit
XU8 AVDD AVSS VBN VBNC RAMP DUMP EN8 sink_unit
XU9 AVDD AVSS VBN VBNC RAMP DUMP EN9 sink_unit
XU10 AVDD AVSS VBN VBNC RAMP DUMP EN10 sink_unit
XU11 AVDD AVSS VBN VBNC RAMP DUMP EN11 sink_unit
XU12 AVDD AVSS VBN VBNC RAMP DUMP EN12 sink_unit
XU13 AVDD AVSS VBN VBNC RAMP DUMP EN13 sink_unit
XU14 AVDD AVSS VBN VBNC RAMP DUMP EN14 sink_unit
XU15 AVDD AVSS VBN VBNC RAMP DUMP EN15 sink_unit
.ends sink_array
