.subckt ramp_core AVDD AVSS RAMP VRST VOFS RST OFS

* INTEGRATION CAPACITOR
* Eight plates of 24.85 um, each 1.25 pF, because one device may be at most 30 um a side
XC1 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC2 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC3 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC4 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC5 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC6 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC7 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF
XC8 RAMP AVSS sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1/8 of 10 pF

* RESET SWITCH
XM1 RAMP RST VRST AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ helps the pfet at the ramp bottom
XM2 RAMP reset_bar VRST AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ under 0.6 kOhm at VRST, every corner
XM3 reset_bar RST AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XM4 reset_bar RST AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* OFFSET SWITCH
XM5 RAMP OFS VOFS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same gate as the reset switch
XM6 RAMP offset_bar VOFS AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 64 mV to 0.1 LSB in 8 counts with the source
XM7 offset_bar OFS AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XM8 offset_bar OFS AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* OFFSET SWITCH DUMMIES
* The offset switch opens as each ramp starts, so its charge would shift the start and not the knee.
XM9 RAMP offset_bar RAMP AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XM5, opposite phase
XM10 RAMP OFS RAMP AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of XM6, opposite phase
.ends
