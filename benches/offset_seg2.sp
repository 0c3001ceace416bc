Sevlin column offset after CDS in segment 2: four columns at three levels, a row each, from comparator edge times
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param knee_dly=6 range=0
.param vrst=2.45 vofs={vrst + 0.016} vdmp=1.95
.param row=5.5u start=5n pixel_reset={vdd - 1.4}
* The top level first, so that each row starts after a deep ramp
.param level_1=0.80 level_2=0.30 level_3=0.55

.include readout_fixture.sp
.include pixels_shared.sp

.save v(out0) v(out1) v(out2) v(out3) v(bus) v(l_ofs) v(l_az) v(l_en4) v(vlogic)
.tran 0.5n {start + 2 * row + 530 * 10n} 0 5n

.control
set num_threads=1
run

meas tran logic_rail find v(vlogic) at=1n
let half = logic_rail / 2
let row_start = 0
let cds = vector(4)

foreach row_number 1 2 3
  if $row_number > 1
    let row_search = row_start + 5.4u
    meas tran row_start when v(l_az)=$&half rise=1 from=$&row_search
  end
  meas tran reset_ramp_start when v(l_ofs)=$&half fall=1 from=$&row_start
  meas tran signal_ramp_start when v(l_ofs)=$&half fall=2 from=$&row_start
  let knee_search = signal_ramp_start + 1u
  meas tran knee_start when v(l_en4)=$&half rise=1 from=$&knee_search

* Bus slopes of the reset ramp and of segment 2
  let slope_from = reset_ramp_start + 20n
  let slope_to = reset_ramp_start + 600n
  meas tran bus_from find v(bus) at=$&slope_from
  meas tran bus_to find v(bus) at=$&slope_to
  let slope_one = (bus_from - bus_to) / (slope_to - slope_from)
  let slope_from = knee_start + 150n
  let slope_to = knee_start + 450n
  meas tran bus_from find v(bus) at=$&slope_from
  meas tran bus_to find v(bus) at=$&slope_to
  let slope_two = (bus_from - bus_to) / (slope_to - slope_from)

* Each column's CDS result less the four-column mean; the ramp starts are common and cancel
  foreach column 0 1 2 3
    meas tran reset_edge when v(out$column)=$&half rise=1 from=$&reset_ramp_start
    meas tran signal_edge when v(out$column)=$&half rise=1 from=$&signal_ramp_start
    let cds[$column] = (slope_two * signal_edge - slope_one * reset_edge) * 1000
  end
  let cds_mean = mean(cds)
  foreach column 0 1 2 3
    let deviation_mv = cds[$column] - cds_mean
    print deviation_mv
  end
end
.endc
.end
