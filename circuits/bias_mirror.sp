.subckt bias_mirror AVDD AVSS IREF TRIM2 TRIM1 TRIM0 VBN VBNC VBP VBPC

* REFERENCE
XM1 IREF IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 10 uA diode, the W=52 L=4 shape that defines VBN

* SLOPE TRIM
XM2 trim IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=41.6 l=4 ad=12.064 as=12.064 pd=83.78 ps=83.78 $ base leg 0.80
XM3 leg0 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2.6 l=4 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.05 leg
XM4 trim TRIM0 leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 1 mV
XM5 leg1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=4 ad=1.508 as=1.508 pd=10.98 ps=10.98 $ 0.10 leg
XM6 trim TRIM1 leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XM7 leg2 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=10.4 l=4 ad=3.016 as=3.016 pd=21.38 ps=21.38 $ 0.20 leg
XM8 trim TRIM2 leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XM9 VBP VBNC trim AVSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared cascode, low Vgs keeps the legs near 0.5 V

* VBP
XM10 VBP VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of the W=10 L=2 shape that defines VBP
* The buffer biases its tail and output sink from VBP, so its noise reaches the bus
XC1 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, with XC2 a pole near 5 MHz on VBP
XC2 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF

* VBN
XM11 source VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ copies the trimmed current
XM12 VBN VBPC source AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ cascode
XM13 VBN VBN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ diode of the W=52 L=4 shape

* CASCODE GATES
XM14 VBPC IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=4 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 2.5 uA, off the untrimmed reference so no loop needs start-up
XM15 VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vsg about 0.7 V above VBP's
XM16 VBNC VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA copy
XM17 VBNC VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs about 0.6 V above VBN's
.ends
