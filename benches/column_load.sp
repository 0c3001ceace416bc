* COLUMN LOAD
* Four real columns on the bus, their pixel side fed from one source through 10 kOhm with 2 pF of
* column line. Each bench drives AZ, AZ2 and the pixel source for the state it measures.
.subckt column_load AVDD VLOGIC BUS AZ AZ2 VBT PIXEL_SOURCE
XRPIXEL PIXEL_SOURCE pixel sky130_fd_pr__res_generic_po w=1 l=210
XCPIXEL1 pixel 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCPIXEL2 pixel 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOLUMN0 AVDD 0 VLOGIC pixel BUS AZ AZ2 VBT out0 comparator
XCOLUMN1 AVDD 0 VLOGIC pixel BUS AZ AZ2 VBT out1 comparator
XCOLUMN2 AVDD 0 VLOGIC pixel BUS AZ AZ2 VBT out2 comparator
XCOLUMN3 AVDD 0 VLOGIC pixel BUS AZ AZ2 VBT out3 comparator
.ends column_load
