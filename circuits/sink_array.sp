.subckt sink_array AVDD AVSS VBN VBNC RAMP DUMP EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0

* Each sink keeps the W/L that VBN is defined for, so its Vdsat stays near 0.1 V. Matching
* comes from area instead (about 0.30 % sigma for 1220 um^2), because a Vdsat near 0.25 V would
* need a gate voltage of its own. The cascodes sit on the RAMP and DUMP side of the steering
* switches, so RAMP sees the same drains whichever way a unit is steered.

* UNIT 0
XMA0 lower0 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB0 upper0 VBN lower0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT0 sink0 VBN upper0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR0 ramp_leg0 EN0 sink0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD0 dump_leg0 dump0 sink0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC0 RAMP VBNC ramp_leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME0 DUMP VBNC dump_leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP0 dump0 EN0 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN0 dump0 EN0 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 1
XMA1 lower1 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB1 upper1 VBN lower1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT1 sink1 VBN upper1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR1 ramp_leg1 EN1 sink1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD1 dump_leg1 dump1 sink1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC1 RAMP VBNC ramp_leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME1 DUMP VBNC dump_leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP1 dump1 EN1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN1 dump1 EN1 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 2
XMA2 lower2 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB2 upper2 VBN lower2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT2 sink2 VBN upper2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR2 ramp_leg2 EN2 sink2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD2 dump_leg2 dump2 sink2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC2 RAMP VBNC ramp_leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME2 DUMP VBNC dump_leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP2 dump2 EN2 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN2 dump2 EN2 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 3
XMA3 lower3 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB3 upper3 VBN lower3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT3 sink3 VBN upper3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR3 ramp_leg3 EN3 sink3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD3 dump_leg3 dump3 sink3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC3 RAMP VBNC ramp_leg3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME3 DUMP VBNC dump_leg3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP3 dump3 EN3 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN3 dump3 EN3 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 4
XMA4 lower4 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB4 upper4 VBN lower4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT4 sink4 VBN upper4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR4 ramp_leg4 EN4 sink4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD4 dump_leg4 dump4 sink4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC4 RAMP VBNC ramp_leg4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME4 DUMP VBNC dump_leg4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP4 dump4 EN4 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN4 dump4 EN4 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 5
XMA5 lower5 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB5 upper5 VBN lower5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT5 sink5 VBN upper5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR5 ramp_leg5 EN5 sink5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD5 dump_leg5 dump5 sink5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC5 RAMP VBNC ramp_leg5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME5 DUMP VBNC dump_leg5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP5 dump5 EN5 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN5 dump5 EN5 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 6
XMA6 lower6 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB6 upper6 VBN lower6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT6 sink6 VBN upper6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR6 ramp_leg6 EN6 sink6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD6 dump_leg6 dump6 sink6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC6 RAMP VBNC ramp_leg6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME6 DUMP VBNC dump_leg6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP6 dump6 EN6 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN6 dump6 EN6 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 7
XMA7 lower7 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB7 upper7 VBN lower7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT7 sink7 VBN upper7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR7 ramp_leg7 EN7 sink7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD7 dump_leg7 dump7 sink7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC7 RAMP VBNC ramp_leg7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME7 DUMP VBNC dump_leg7 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP7 dump7 EN7 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN7 dump7 EN7 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 8
XMA8 lower8 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB8 upper8 VBN lower8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT8 sink8 VBN upper8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR8 ramp_leg8 EN8 sink8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD8 dump_leg8 dump8 sink8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC8 RAMP VBNC ramp_leg8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME8 DUMP VBNC dump_leg8 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP8 dump8 EN8 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN8 dump8 EN8 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 9
XMA9 lower9 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB9 upper9 VBN lower9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT9 sink9 VBN upper9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR9 ramp_leg9 EN9 sink9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD9 dump_leg9 dump9 sink9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC9 RAMP VBNC ramp_leg9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME9 DUMP VBNC dump_leg9 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP9 dump9 EN9 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN9 dump9 EN9 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 10
XMA10 lower10 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB10 upper10 VBN lower10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT10 sink10 VBN upper10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR10 ramp_leg10 EN10 sink10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD10 dump_leg10 dump10 sink10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC10 RAMP VBNC ramp_leg10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME10 DUMP VBNC dump_leg10 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP10 dump10 EN10 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN10 dump10 EN10 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 11
XMA11 lower11 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB11 upper11 VBN lower11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT11 sink11 VBN upper11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR11 ramp_leg11 EN11 sink11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD11 dump_leg11 dump11 sink11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC11 RAMP VBNC ramp_leg11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME11 DUMP VBNC dump_leg11 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP11 dump11 EN11 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN11 dump11 EN11 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 12
XMA12 lower12 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB12 upper12 VBN lower12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT12 sink12 VBN upper12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR12 ramp_leg12 EN12 sink12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD12 dump_leg12 dump12 sink12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC12 RAMP VBNC ramp_leg12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME12 DUMP VBNC dump_leg12 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP12 dump12 EN12 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN12 dump12 EN12 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 13
XMA13 lower13 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB13 upper13 VBN lower13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT13 sink13 VBN upper13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR13 ramp_leg13 EN13 sink13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD13 dump_leg13 dump13 sink13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC13 RAMP VBNC ramp_leg13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME13 DUMP VBNC dump_leg13 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP13 dump13 EN13 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN13 dump13 EN13 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 14
XMA14 lower14 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB14 upper14 VBN lower14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT14 sink14 VBN upper14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR14 ramp_leg14 EN14 sink14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD14 dump_leg14 dump14 sink14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC14 RAMP VBNC ramp_leg14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME14 DUMP VBNC dump_leg14 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP14 dump14 EN14 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN14 dump14 EN14 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter

* UNIT 15
XMA15 lower15 VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ three in series carry VBN's 250 nA with 1220 um^2 of gate; W is 3 % over the W/L because the upper two ride on the lower
XMB15 upper15 VBN lower15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMT15 sink15 VBN upper15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=21.6 l=18.87 ad=6.264 as=6.264 pd=43.78 ps=43.78 $ same shape
XMR15 ramp_leg15 EN15 sink15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to ramp, about 1 mV drop
XMD15 dump_leg15 dump15 sink15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steer to dump, twin of XMR
XMC15 RAMP VBNC ramp_leg15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ramp cascode, RAMP sees the same drain in both states
XME15 DUMP VBNC dump_leg15 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ dump cascode, twin of XMC
XMP15 dump15 EN15 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
XMN15 dump15 EN15 AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ own inverter
.ends
