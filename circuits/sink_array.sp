.subckt sink_array AVDD AVSS VBN VBNC RAMP DUMP EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0

* Each sink keeps the W/L that VBN is defined for, so its Vdsat stays near 0.1 V. Matching
* comes from area instead (0.42 % sigma for 590 um^2), because a Vdsat near 0.25 V would need
* a gate voltage of its own. The cascodes sit on the RAMP and DUMP side of the steering
* switches, so RAMP sees the same drains whichever way a unit is steered.

* UNIT 0
XMA0 stack0 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB0 sink0 VBN stack0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR0 ramp_leg0 EN0 sink0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD0 dump_leg0 dump0 sink0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC0 RAMP VBNC ramp_leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME0 DUMP VBNC dump_leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP0 dump0 EN0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN0 dump0 EN0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 1
XMA1 stack1 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB1 sink1 VBN stack1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR1 ramp_leg1 EN1 sink1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD1 dump_leg1 dump1 sink1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC1 RAMP VBNC ramp_leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME1 DUMP VBNC dump_leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP1 dump1 EN1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN1 dump1 EN1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 2
XMA2 stack2 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB2 sink2 VBN stack2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR2 ramp_leg2 EN2 sink2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD2 dump_leg2 dump2 sink2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC2 RAMP VBNC ramp_leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME2 DUMP VBNC dump_leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP2 dump2 EN2 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN2 dump2 EN2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 3
XMA3 stack3 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB3 sink3 VBN stack3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR3 ramp_leg3 EN3 sink3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD3 dump_leg3 dump3 sink3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC3 RAMP VBNC ramp_leg3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME3 DUMP VBNC dump_leg3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP3 dump3 EN3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN3 dump3 EN3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 4
XMA4 stack4 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB4 sink4 VBN stack4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR4 ramp_leg4 EN4 sink4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD4 dump_leg4 dump4 sink4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC4 RAMP VBNC ramp_leg4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME4 DUMP VBNC dump_leg4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP4 dump4 EN4 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN4 dump4 EN4 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 5
XMA5 stack5 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB5 sink5 VBN stack5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR5 ramp_leg5 EN5 sink5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD5 dump_leg5 dump5 sink5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC5 RAMP VBNC ramp_leg5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME5 DUMP VBNC dump_leg5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP5 dump5 EN5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN5 dump5 EN5 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 6
XMA6 stack6 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB6 sink6 VBN stack6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR6 ramp_leg6 EN6 sink6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD6 dump_leg6 dump6 sink6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC6 RAMP VBNC ramp_leg6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME6 DUMP VBNC dump_leg6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP6 dump6 EN6 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN6 dump6 EN6 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 7
XMA7 stack7 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB7 sink7 VBN stack7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR7 ramp_leg7 EN7 sink7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD7 dump_leg7 dump7 sink7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC7 RAMP VBNC ramp_leg7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME7 DUMP VBNC dump_leg7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP7 dump7 EN7 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN7 dump7 EN7 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 8
XMA8 stack8 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB8 sink8 VBN stack8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR8 ramp_leg8 EN8 sink8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD8 dump_leg8 dump8 sink8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC8 RAMP VBNC ramp_leg8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME8 DUMP VBNC dump_leg8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP8 dump8 EN8 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN8 dump8 EN8 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 9
XMA9 stack9 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB9 sink9 VBN stack9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR9 ramp_leg9 EN9 sink9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD9 dump_leg9 dump9 sink9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC9 RAMP VBNC ramp_leg9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME9 DUMP VBNC dump_leg9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP9 dump9 EN9 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN9 dump9 EN9 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 10
XMA10 stack10 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB10 sink10 VBN stack10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR10 ramp_leg10 EN10 sink10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD10 dump_leg10 dump10 sink10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC10 RAMP VBNC ramp_leg10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME10 DUMP VBNC dump_leg10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP10 dump10 EN10 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN10 dump10 EN10 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 11
XMA11 stack11 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB11 sink11 VBN stack11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR11 ramp_leg11 EN11 sink11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD11 dump_leg11 dump11 sink11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC11 RAMP VBNC ramp_leg11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME11 DUMP VBNC dump_leg11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP11 dump11 EN11 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN11 dump11 EN11 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 12
XMA12 stack12 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB12 sink12 VBN stack12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR12 ramp_leg12 EN12 sink12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD12 dump_leg12 dump12 sink12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC12 RAMP VBNC ramp_leg12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME12 DUMP VBNC dump_leg12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP12 dump12 EN12 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN12 dump12 EN12 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 13
XMA13 stack13 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB13 sink13 VBN stack13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR13 ramp_leg13 EN13 sink13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD13 dump_leg13 dump13 sink13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC13 RAMP VBNC ramp_leg13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME13 DUMP VBNC dump_leg13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP13 dump13 EN13 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN13 dump13 EN13 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 14
XMA14 stack14 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB14 sink14 VBN stack14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR14 ramp_leg14 EN14 sink14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD14 dump_leg14 dump14 sink14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC14 RAMP VBNC ramp_leg14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME14 DUMP VBNC dump_leg14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP14 dump14 EN14 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN14 dump14 EN14 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 15
XMA15 stack15 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ lower half, two in series keep VBN's W/L with 590 um^2 of gate
XMB15 sink15 VBN stack15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=14.75 l=20 ad=4.2775 as=4.2775 pd=30.08 ps=30.08 $ upper half, same shape
XMR15 ramp_leg15 EN15 sink15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD15 dump_leg15 dump15 sink15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC15 RAMP VBNC ramp_leg15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME15 DUMP VBNC dump_leg15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP15 dump15 EN15 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN15 dump15 EN15 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
.ends
