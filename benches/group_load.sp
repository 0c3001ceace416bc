* GROUP LOAD
* One buffer with its VBT and AZ drivers serves a group of about 24 columns; the benches hold four real
* columns, so this lump stands for the other 20 on VBT, AZ and AZ2. The bus keeps its own 10 pF.
* Sizes from one comparator at its auto-zero operating point (tt, 27 C, VBT 0.885 V, tail1 1.75 V):
* a W=52 L=4 tail takes 463 fF at its gate (ac, gate to AVSS, source and body), 15.3 fF of it to its
* drain at 1.75 V and 17.3 fF at 0.75 V (full scale); the W=26 L=4 stage-3 tail half of that. A
* column thus holds 1.16 pF of tail gate on VBT, and its stage-1 tail, which follows the ramp gate
* until the column fires, pulls on VBT through 17.3 fF at most. Stage 2's and stage 3's tails stay put
* through the ramps, so their Cgd is left with the gate to AVSS.
.subckt group_load AVDD AVSS BUS AZ AZ2 VBT
* VBT: TAIL GATES
* 20 columns x 1.16 pF = 23.2 pF in 14 plates of 1.65 pF (2 fF/um^2 on (w + 0.15 um)^2 at tt)
XCT1 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 1.65 pF, 1 of 14
XCT2 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 2 of 14
XCT3 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 3 of 14
XCT4 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 4 of 14
XCT5 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 5 of 14
XCT6 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 6 of 14
XCT7 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 7 of 14
XCT8 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 8 of 14
XCT9 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 9 of 14
XCT10 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 10 of 14
XCT11 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 11 of 14
XCT12 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 12 of 14
XCT13 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 13 of 14
XCT14 VBT AVSS sky130_fd_pr__cap_mim_m3_1 w=28.61 l=28.61 $ 14 of 14
* VBT: TAIL DRAINS
* Worst case, a bright scene: all 20 stage-1 tails still follow the ramp to its end. Their Cgd goes to
* the bus, which moves a little more than a tail node (the gate follows the bus times about 0.96, the
* tail the gate less its body effect), so the pull is over- rather than understated.
XCD VBT BUS sky130_fd_pr__cap_mim_m3_1 w=13 l=13 $ 20 x 17.3 fF = 346 fF, bottom plate on the driven bus
* AZ AND AZ2
* Each column's control complement and two dummies hang on each line; the complement drives the two
* switch gates.
XAZ1 AVDD AVSS AZ switch_line_input
XAZ2 AVDD AVSS AZ switch_line_input
XAZ3 AVDD AVSS AZ switch_line_input
XAZ4 AVDD AVSS AZ switch_line_input
XAZ5 AVDD AVSS AZ switch_line_input
XAZ6 AVDD AVSS AZ switch_line_input
XAZ7 AVDD AVSS AZ switch_line_input
XAZ8 AVDD AVSS AZ switch_line_input
XAZ9 AVDD AVSS AZ switch_line_input
XAZ10 AVDD AVSS AZ switch_line_input
XAZ11 AVDD AVSS AZ switch_line_input
XAZ12 AVDD AVSS AZ switch_line_input
XAZ13 AVDD AVSS AZ switch_line_input
XAZ14 AVDD AVSS AZ switch_line_input
XAZ15 AVDD AVSS AZ switch_line_input
XAZ16 AVDD AVSS AZ switch_line_input
XAZ17 AVDD AVSS AZ switch_line_input
XAZ18 AVDD AVSS AZ switch_line_input
XAZ19 AVDD AVSS AZ switch_line_input
XAZ20 AVDD AVSS AZ switch_line_input
XAZ2_1 AVDD AVSS AZ2 switch_line_input
XAZ2_2 AVDD AVSS AZ2 switch_line_input
XAZ2_3 AVDD AVSS AZ2 switch_line_input
XAZ2_4 AVDD AVSS AZ2 switch_line_input
XAZ2_5 AVDD AVSS AZ2 switch_line_input
XAZ2_6 AVDD AVSS AZ2 switch_line_input
XAZ2_7 AVDD AVSS AZ2 switch_line_input
XAZ2_8 AVDD AVSS AZ2 switch_line_input
XAZ2_9 AVDD AVSS AZ2 switch_line_input
XAZ2_10 AVDD AVSS AZ2 switch_line_input
XAZ2_11 AVDD AVSS AZ2 switch_line_input
XAZ2_12 AVDD AVSS AZ2 switch_line_input
XAZ2_13 AVDD AVSS AZ2 switch_line_input
XAZ2_14 AVDD AVSS AZ2 switch_line_input
XAZ2_15 AVDD AVSS AZ2 switch_line_input
XAZ2_16 AVDD AVSS AZ2 switch_line_input
XAZ2_17 AVDD AVSS AZ2 switch_line_input
XAZ2_18 AVDD AVSS AZ2 switch_line_input
XAZ2_19 AVDD AVSS AZ2 switch_line_input
XAZ2_20 AVDD AVSS AZ2 switch_line_input
.ends group_load

* SWITCH LINE INPUT
* What one comparator hangs on AZ (or AZ2): the complement inverter and the two dummies, as in the cell.
.subckt switch_line_input AVDD AVSS LINE
XMP line_b LINE AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ the cell's complement PMOS
XMN line_b LINE AVSS AVSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ the cell's complement NMOS
XCSW line_b AVSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ the two switch gates, 2 x 3.0 fF on, rounded up to a 2 um plate (8.6 fF)
* The cell's dummies sit on its gate nodes, about 0.45 V below AVDD; here on AVDD, where their channel forms
* a little earlier on AZ's fall.
XDPIX AVDD LINE AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, as the cell's
XDRAMP AVDD LINE AVDD AVDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1.25 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ dummy, as the cell's
.ends switch_line_input
