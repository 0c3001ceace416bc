.subckt ramp_buffer AVDD AVSS VBP VBN IN OUT
* LOCAL BIAS
* The tail and the output sink take their gates from this diode fed from VBP, and VBN is left
* unconnected. Their drains follow the bus, so through Cgd each bus return would otherwise kick
* the VBN that the sinks and comparators share.
XM8 bias VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 uA, two VBP units
XM9 bias bias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=2 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 0.77 uA/sq as VBN, 20 uA recovers a kick in about 20 ns

* INPUT PAIR
XM1 mirror OUT tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ inverting side, 40 uA near 2.5 uA/sq
XM2 stage1 IN tail AVSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ gm1 sets UGF with Cc
XM3 mirror mirror AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ same W/L density as XM6, L=1 for gain
XM4 stage1 mirror AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ mirror load
XM5 tail bias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=208 l=2 nf=4 ad=60.32 as=60.32 pd=416.58 ps=416.58 $ 80 uA, 4 x XM9

* OUTPUT STAGE
XM6 OUT stage1 AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=165 l=0.5 nf=3 ad=47.85 as=47.85 pd=330.58 ps=330.58 $ 5.5 x XM4 in W/L for 220 uA, L=0.5 keeps stage1 light
XM7 OUT bias AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=572 l=2 nf=11 ad=165.88 as=165.88 pd=1144.58 ps=1144.58 $ 220 uA, 11 x XM9, gm2 near 3 mS for the 12 pF load

* MILLER COMPENSATION
XR1 stage1 zero AVSS sky130_fd_pr__res_high_po w=1 l=2.2 $ about 1.1 kOhm, moves the zero into the left half plane
XC1 zero OUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4 $ Cc 3 pF in two plates
XC2 zero OUT sky130_fd_pr__cap_mim_m3_1 w=27.4 l=27.4
.ends
