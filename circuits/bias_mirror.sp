.subckt bias_mirror AVDD AVSS IREF TRIM2 TRIM1 TRIM0 VBN VBNC VBP VBPC VBT

* REFERENCE
XM1 IREF IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=8 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 10 uA diode; L 8 doubles the gate area of L 4 for the legs' matching

* SLOPE TRIM
* 1 + 0.06 (TRIM - 3): a base leg of 0.82 and binary legs of 0.06, 0.12 and 0.24, all at the diode's L
XM2 trim IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=42.64 l=8 ad=12.37 as=12.37 pd=85.86 ps=85.86 $ base leg 0.82
XM3 leg0 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=3.12 l=8 ad=0.9048 as=0.9048 pd=6.82 ps=6.82 $ 0.06 leg
XM4 trim TRIM0 leg0 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, drop under 1 mV
XM5 leg1 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=6.24 l=8 ad=1.81 as=1.81 pd=13.06 ps=13.06 $ 0.12 leg
XM6 trim TRIM1 leg1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch
XM7 leg2 IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=12.48 l=8 ad=3.619 as=3.619 pd=25.54 ps=25.54 $ 0.24 leg
XM8 trim TRIM2 leg2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch
XM9 feed VBNC trim AVSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ shared cascode, low Vgs keeps the legs near 0.5 V

* VBN FEED
* The trimmed 10 uA into ten equal PMOS devices; one more of the same shape copies 1 uA. At W 4 L 20
* each runs at a Vdsat near 0.4 V, so gm/I is low, and the copy has 80 um^2 of gate. A cascode holds
* the copy's drain at the diodes' drain voltage, AVDD less one diode's Vsg, whatever AVDD and VBN do:
* its gate comes from a replica of one diode and the cascode in series, fed 1 uA from the reference.
XMF1 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 1 of 10
XMF2 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 2 of 10
XMF3 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 3 of 10
XMF4 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 4 of 10
XMF5 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 5 of 10
XMF6 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 6 of 10
XMF7 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 7 of 10
XMF8 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 8 of 10
XMF9 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 9 of 10
XMF10 feed feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, 10 of 10
XM11 copy feed AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 1 uA copy, same shape; its drain held at the diodes' by XM12
XM12 VBN casc copy copy sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ copy's cascode in its own well (no body effect), weak inversion at 1 uA: Vsd 0.1 V is enough, 0.21 V is left at ss_cold
XM21 rep rep AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of one diode at 1 uA: its Vsg is the diodes'
XM22 casc casc rep rep sky130_fd_pr__pfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ replica of XM12 at 1 uA in its own well, so the copy's drain sits at rep, the diodes' level
XM23 casc IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=5.2 l=8 ad=1.508 as=1.508 pd=11.18 ps=11.18 $ 1 uA, a tenth of the reference diode; untrimmed, a trim step moves the copy's drain under 50 mV

* VBN
* Four unit-sink stacks under four unit cascodes, diode-connected at the cascodes' drain, so each
* stack runs at a unit's 250 nA with a unit's drain voltage and the units copy VBN exactly
XM13 VBN VBNC top1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM13B VBN VBNC top2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM13C VBN VBNC top3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XM13D VBN VBNC top4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit cascode
XS1 top1 VBN AVSS unit_stack
XS2 top2 VBN AVSS unit_stack
XS3 top3 VBN AVSS unit_stack
XS4 top4 VBN AVSS unit_stack

* VBP
* Untrimmed, so the buffer's bandwidth does not move with the slope trim
XM20 VBP IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=8 ad=15.08 as=15.08 pd=104.6 ps=104.6 $ 10 uA copy of the reference
XM10 VBP VBP AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ diode of the W=10 L=2 shape that defines VBP
* The buffer biases its tail and output sink from VBP, so its noise reaches the bus
XC1 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF, with XC2 a pole near 5 MHz on VBP
XC2 VBP AVDD sky130_fd_pr__cap_mim_m3_1 w=24.85 l=24.85 $ 1.25 pF

* CASCODE GATES
XM14 VBPC IREF AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=13 l=8 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ 2.5 uA, off the untrimmed reference so no loop needs start-up
XM15 VBPC VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ Vsg about 0.7 V above VBP's
XM16 VBNC VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 2.5 uA copy
XM17 VBNC VBNC AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VBNC about 1.5 V puts each unit's sink node near 0.5 V, twice the stack's Vdsat

* CASCODE DECOUPLING
* VBNC sits on XM17's 150 kOhm, so it must be decoupled. An off unit's RAMP cascode source floats about
* 0.3 V above its working level, and when twelve units join at the knee their Cgs pulled the bare 0.35 pF
* node down 45 mV. Every unit's sink node followed it and came back over 60 ns, which held the ramp up
* to 1.5 mV above segment 2's line. With 7.3 pF the dip is about 4 mV and the knee settles within 30 ns.
XC3 VBNC AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 1 of 4
XC4 VBNC AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 2 of 4
XC5 VBNC AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 3 of 4
XC6 VBNC AVSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.82 pF, 4 of 4

* COMPARATOR TAIL BIAS
* A group's stage-1 tails follow the ramp and pull on VBT through their Cgd, and the bus's 1 V return
* between rows kicks VBT through the same path; about 28 pF of tail gate hangs on VBT. Four diodes of
* the tails' shape at four times the current keep VBT's level and give four times the gm: the steady
* droop C dV/dt / gm falls fourfold, and the kick settles with C / gm of about 60 ns before auto-zero
* ends. A capacitor on VBT only slows the same droop.
XM18 VBT VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, untrimmed, 1 of 4
XM18B VBT VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, 2 of 4
XM18C VBT VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, 3 of 4
XM18D VBT VBPC AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA, 4 of 4
XM19 VBT VBT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ the comparator tails' W=52 L=4 shape at 10 uA, 1 of 4
XM19B VBT VBT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 2 of 4
XM19C VBT VBT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 3 of 4
XM19D VBT VBT AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=52 l=4 ad=15.08 as=15.08 pd=104.58 ps=104.58 $ 4 of 4
.ends bias_mirror

.subckt unit_stack TOP GATE AVSS
* The sink unit's seven devices, W 9.2 L 18.9
XM1 stack1 GATE AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM2 stack2 GATE stack1 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM3 stack3 GATE stack2 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM4 stack4 GATE stack3 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM5 stack5 GATE stack4 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM6 stack6 GATE stack5 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
XM7 TOP GATE stack6 AVSS sky130_fd_pr__nfet_g5v0d10v5 w=9.2 l=18.9 ad=2.668 as=2.668 pd=18.98 ps=18.98
.ends unit_stack
