Sevlin VBT droop over a row with the group's load: four columns and the lumped group, every column crossing late
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param groups=1
.include offset_fixture.sp

* COLUMNS
* Four real columns at 0.98 V, crossing in the last counts of segment 2; the lumped 20 (group_load) follow
* the ramp to its end, a bright scene
xgroup1 avdd vlogic bus az az2 vbt column_group level=0.98
.param ramp1_1_0=0 ramp1_1_1=0 ramp1_1_2=0 ramp1_1_3=0 pixel1_1_0=0 pixel1_1_1=0 pixel1_1_2=0 pixel1_1_3=0
+ ramp2_1_0=0 ramp2_1_1=0 ramp2_1_2=0 ramp2_1_3=0 pixel2_1_0=0 pixel2_1_1=0 pixel2_1_2=0 pixel2_1_3=0
.ic v(xgroup1.xcolumns.xcolumn0.gate_ramp)={ramp1_1_0} v(xgroup1.xcolumns.xcolumn0.gate_pix)={pixel1_1_0}
+ v(xgroup1.xcolumns.xcolumn0.gate2_ramp)={ramp2_1_0} v(xgroup1.xcolumns.xcolumn0.gate2_pix)={pixel2_1_0}
.ic v(xgroup1.xcolumns.xcolumn1.gate_ramp)={ramp1_1_1} v(xgroup1.xcolumns.xcolumn1.gate_pix)={pixel1_1_1}
+ v(xgroup1.xcolumns.xcolumn1.gate2_ramp)={ramp2_1_1} v(xgroup1.xcolumns.xcolumn1.gate2_pix)={pixel2_1_1}
.ic v(xgroup1.xcolumns.xcolumn2.gate_ramp)={ramp1_1_2} v(xgroup1.xcolumns.xcolumn2.gate_pix)={pixel1_1_2}
+ v(xgroup1.xcolumns.xcolumn2.gate2_ramp)={ramp2_1_2} v(xgroup1.xcolumns.xcolumn2.gate2_pix)={pixel2_1_2}
.ic v(xgroup1.xcolumns.xcolumn3.gate_ramp)={ramp1_1_3} v(xgroup1.xcolumns.xcolumn3.gate_pix)={pixel1_1_3}
+ v(xgroup1.xcolumns.xcolumn3.gate2_ramp)={ramp2_1_3} v(xgroup1.xcolumns.xcolumn3.gate2_pix)={pixel2_1_3}

* VBT is read two counts after AZ2 falls, once the shifted edge has passed
.csparam droop_from={t_az2 + 2 * count} droop_back={t_back}

.control
set num_threads=1
save v(bus) v(vbt) v(xgroup1.xcolumns.out0) v(xgroup1.xcolumns.out3)
* One whole row from count 0
tran 0.5n $&t_row_end 0 100n

* VBT's level when auto-zero ends (AZ2 falls two counts after AZ), and its largest deviation from that
* level during the reset ramp and the signal ramp
meas tran vbt_az find v(vbt) at=$&droop_from
let dev = abs(v(vbt) - vbt_az)
meas tran reset_droop max dev from=$&t_reset to=$&droop_back
meas tran signal_droop max dev from=$&t_signal to=$&t_row_end
meas tran signal_at max_at dev from=$&t_signal to=$&t_row_end
let vbt_droop_mv = 1000 * max(reset_droop, signal_droop)
let vbt_reset_droop_mv = 1000 * reset_droop
let vbt_signal_droop_mv = 1000 * signal_droop
let vbt_az_v = vbt_az
print vbt_droop_mv vbt_reset_droop_mv vbt_signal_droop_mv vbt_az_v signal_at
rusage totalcputime
.endc
.end
