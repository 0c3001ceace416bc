.include ../circuits/readout.sp
.include ../circuits/ramp_gen.sp
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp
.include ../circuits/ramp_core.sp
.include ../circuits/ramp_buffer.sp
.include ../circuits/comparator.sp
.include ../circuits/ls_1v8_3v3.sp
.include group_load.sp

* SUPPLIES
VAVDD avdd 0 {vdd}
VLOGIC vlogic 0 {vlogic}

* REFERENCES
* Bench reference levels, each through about 200 Ohm of source resistance
VREFRST vrst_source 0 {vrst}
XRRST vrst_source vrst sky130_fd_pr__res_generic_po w=1 l=4.2
VREFOFS vofs_source 0 {vofs}
XROFS vofs_source vofs sky130_fd_pr__res_generic_po w=1 l=4.2
VREFDMP vdmp_source 0 {vdmp}
XRDMP vdmp_source vdmp sky130_fd_pr__res_generic_po w=1 l=4.2
IREF avdd iref 10u

* CLOCK AND LOGIC
* Pedestal 0 unless a bench sets another after its include of this file
.param pedestal=0
VRSTN rstn_a 0 pwl(0 0 12n 0 12.2n {vlogic})
* range_change = 1 runs the first row in the other range and switches in the second row's auto-zero,
* while every unit is on DUMP, as a range written between frames.
.param range_change=0
VRANGE range_a 0 pwl(0 {vlogic * abs(range - range_change)} {start + row + 60n} {vlogic * abs(range - range_change)}
+ {start + row + 60.5n} {vlogic * range})
VKD2 kd2_a 0 {vlogic * floor(knee_dly / 4)}
VKD1 kd1_a 0 {vlogic * (floor(knee_dly / 2) - 2 * floor(knee_dly / 4))}
VKD0 kd0_a 0 {vlogic * (knee_dly - 2 * floor(knee_dly / 2))}
VKF1 kf1_a 0 {vlogic * floor(knee_fine / 2)}
VKF0 kf0_a 0 {vlogic * (knee_fine - 2 * floor(knee_fine / 2))}
VPD1 pd1_a 0 {vlogic * floor(pedestal / 2)}
VPD0 pd0_a 0 {vlogic * (pedestal - 2 * floor(pedestal / 2))}
* Slope trim at 3, untrimmed
VTRIM2 trim2_source 0 0
VTRIM1 trim1_source 0 {vlogic}
VTRIM0 trim0_source 0 {vlogic}
XRTRIM2 trim2_source trim2 sky130_fd_pr__res_generic_po w=1 l=21
XRTRIM1 trim1_source trim1 sky130_fd_pr__res_generic_po w=1 l=21
XRTRIM0 trim0_source trim0 sky130_fd_pr__res_generic_po w=1 l=21

AIN [rstn_a range_a kd2_a kd1_a kd0_a kf1_a kf0_a pd1_a pd0_a out3 out2 out1 out0]
+ [d_rstn d_range d_kd2 d_kd1 d_kd0 d_kf1 d_kf0 d_pd1 d_pd0 d_c3 d_c2 d_c1 d_c0] logic_in
* The 100 MHz clock stays digital: as an analog pulse its 2200 edges set the simulator's steps.
ACLOCK clock_control d_clk clock
.model clock d_osc cntl_array=[0 1] freq_array=[100meg 100meg] init_phase=180
VCLOCK clock_control 0 0.5
* The synchroniser samples a comparator output directly, so its bridge adds no delay of its own.
.model logic_in adc_bridge in_low={vlogic / 2} in_high={vlogic / 2} rise_delay=1p fall_delay=1p
ALOGIC [d_clk d_rstn d_range d_kd2 d_kd1 d_kd0 d_kf1 d_kf0 d_pd1 d_pd0 d_c3 d_c2 d_c1 d_c0]
+ [d_rst_n d_ofs d_az_n d_az2_n d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0] control
* Outputs follow each clock edge by 1 ns, no less than the longest time step (1 ns), since a shorter
* delay makes d_cosim cut an accepted step and Icarus cannot go back in time. The lines must trail the
* counting edge as closely as a flip-flop's 0.38 ns do: each extra nanosecond moves the ramp against the
* counters and reads segment 2 about 0.3 LSB high against segment 1.
.model control d_cosim simulation="ivlng" delay=1n sim_args=["$ROOT/build/cosim/logic_cosim.vvp"]
AOUT [d_rst d_ofs d_az d_az2 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0]
+ [l_rst l_ofs l_az l_az2 l_en15 l_en14 l_en13 l_en12 l_en11 l_en10 l_en9 l_en8 l_en7 l_en6 l_en5 l_en4 l_en3 l_en2 l_en1 l_en0] logic_out
ARESTORE_RST d_rst_n d_rst restore
ARESTORE_AZ d_az_n d_az restore
ARESTORE_AZ2 d_az2_n d_az2 restore
.model restore d_inverter rise_delay=1p fall_delay=1p
.model logic_out dac_bridge out_low=0 out_high={vlogic} t_rise=0.5n t_fall=0.5n
* The clock as a waveform, for benches that time phases from its edges
ACLOCKOUT [d_clk] [l_clk] logic_out

* DRIVERS
* Each logic line reaches its level shifter through about 1 kOhm, a standard cell's output.
XDRST l_rst rst sky130_fd_pr__res_generic_po w=1 l=21
XDOFS l_ofs ofs sky130_fd_pr__res_generic_po w=1 l=21
XDAZ l_az az sky130_fd_pr__res_generic_po w=1 l=21
XDAZ2 l_az2 az2 sky130_fd_pr__res_generic_po w=1 l=21
XDEN15 l_en15 en15 sky130_fd_pr__res_generic_po w=1 l=21
XDEN14 l_en14 en14 sky130_fd_pr__res_generic_po w=1 l=21
XDEN13 l_en13 en13 sky130_fd_pr__res_generic_po w=1 l=21
XDEN12 l_en12 en12 sky130_fd_pr__res_generic_po w=1 l=21
XDEN11 l_en11 en11 sky130_fd_pr__res_generic_po w=1 l=21
XDEN10 l_en10 en10 sky130_fd_pr__res_generic_po w=1 l=21
XDEN9 l_en9 en9 sky130_fd_pr__res_generic_po w=1 l=21
XDEN8 l_en8 en8 sky130_fd_pr__res_generic_po w=1 l=21
XDEN7 l_en7 en7 sky130_fd_pr__res_generic_po w=1 l=21
XDEN6 l_en6 en6 sky130_fd_pr__res_generic_po w=1 l=21
XDEN5 l_en5 en5 sky130_fd_pr__res_generic_po w=1 l=21
XDEN4 l_en4 en4 sky130_fd_pr__res_generic_po w=1 l=21
XDEN3 l_en3 en3 sky130_fd_pr__res_generic_po w=1 l=21
XDEN2 l_en2 en2 sky130_fd_pr__res_generic_po w=1 l=21
XDEN1 l_en1 en1 sky130_fd_pr__res_generic_po w=1 l=21
XDEN0 l_en0 en0 sky130_fd_pr__res_generic_po w=1 l=21

* READOUT
XREADOUT avdd 0 vlogic iref vrst vofs vdmp trim2 trim1 trim0 rst ofs az az2
+ en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0
+ column0 column1 column2 column3 out0 out1 out2 out3 bus readout

* Each output drives the logic's synchroniser through a kit inverter's input.
XLOAD0 out0 0 0 vlogic vlogic load0 sky130_fd_sc_hd__inv_1
XLOAD1 out1 0 0 vlogic vlogic load1 sky130_fd_sc_hd__inv_1
XLOAD2 out2 0 0 vlogic vlogic load2 sky130_fd_sc_hd__inv_1
XLOAD3 out3 0 0 vlogic vlogic load3 sky130_fd_sc_hd__inv_1
