.subckt ramp_buffer AVDD AVSS VBP VBN IN OUT
* Two-stage Miller follower. Its output noise goes as kT/Cc times the pair's excess factor, so Cc
* (18 pF) and the pair's gm (about 2.1 mS) rise together and keep the UGF near 17 MHz. Above the UGF
* the output stage and the nulling resistor set a floor near kT/C of the bus load.

* LOCAL BIAS
* Two diodes fed from VBP, each 10 uA, and VBN is left unconnected: their loads' drains follow the
* bus, so through Cgd each bus return would otherwise kick the VBN that the sinks and comparators share.
XM8 bias VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, one VBP unit
XM9 bias bias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=26 l=2 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ the tail's diode, 0.77 uA/sq: low Vdsat for the tail's headroom at the ramp's bottom
XM10 sbias VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 10 uA, one VBP unit
XM11 sbias sbias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ the output sink's diode, W/L 0.5: Vdsat near 0.4 V, so the sink's gm and noise current are low
XCB1 sbias AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 3.6 pF with XCB2: the sink diode's noise rolls off near 1 MHz, far below the UGF
XCB2 sbias AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ second plate

* INPUT PAIR
XM1 mirror OUT tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ inverting side, 125 uA at 0.52 uA/sq: gm/Id near 16, and 240 um^2 keeps its 1/f noise low
XM2 stage1 IN tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 nf=8 ad=69.6 as=69.6 pd=480.58 ps=480.58 $ gm1 sets UGF with Cc; its Cgd loads RAMP
XM3 mirror mirror AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=8 ad=58 as=58 pd=400.58 ps=400.58 $ W 200: Vdsat near 0.2 V, so the pair's inverting side keeps its Vds at the ramp's top at AVDD 3.0 V (the slope's supply coefficient); gm still under half the pair's
XM4 stage1 mirror AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=200 l=2 nf=8 ad=58 as=58 pd=400.58 ps=400.58 $ mirror load
XM5 tail bias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=650 l=2 nf=25 ad=188.5 as=188.5 pd=1300.58 ps=1300.58 $ 250 uA, 25 x XM9: the analog total keeps its margin under 2.4 mW

* OUTPUT STAGE
XM6 OUT stage1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=165 l=0.5 nf=3 ad=47.85 as=47.85 pd=330.58 ps=330.58 $ 220 uA, gm2 near 2.6 mS puts the second pole above twice the UGF on the 12 pF load
XM7 OUT sbias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=88 l=8 nf=22 ad=25.52 as=25.52 pd=176.58 ps=176.58 $ 220 uA, 22 x XM11; Vdsat 0.4 V leaves 0.9 V at the bus's bottom

* MILLER COMPENSATION
XR1 stage1 zero AVSS sky130_fd_pr__res_high_po w=2 l=2.2 $ about 560 Ohm, a little above 1/gm2, so the zero sits in the left half plane
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc 18 pF in ten plates of 1.8 pF
XC2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 2
XC3 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 3
XC4 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 4
XC5 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 5
XC6 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 6
XC7 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 7
XC8 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 8
XC9 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 9
XC10 zero OUT sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ Cc plate 10
.ends
