* CONTROL LINES
* The 23 switch and trim lines of a bench, each at VLOGIC levels from a bench source, through about
* 1 kOhm of kit poly (a standard cell's output) into its own level shifter. Each bench drives the *_IN
* ports from its own sources, at its own timing, and uses the shifted lines on AVDD.
.subckt control_lines AVDD VLOGIC AVSS
+ RST_IN OFS_IN AZ_IN AZ2_IN EN15_IN EN14_IN EN13_IN EN12_IN EN11_IN EN10_IN EN9_IN EN8_IN
+ EN7_IN EN6_IN EN5_IN EN4_IN EN3_IN EN2_IN EN1_IN EN0_IN TRIM2_IN TRIM1_IN TRIM0_IN
+ RST OFS AZ AZ2 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8
+ EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 TRIM2 TRIM1 TRIM0
XR_RST RST_IN rst_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_RST AVDD VLOGIC AVSS rst_gate RST rst_bar ls_1v8_3v3
XR_OFS OFS_IN ofs_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_OFS AVDD VLOGIC AVSS ofs_gate OFS ofs_bar ls_1v8_3v3
XR_AZ AZ_IN az_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_AZ AVDD VLOGIC AVSS az_gate AZ az_bar ls_1v8_3v3
XR_AZ2 AZ2_IN az2_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_AZ2 AVDD VLOGIC AVSS az2_gate AZ2 az2_bar ls_1v8_3v3
XR_EN15 EN15_IN en15_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN15 AVDD VLOGIC AVSS en15_gate EN15 en15_bar ls_1v8_3v3
XR_EN14 EN14_IN en14_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN14 AVDD VLOGIC AVSS en14_gate EN14 en14_bar ls_1v8_3v3
XR_EN13 EN13_IN en13_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN13 AVDD VLOGIC AVSS en13_gate EN13 en13_bar ls_1v8_3v3
XR_EN12 EN12_IN en12_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN12 AVDD VLOGIC AVSS en12_gate EN12 en12_bar ls_1v8_3v3
XR_EN11 EN11_IN en11_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN11 AVDD VLOGIC AVSS en11_gate EN11 en11_bar ls_1v8_3v3
XR_EN10 EN10_IN en10_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN10 AVDD VLOGIC AVSS en10_gate EN10 en10_bar ls_1v8_3v3
XR_EN9 EN9_IN en9_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN9 AVDD VLOGIC AVSS en9_gate EN9 en9_bar ls_1v8_3v3
XR_EN8 EN8_IN en8_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN8 AVDD VLOGIC AVSS en8_gate EN8 en8_bar ls_1v8_3v3
XR_EN7 EN7_IN en7_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN7 AVDD VLOGIC AVSS en7_gate EN7 en7_bar ls_1v8_3v3
XR_EN6 EN6_IN en6_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN6 AVDD VLOGIC AVSS en6_gate EN6 en6_bar ls_1v8_3v3
XR_EN5 EN5_IN en5_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN5 AVDD VLOGIC AVSS en5_gate EN5 en5_bar ls_1v8_3v3
XR_EN4 EN4_IN en4_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN4 AVDD VLOGIC AVSS en4_gate EN4 en4_bar ls_1v8_3v3
XR_EN3 EN3_IN en3_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN3 AVDD VLOGIC AVSS en3_gate EN3 en3_bar ls_1v8_3v3
XR_EN2 EN2_IN en2_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN2 AVDD VLOGIC AVSS en2_gate EN2 en2_bar ls_1v8_3v3
XR_EN1 EN1_IN en1_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN1 AVDD VLOGIC AVSS en1_gate EN1 en1_bar ls_1v8_3v3
XR_EN0 EN0_IN en0_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_EN0 AVDD VLOGIC AVSS en0_gate EN0 en0_bar ls_1v8_3v3
XR_TRIM2 TRIM2_IN trim2_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_TRIM2 AVDD VLOGIC AVSS trim2_gate TRIM2 trim2_bar ls_1v8_3v3
XR_TRIM1 TRIM1_IN trim1_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_TRIM1 AVDD VLOGIC AVSS trim1_gate TRIM1 trim1_bar ls_1v8_3v3
XR_TRIM0 TRIM0_IN trim0_gate AVSS sky130_fd_pr__res_high_po w=1 l=2 $ about 1 kOhm
XLS_TRIM0 AVDD VLOGIC AVSS trim0_gate TRIM0 trim0_bar ls_1v8_3v3
.ends control_lines
