.subckt readout AVDD AVSS VLOGIC IREF VRST VOFS VDMP TRIM2 TRIM1 TRIM0 RST OFS AZ AZ2 EN15 EN14 EN13 EN12 EN11 EN10 EN9 EN8 EN7 EN6 EN5 EN4 EN3 EN2 EN1 EN0 VPIX0 VPIX1 VPIX2 VPIX3 OUT0 OUT1 OUT2 OUT3 BUS

* LEVEL SHIFTERS
XLS_RST AVDD VLOGIC AVSS RST rst_hv rst_hvb ls_1v8_3v3
XLS_OFS AVDD VLOGIC AVSS OFS ofs_hv ofs_hvb ls_1v8_3v3
XLS_AZ AVDD VLOGIC AVSS AZ az_hv az_hvb ls_1v8_3v3
XLS_AZ2 AVDD VLOGIC AVSS AZ2 az2_hv az2_hvb ls_1v8_3v3
XLS_EN0 AVDD VLOGIC AVSS EN0 en0_hv en0_hvb ls_1v8_3v3
XLS_EN1 AVDD VLOGIC AVSS EN1 en1_hv en1_hvb ls_1v8_3v3
XLS_EN2 AVDD VLOGIC AVSS EN2 en2_hv en2_hvb ls_1v8_3v3
XLS_EN3 AVDD VLOGIC AVSS EN3 en3_hv en3_hvb ls_1v8_3v3
XLS_EN4 AVDD VLOGIC AVSS EN4 en4_hv en4_hvb ls_1v8_3v3
XLS_EN5 AVDD VLOGIC AVSS EN5 en5_hv en5_hvb ls_1v8_3v3
XLS_EN6 AVDD VLOGIC AVSS EN6 en6_hv en6_hvb ls_1v8_3v3
XLS_EN7 AVDD VLOGIC AVSS EN7 en7_hv en7_hvb ls_1v8_3v3
XLS_EN8 AVDD VLOGIC AVSS EN8 en8_hv en8_hvb ls_1v8_3v3
XLS_EN9 AVDD VLOGIC AVSS EN9 en9_hv en9_hvb ls_1v8_3v3
XLS_EN10 AVDD VLOGIC AVSS EN10 en10_hv en10_hvb ls_1v8_3v3
XLS_EN11 AVDD VLOGIC AVSS EN11 en11_hv en11_hvb ls_1v8_3v3
XLS_EN12 AVDD VLOGIC AVSS EN12 en12_hv en12_hvb ls_1v8_3v3
XLS_EN13 AVDD VLOGIC AVSS EN13 en13_hv en13_hvb ls_1v8_3v3
XLS_EN14 AVDD VLOGIC AVSS EN14 en14_hv en14_hvb ls_1v8_3v3
XLS_EN15 AVDD VLOGIC AVSS EN15 en15_hv en15_hvb ls_1v8_3v3
XLS_TRIM2 AVDD VLOGIC AVSS TRIM2 trim2_hv trim2_hvb ls_1v8_3v3
XLS_TRIM1 AVDD VLOGIC AVSS TRIM1 trim1_hv trim1_hvb ls_1v8_3v3
XLS_TRIM0 AVDD VLOGIC AVSS TRIM0 trim0_hv trim0_hvb ls_1v8_3v3

* RAMP GENERATOR AND BUFFER
XGEN AVDD AVSS IREF VRST VOFS VDMP trim2_hv trim1_hv trim0_hv rst_hv ofs_hv en15_hv en14_hv en13_hv en12_hv en11_hv en10_hv en9_hv en8_hv en7_hv en6_hv en5_hv en4_hv en3_hv en2_hv en1_hv en0_hv ramp vbn vbp vbt ramp_gen
XBUF AVDD AVSS vbp vbn ramp BUS ramp_buffer

* BUS LOAD
* The rest of the row's comparators: 10 pF as six plates.
XCROW1 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
XCROW2 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
XCROW3 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
XCROW4 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
XCROW5 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
XCROW6 BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=29 l=29 $ 1.68 pF plate
* Wire estimates: 500 um of bus and of each auto-zero line, metal 3 at 0.2 fF/um.
XCWBUS BUS AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 fF bus wire
XCWAZ az_hv AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 fF AZ wire
XCWAZ2 az2_hv AVSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 100 fF AZ2 wire
* The rest of the group, 20 columns, on VBT, AZ and AZ2 (benches/group_load.sp)
XGROUP AVDD AVSS BUS az_hv az2_hv vbt group_load

* COLUMNS
XCOL0 AVDD AVSS VLOGIC VPIX0 BUS az_hv az2_hv vbt OUT0 comparator
XCOL1 AVDD AVSS VLOGIC VPIX1 BUS az_hv az2_hv vbt OUT1 comparator
XCOL2 AVDD AVSS VLOGIC VPIX2 BUS az_hv az2_hv vbt OUT2 comparator
XCOL3 AVDD AVSS VLOGIC VPIX3 BUS az_hv az2_hv vbt OUT3 comparator
.ends readout
