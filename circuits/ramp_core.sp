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

* VOFS FILTER
* VOFS is sampled at both ramp starts, 0.72 us apart, so CDS passes its noise above about 0.2 MHz. A
* poly resistor into a reservoir of 102 pF puts the corner at 1.6 MHz (1.2 MHz with 300 Ohm of source);
* each start draws the same 160 fC (the ramp comes from VRST both times, then OFS for three counts),
* the ramp starts about 1.3 mV below VOFS both times, and the reservoir recovers to under 1 % of that
* sag in the 690 ns between the starts, so the two starts agree and no row carries memory into the next.
* The ramp holds about 0.92 of the pin's step above VRST (14.7 mV of 16 in the block runs at tt), so
* the pin carries VRST + 17.4 mV (8.7 mV in the 0.512 V range) for the 16-LSB start that the knee settings
* assume.
XRF VOFS reservoir AVSS sky130_fd_pr__res_high_po w=1 l=2 $ 1.0 kOhm: tau under 140 ns on 102 pF with 300 Ohm of source
XCR1 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR2 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR3 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR4 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR5 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR6 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR7 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR8 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR9 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR10 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR11 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR12 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR13 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR14 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR15 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR16 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR17 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR18 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR19 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR20 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR21 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR22 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR23 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR24 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR25 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR26 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR27 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR28 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR29 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR30 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR31 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR32 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR33 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR34 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR35 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR36 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR37 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR38 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR39 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR40 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR41 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR42 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR43 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR44 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR45 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR46 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR47 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR48 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR49 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR50 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR51 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR52 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR53 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR54 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR55 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir
XCR56 reservoir AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1/56 of the reservoir

* OFFSET SWITCH
XM5 RAMP OFS reservoir AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same gate as the reset switch
XM6 RAMP offset_bar reservoir AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shares the 16 mV step with the reservoir in 3 counts
XM7 offset_bar OFS AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XM8 offset_bar OFS AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter

* OFFSET SWITCH DUMMIES
* The offset switch opens as each ramp starts, so its charge would shift the start and not the knee.
XM9 RAMP offset_bar RAMP AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of XM5, opposite phase
XM10 RAMP OFS RAMP AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of XM6, opposite phase
.ends
