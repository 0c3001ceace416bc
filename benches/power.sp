Sevlin analog power: AVDD and references over one row, after a first row from the operating point
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* Defaults for hand runs; signoff sets vdd and vlogic for each corner.
.param vdd=3.3 vlogic=1.8
.param knee_dly=5 knee_fine=0 range=0
.param vrst=2.45 vofs={vrst + 0.0174} vdmp=1.95
.param level0=0.05 level1=0.185 level2=0.30 level3=0.80
.param sfgain=0.84 reset_gate={vdd - 0.4}
.param row=5.5u start=5n

.include readout_fixture.sp
.include pixels_follower.sp

.save v(l_az) v(vlogic) v(avdd) v(vrst) v(vofs_source) v(vrst_source) v(vdmp_source)
+ i(vavdd) i(vrefrst) i(vrefofs) i(vrefdmp)
.tran 0.5n {start + 2 * row + 20n} 0 1n

.control
set num_threads=1

* BLOCK CURRENTS
* .probe reaches top-level instances only, so a block's supply current is the sum of its own devices'
* currents, saved by name: id and isub of each PMOS with source and bulk on the rail (id reads positive
* from the source; isub enters by the bulk), each poly load's head resistor, the MIM plates on AVDD. Left
* out: junction leakage and the drawn sink array's 16 enable inverters. Hazard: a drawn block's devices
* are renumbered, and their names here must follow (tests/test_power_bench.py checks the lists).
set pfet = msky130_fd_pr__pfet_g5v0d10v5
set shifters = ( rst ofs az az2 en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 trim2 trim1 trim0 )
set bias_pfets = ( xmf1 xmf2 xmf3 xmf4 xmf5 xmf6 xmf7 xmf8 xmf9 xmf10 xm11 xm21 xm10 xm15 xm16 xm18 xm18b xm18c xm18d )
set core_pfets = ( xm3 xm7 )
set buffer_pfets = ( xm8 xm10 xm3 xm4 xm6 )
set column_pfets = ( xmazp xmaz2p xm3diode_pix xm3diode_ramp xm3copy_ramp xm3up )
set column_loads = ( xr1pix xr1ramp xr2pix xr2ramp )
set shifter_pfets = ( xm5 xm6 xm8 xm10 )
* The rest of the group (benches/group_load.sp): each of its 40 line inputs draws through its complement PMOS.
set group_inputs = ( xaz1 xaz2 xaz3 xaz4 xaz5 xaz6 xaz7 xaz8 xaz9 xaz10 xaz11 xaz12 xaz13 xaz14 xaz15 xaz16 xaz17 xaz18 xaz19 xaz20 xaz2_1 xaz2_2 xaz2_3 xaz2_4 xaz2_5 xaz2_6 xaz2_7 xaz2_8 xaz2_9 xaz2_10 xaz2_11 xaz2_12 xaz2_13 xaz2_14 xaz2_15 xaz2_16 xaz2_17 xaz2_18 xaz2_19 xaz2_20 )
set group_pfets = ( xmp )
save i(vlogic) @iref[current]
foreach d $bias_pfets
  save @m.xreadout.xgen.xbias.{$d}.{$pfet}[id] @m.xreadout.xgen.xbias.{$d}.{$pfet}[isub]
end
save @c.xreadout.xgen.xbias.xc1.c1[i] @c.xreadout.xgen.xbias.xc2.c1[i]
foreach d $core_pfets
  save @m.xreadout.xgen.xcore.{$d}.{$pfet}[id] @m.xreadout.xgen.xcore.{$d}.{$pfet}[isub]
end
foreach d $buffer_pfets
  save @m.xreadout.xbuf.{$d}.{$pfet}[id] @m.xreadout.xbuf.{$d}.{$pfet}[isub]
end
foreach n 0 1 2 3
  foreach d $column_pfets
    save @m.xreadout.xcol{$n}.{$d}.{$pfet}[id] @m.xreadout.xcol{$n}.{$d}.{$pfet}[isub]
  end
  foreach r $column_loads
    save @r.xreadout.xcol{$n}.{$r}.x0.rhead[i]
  end
end
foreach l $shifters
  foreach d $shifter_pfets
    save @m.xreadout.xls_{$l}.{$d}.{$pfet}[id] @m.xreadout.xls_{$l}.{$d}.{$pfet}[isub]
  end
end
foreach g $group_inputs
  foreach d $group_pfets
    save @m.xreadout.xgroup.{$g}.{$d}.{$pfet}[id] @m.xreadout.xgroup.{$g}.{$d}.{$pfet}[isub]
  end
end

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

* POWER BY BLOCK
* Over the same row. A MIM plate's current reads positive into the plate on AVDD.
let gen_i = -@c.xreadout.xgen.xbias.xc1.c1[i] - @c.xreadout.xgen.xbias.xc2.c1[i]
foreach d $bias_pfets
  let gen_i = gen_i + @m.xreadout.xgen.xbias.{$d}.{$pfet}[id] + @m.xreadout.xgen.xbias.{$d}.{$pfet}[isub]
end
foreach d $core_pfets
  let gen_i = gen_i + @m.xreadout.xgen.xcore.{$d}.{$pfet}[id] + @m.xreadout.xgen.xcore.{$d}.{$pfet}[isub]
end
let buf_i = 0 * gen_i
foreach d $buffer_pfets
  let buf_i = buf_i + @m.xreadout.xbuf.{$d}.{$pfet}[id] + @m.xreadout.xbuf.{$d}.{$pfet}[isub]
end
let ls_i = 0 * gen_i
foreach l $shifters
  foreach d $shifter_pfets
    let ls_i = ls_i + @m.xreadout.xls_{$l}.{$d}.{$pfet}[id] + @m.xreadout.xls_{$l}.{$d}.{$pfet}[isub]
  end
end
let group_i = 0 * gen_i
foreach g $group_inputs
  foreach d $group_pfets
    let group_i = group_i + @m.xreadout.xgroup.{$g}.{$d}.{$pfet}[id] + @m.xreadout.xgroup.{$g}.{$d}.{$pfet}[isub]
  end
end
let group_p = v(avdd) * group_i * 1e6
meas tran group_load_uw avg group_p from=$&row_start to=$&row_end
let gen_p = v(avdd) * gen_i * 1e6
let buf_p = v(avdd) * buf_i * 1e6
let ls_p = v(avdd) * ls_i * 1e6
meas tran generator_uw avg gen_p from=$&row_start to=$&row_end
meas tran buffer_uw avg buf_p from=$&row_start to=$&row_end
meas tran level_shifters_uw avg ls_p from=$&row_start to=$&row_end
foreach n 0 1 2 3
  let col_i = 0 * gen_i
  foreach d $column_pfets
    let col_i = col_i + @m.xreadout.xcol{$n}.{$d}.{$pfet}[id] + @m.xreadout.xcol{$n}.{$d}.{$pfet}[isub]
  end
  foreach r $column_loads
    let col_i = col_i + @r.xreadout.xcol{$n}.{$r}.x0.rhead[i]
  end
  let col_p = v(avdd) * col_i * 1e6
  meas tran comparator_col{$n}_uw avg col_p from=$&row_start to=$&row_end
end
* IREF's 10 uA comes from AVDD on this bench.
let iref_p = v(avdd) * @iref[current] * 1e6
meas tran iref_uw avg iref_p from=$&row_start to=$&row_end
* VLOGIC feeds the comparators' output stages, the level shifters' low side and the four load inverters;
* the logic runs in d_cosim and draws nothing from it.
let vlogic_p = -v(vlogic) * i(vlogic) * 1e6
meas tran vlogic_uw avg vlogic_p from=$&row_start to=$&row_end
let references_uw = reference_mw * 1e6
print references_uw

* SUM CHECK
* The parts against AVDD's total: what is left out stays under 1 uW at every corner.
let comparators_uw = comparator_col0_uw + comparator_col1_uw + comparator_col2_uw + comparator_col3_uw
let block_sum_uw = generator_uw + buffer_uw + comparators_uw + level_shifters_uw + iref_uw + group_load_uw
let block_residual_uw = avdd_mw * 1e6 - block_sum_uw
print block_sum_uw block_residual_uw
.endc
.end
