* PIXELS
* Source follower on a 40 uA column sink with 2 pF of column line. The gate steps from its reset level
* to its signal level at count 95 of each row and is reset at count 2 of the next.
VPIXDD pixdd 0 {vdd}
ICOLUMN pixdd column_bias 40u
XCBIAS column_bias column_bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6

.param t1={start + 950n} t2={start + 960n} t3={start + row + 20n} t4={start + row + 30n}
.param t5={start + row + 950n} t6={start + row + 960n} t7={start + 2 * row + 20n} t8={start + 2 * row + 30n}

VGATE0 gate0_source 0 pwl(0 {reset_gate} {t1} {reset_gate} {t2} {reset_gate - level0 / sfgain} {t3} {reset_gate - level0 / sfgain}
+ {t4} {reset_gate} {t5} {reset_gate} {t6} {reset_gate - level0 / sfgain} {t7} {reset_gate - level0 / sfgain} {t8} {reset_gate})
VGATE1 gate1_source 0 pwl(0 {reset_gate} {t1} {reset_gate} {t2} {reset_gate - level1 / sfgain} {t3} {reset_gate - level1 / sfgain}
+ {t4} {reset_gate} {t5} {reset_gate} {t6} {reset_gate - level1 / sfgain} {t7} {reset_gate - level1 / sfgain} {t8} {reset_gate})
VGATE2 gate2_source 0 pwl(0 {reset_gate} {t1} {reset_gate} {t2} {reset_gate - level2 / sfgain} {t3} {reset_gate - level2 / sfgain}
+ {t4} {reset_gate} {t5} {reset_gate} {t6} {reset_gate - level2 / sfgain} {t7} {reset_gate - level2 / sfgain} {t8} {reset_gate})
VGATE3 gate3_source 0 pwl(0 {reset_gate} {t1} {reset_gate} {t2} {reset_gate - level3 / sfgain} {t3} {reset_gate - level3 / sfgain}
+ {t4} {reset_gate} {t5} {reset_gate} {t6} {reset_gate - level3 / sfgain} {t7} {reset_gate - level3 / sfgain} {t8} {reset_gate})

XRG0 gate0_source gate0 sky130_fd_pr__res_generic_po w=1 l=210
XRG1 gate1_source gate1 sky130_fd_pr__res_generic_po w=1 l=210
XRG2 gate2_source gate2 sky130_fd_pr__res_generic_po w=1 l=210
XRG3 gate3_source gate3 sky130_fd_pr__res_generic_po w=1 l=210

XSF0 pixdd gate0 column0 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSF1 pixdd gate1 column1 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSF2 pixdd gate2 column2 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XSF3 pixdd gate3 column3 0 sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.6 ps=20.6
XCS0 column0 column_bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCS1 column1 column_bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCS2 column2 column_bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCS3 column3 column_bias 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.6 ps=40.6
XCL0A column0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL0B column0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL1A column1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL1B column1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL2A column2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL2B column2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL3A column3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL3B column3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
