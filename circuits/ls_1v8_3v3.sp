.subckt ls_1v8_3v3 AVDD VLOGIC AVSS IN OUT OUTB
* INPUT INVERTER
XM1 inverse IN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one pull-down gate
XM2 inverse IN VLOGIC VLOGIC sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 3x for the weak thick-oxide PMOS at 1.62 V

* CROSS-COUPLED STAGE
XM3 left IN AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 1.62 V gate must beat XM5 at 3.6 V
XM4 right inverse AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ as XM3
XM5 left right AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak latch PMOS, long L
XM6 right left AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as XM5

* OUTPUT INVERTERS
XM7 OUT left AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch gates up to about 100 fF
XM8 OUT left AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2x NMOS for equal edges
XM9 OUTB right AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as XM7
XM10 OUTB right AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ as XM8
.ends
