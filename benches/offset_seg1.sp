Sevlin column offset after CDS in segment 1: four columns at one level, from comparator edge times
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param knee_dly=6 range=0
.param vrst=2.45 vofs={vrst + 0.016} vdmp=1.95
.param row=5.5u start=5n pixel_reset={vdd - 1.4}
.param level_1=0.12 level_2=0 level_3=0

.include readout_fixture.sp
.include pixels_shared.sp

.save v(out0) v(out1) v(out2) v(out3) v(bus) v(l_ofs) v(vlogic)
.tran 0.5n {start + 300 * 10n} 0 5n

.control
set num_threads=1
run

meas tran logic_rail find v(vlogic) at=1n
let half = logic_rail / 2
meas tran reset_ramp_start when v(l_ofs)=$&half fall=1
meas tran signal_ramp_start when v(l_ofs)=$&half fall=2

* Segment-1 slope of the bus
let slope_from = signal_ramp_start + 20n
let slope_to = signal_ramp_start + 1.5u
meas tran bus_from find v(bus) at=$&slope_from
meas tran bus_to find v(bus) at=$&slope_to
let slope_one = (bus_from - bus_to) / (slope_to - slope_from)

* CDS result of each column from its two edges, then each from the mean
let cds = vector(4)
foreach column 0 1 2 3
  meas tran reset_edge when v(out$column)=$&half rise=1 from=$&reset_ramp_start
  meas tran signal_edge when v(out$column)=$&half rise=1 from=$&signal_ramp_start
  let cds[$column] = slope_one * (signal_edge - reset_edge) * 1000
end
let cds_mean = mean(cds)
foreach column 0 1 2 3
  let deviation_mv = cds[$column] - cds_mean
  print deviation_mv
end
.endc
.end
