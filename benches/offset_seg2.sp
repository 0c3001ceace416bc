Sevlin column offset after CDS in segment 2: four columns at three levels, a row each, from comparator edge times
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param groups=1
.include offset_fixture.sp

* COLUMNS
* Four real columns; the control section sets their level for each row.
xgroup1 avdd vlogic bus az az2 vbt column_group level=0.80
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
.csparam pixel_reset={pixel_reset} t_step={t_step} t_step_end={t_step_end}

.control
set num_threads=1
save v(bus) v(xgroup1.xcolumns.out0) v(xgroup1.xcolumns.out1) v(xgroup1.xcolumns.out2) v(xgroup1.xcolumns.out3)
let logic_rail = @vvlogic[dc]
let threshold = logic_rail / 2
set half = "$&threshold"

* Three levels over segment 2, each a row of its own from the same start as after a full-scale row.
* Each row stops once every column has fired in the signal ramp; a column that has not fired by the
* end of the row leaves its edge unmeasured, which voids the run.
foreach level 0.30 0.55 0.80
  let signal_level = pixel_reset - $level
  alter @v.xgroup1.vpixel[pwl] = [ 0 $&pixel_reset $&t_step $&pixel_reset $&t_step_end $&signal_level ]
  delete all
  stop when time > $&t_signal when v(xgroup1.xcolumns.out0) > $half when v(xgroup1.xcolumns.out1) > $half when v(xgroup1.xcolumns.out2) > $half when v(xgroup1.xcolumns.out3) > $half
  tran 0.5n $&t_row_end 0 100n

* Edge times of each column
  let reset_edges = vector(4)
  let signal_edges = vector(4)
  foreach column 0 1 2 3
    meas tran reset_edge when v(xgroup1.xcolumns.out$column)=$half rise=1 from=$&t_reset
    meas tran signal_edge when v(xgroup1.xcolumns.out$column)=$half rise=1 from=$&t_signal
    let reset_edges[$column] = reset_edge
    let signal_edges[$column] = signal_edge
    unlet reset_edge signal_edge
  end

* Bus slopes of segment 1 (signal ramp, before the knee) and of segment 2 (from the knee's settling
* to just before the first crossing)
  let slope_from = t_signal + 100n
  let slope_to = t_knee - 100n
  meas tran bus_from find v(bus) at=$&slope_from
  meas tran bus_to find v(bus) at=$&slope_to
  let slope_one = (bus_from - bus_to) / (slope_to - slope_from)
  unlet bus_from bus_to
  let slope_from = t_knee + 40n
  let slope_to = vecmin(signal_edges) - 10n
  meas tran bus_from find v(bus) at=$&slope_from
  meas tran bus_to find v(bus) at=$&slope_to
  let slope_two = (bus_from - bus_to) / (slope_to - slope_from)
  unlet bus_from bus_to

* Each column's CDS result less the four-column mean; the ramp starts and the knee are common and cancel.
* A result that could not be formed keeps a start value of its own, 1e9 mV apart, which fails the row.
  let cds = (vector(4) + 1) * 1e9
  foreach column 0 1 2 3
    let cds[$column] = (slope_two * signal_edges[$column] - slope_one * reset_edges[$column]) * 1000
  end
  let cds_mean = mean(cds)
  foreach column 0 1 2 3
    let deviation_mv = cds[$column] - cds_mean
    print deviation_mv
  end
end
rusage totalcputime
.endc
.end
