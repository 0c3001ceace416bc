Sevlin analog power: AVDD and references over one row, after a first row from the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param knee_dly=6 knee_fine=2 range=0
.param vrst=2.45 vofs={vrst + 0.016} vdmp=1.95
.param level0=0.05 level1=0.20 level2=0.30 level3=0.83
.param sfgain=0.84 reset_gate={vdd - 0.4}
.param row=5.5u start=5n

.include readout_fixture.sp
.include pixels_follower.sp

.save v(l_az) v(vlogic) v(avdd) v(vrst) v(vofs_source) v(vrst_source) v(vdmp_source)
+ i(vavdd) i(vrefrst) i(vrefofs) i(vrefdmp)
.tran 0.5n {start + 2 * row + 20n} 0 5n

.control
set num_threads=1
run

* The second row, from one auto-zero to the next
meas tran logic_rail find v(vlogic) at=1n
let half = logic_rail / 2
meas tran first_az_end when v(l_az)=$&half fall=1
let row_search = first_az_end + 4u
meas tran row_start when v(l_az)=$&half rise=1 from=$&row_search
let row_end = row_start + 5.5u

* AVDD feeds the bias mirror's IREF too. References count by their magnitude: DUMP returns the idle units' current.
let avdd_power = -v(avdd) * i(vavdd)
let reference_power = abs(v(vrst_source) * i(vrefrst)) + abs(v(vofs_source) * i(vrefofs)) + abs(v(vdmp_source) * i(vrefdmp))
meas tran avdd_mw avg avdd_power from=$&row_start to=$&row_end
meas tran reference_mw avg reference_power from=$&row_start to=$&row_end
let analog_mw = (avdd_mw + reference_mw) * 1000
let avdd_ua = avdd_mw / v(avdd)[0] * 1e6
print analog_mw avdd_ua
.endc
.end
