* COLUMN LEVELS
* Four real columns on the bus, each with a pixel line of its own (10 kOhm of kit poly and 2 pF of
* column line from its own source), so that each column can sit at its own level.
.subckt column_levels AVDD VLOGIC BUS AZ AZ2 VBT SOURCE0 SOURCE1 SOURCE2 SOURCE3
+ PIXEL0 PIXEL1 PIXEL2 PIXEL3 OUT0 OUT1 OUT2 OUT3
XR0 SOURCE0 PIXEL0 sky130_fd_pr__res_generic_po w=1 l=210
XC0A PIXEL0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC0B PIXEL0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOLUMN0 AVDD 0 VLOGIC PIXEL0 BUS AZ AZ2 VBT OUT0 comparator

XR1 SOURCE1 PIXEL1 sky130_fd_pr__res_generic_po w=1 l=210
XC1A PIXEL1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC1B PIXEL1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOLUMN1 AVDD 0 VLOGIC PIXEL1 BUS AZ AZ2 VBT OUT1 comparator

XR2 SOURCE2 PIXEL2 sky130_fd_pr__res_generic_po w=1 l=210
XC2A PIXEL2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC2B PIXEL2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOLUMN2 AVDD 0 VLOGIC PIXEL2 BUS AZ AZ2 VBT OUT2 comparator

XR3 SOURCE3 PIXEL3 sky130_fd_pr__res_generic_po w=1 l=210
XC3A PIXEL3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XC3B PIXEL3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCOLUMN3 AVDD 0 VLOGIC PIXEL3 BUS AZ AZ2 VBT OUT3 comparator
.ends column_levels
