Sevlin conversion: four columns at four levels, two rows, the second judged
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param knee_dly=5 knee_fine=0 range=0
.param vrst=2.45 vofs={vrst + 0.0174} vdmp=1.95
* Two levels on each side of the knee, each at least 15 LSB from the knee window and 40 LSB under full
* scale at every corner: the code gain reaches 1.19 at ss_cold and 0.92 at ff_hot at TRIM 3
.param level0=0.05 level1=0.185 level2=0.30 level3=0.80
.param sfgain=0.84 reset_gate={vdd - 0.4}
.param row=5.5u start=5n

.include readout_fixture.sp

.include pixels_follower.sp

.save v(out0) v(out1) v(out2) v(out3) v(column0) v(column1) v(column2) v(column3) v(bus) v(vrst)
+ v(l_ofs) v(l_az) v(l_en4) v(xreadout.ramp) v(vlogic) v(l_clk)
.tran 0.5n {start + 2 * row + 100n} 0 1n

.control
set num_threads=1
run

* Second row: its phases, each from the clock edge that starts it (the lines follow 1 ns later)
meas tran logic_rail find v(vlogic) at=1n
let half = logic_rail / 2
meas tran first_ramp when v(l_ofs)=$&half fall=1
let row_search = first_ramp + 4u
meas tran row_line when v(l_az)=$&half rise=1 from=$&row_search
meas tran reset_line when v(l_ofs)=$&half fall=1 from=$&row_line
meas tran signal_line when v(l_ofs)=$&half fall=2 from=$&row_line
let knee_search = signal_line + 1u
meas tran knee_line when v(l_en4)=$&half rise=1 from=$&knee_search
let edge_search = row_line - 8n
meas tran row_start when v(l_clk)=$&half rise=1 from=$&edge_search
let edge_search = reset_line - 8n
meas tran reset_ramp_start when v(l_clk)=$&half rise=1 from=$&edge_search
let edge_search = signal_line - 8n
meas tran signal_ramp_start when v(l_clk)=$&half rise=1 from=$&edge_search
let edge_search = knee_line - 8n
meas tran knee_start when v(l_clk)=$&half rise=1 from=$&edge_search

* Bus back at VRST when auto-zero ends
let az_end = row_start + 179n
meas tran bus_at_az find v(bus) at=$&az_end
meas tran vrst_at_az find v(vrst) at=$&az_end
let bus_az_error_mv = (bus_at_az - vrst_at_az) * 1000
print bus_az_error_mv

* Levels at the column lines, at auto-zero and before the signal ramp
let before_signal = signal_ramp_start - 5n
meas tran reset0 find v(column0) at=$&az_end
meas tran reset1 find v(column1) at=$&az_end
meas tran reset2 find v(column2) at=$&az_end
meas tran reset3 find v(column3) at=$&az_end
meas tran signal0 find v(column0) at=$&before_signal
meas tran signal1 find v(column1) at=$&before_signal
meas tran signal2 find v(column2) at=$&before_signal
meas tran signal3 find v(column3) at=$&before_signal
let vin_mv_col0 = (reset0 - signal0) * 1000
let vin_mv_col1 = (reset1 - signal1) * 1000
let vin_mv_col2 = (reset2 - signal2) * 1000
let vin_mv_col3 = (reset3 - signal3) * 1000
print vin_mv_col0 vin_mv_col1 vin_mv_col2 vin_mv_col3

* Comparator edges of the second row
meas tran reset_edge_col0 when v(out0)=$&half rise=1 from=$&reset_ramp_start
meas tran reset_edge_col1 when v(out1)=$&half rise=1 from=$&reset_ramp_start
meas tran reset_edge_col2 when v(out2)=$&half rise=1 from=$&reset_ramp_start
meas tran reset_edge_col3 when v(out3)=$&half rise=1 from=$&reset_ramp_start
meas tran signal_edge_col0 when v(out0)=$&half rise=1 from=$&signal_ramp_start
meas tran signal_edge_col1 when v(out1)=$&half rise=1 from=$&signal_ramp_start
meas tran signal_edge_col2 when v(out2)=$&half rise=1 from=$&signal_ramp_start
meas tran signal_edge_col3 when v(out3)=$&half rise=1 from=$&signal_ramp_start

* Lag: comparator edge after the ramp node crosses each pixel, both taken from auto-zero
meas tran ramp_at_az find v(xreadout.ramp) at=$&az_end
let cross0 = (v(xreadout.ramp) - ramp_at_az) - (v(column0) - reset0)
let cross1 = (v(xreadout.ramp) - ramp_at_az) - (v(column1) - reset1)
let cross2 = (v(xreadout.ramp) - ramp_at_az) - (v(column2) - reset2)
let cross3 = (v(xreadout.ramp) - ramp_at_az) - (v(column3) - reset3)
meas tran ramp_cross_col0 when cross0=0 fall=1 from=$&signal_ramp_start
meas tran ramp_cross_col1 when cross1=0 fall=1 from=$&signal_ramp_start
meas tran ramp_cross_col2 when cross2=0 fall=1 from=$&signal_ramp_start
meas tran ramp_cross_col3 when cross3=0 fall=1 from=$&signal_ramp_start
.endc
.end
