Sevlin column offset after CDS in segment 1: four columns at one level, from comparator edge times
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param groups=1
.include offset_fixture.sp

* COLUMNS
* Four real columns at 0.12 V, in segment 1
xgroup1 avdd vlogic bus az az2 vbt column_group level=0.12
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

.control
set num_threads=1
save v(bus) v(xgroup1.xcolumns.out0) v(xgroup1.xcolumns.out1) v(xgroup1.xcolumns.out2) v(xgroup1.xcolumns.out3)
let logic_rail = @vvlogic[dc]
let threshold = logic_rail / 2
set half = "$&threshold"

* One row from count 0, stopped once every column has fired in the signal ramp; a column that has
* not fired by the end of the row leaves its edge unmeasured, which voids the run.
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

* Segment-1 slope of the bus, up to just before the first crossing
let slope_from = t_signal + 100n
let slope_to = vecmin(signal_edges) - 50n
meas tran bus_from find v(bus) at=$&slope_from
meas tran bus_to find v(bus) at=$&slope_to
let slope_one = (bus_from - bus_to) / (slope_to - slope_from)

* CDS result of each column from its two edges, then each from the mean. A result that could not be
* formed keeps a start value of its own, 1e9 mV apart, which fails the row.
let cds = (vector(4) + 1) * 1e9
foreach column 0 1 2 3
  let cds[$column] = slope_one * (signal_edges[$column] - reset_edges[$column]) * 1000
end
let cds_mean = mean(cds)
foreach column 0 1 2 3
  let deviation_mv = cds[$column] - cds_mean
  print deviation_mv
end
rusage totalcputime
.endc
.end
