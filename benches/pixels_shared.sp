* PIXELS
* One bench source feeds all four columns, each through 10 kOhm with 2 pF of column line, so that the
* columns see one input. The level steps down at count 95 of row N by level_N, back up at count 2 of row N+1.
.param p1={start + 950n} p2={start + 970n} p3={start + row + 20n} p4={start + row + 30n}
.param p5={start + row + 950n} p6={start + row + 970n} p7={start + 2 * row + 20n} p8={start + 2 * row + 30n}
.param p9={start + 2 * row + 950n} p10={start + 2 * row + 970n} p11={start + 3 * row + 20n} p12={start + 3 * row + 30n}
VPIXEL pixel_source 0 pwl(0 {pixel_reset} {p1} {pixel_reset} {p2} {pixel_reset - level_1} {p3} {pixel_reset - level_1}
+ {p4} {pixel_reset} {p5} {pixel_reset} {p6} {pixel_reset - level_2} {p7} {pixel_reset - level_2}
+ {p8} {pixel_reset} {p9} {pixel_reset} {p10} {pixel_reset - level_3} {p11} {pixel_reset - level_3} {p12} {pixel_reset})
XRP0 pixel_source column0 sky130_fd_pr__res_generic_po w=1 l=210
XRP1 pixel_source column1 sky130_fd_pr__res_generic_po w=1 l=210
XRP2 pixel_source column2 sky130_fd_pr__res_generic_po w=1 l=210
XRP3 pixel_source column3 sky130_fd_pr__res_generic_po w=1 l=210
XCL0A column0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL0B column0 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL1A column1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL1B column1 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL2A column2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL2B column2 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL3A column3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
XCL3B column3 0 sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Start as after a full-scale row: ramp and bus at the bottom of the ramp.
.ic v(xreadout.ramp)={vofs - 1.040} v(bus)={vofs - 1.040}
