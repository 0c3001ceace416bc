vbn_settling
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp

* VBN carries the gates of every sink stack (about 72 pF) on the 1 uA copy, so it settles slowly. The
* bias block and the sink array, segment 1 of the 1.024 V range (units 0 to 3) on RAMP, RAMP and DUMP
* held at mid-ramp. AVDD rises at power-up, then IREF; later a trim write moves TRIM from 3 to 4.
* The figures are the times from each step until the segment-1 current stays within 0.05 % of the
* value it ends at, each window three or more times longer than the time it reports.

* Trapezoidal integration rings on RAMP's current by 1.5 % from step to step once the steps grow long
* (RAMP is held by a source); Gear's method does not
.option method=gear

.param tsupply=1u tref=2u tedge=100n ttrim=400u tend=600u

* SUPPLIES AND REFERENCES
* AVDD ramps up in 1 us, IREF follows with a 100 ns edge
vavdd avdd 0 pwl(0 0 {tsupply} {vdd})
iref avdd iref pwl(0 0 {tref} 0 {tref + tedge} 10u)
vramp ramp 0 1.95
vdump dump 0 1.95

* TRIM 3 until the trim write, then 4, with 1 ns edges at the level shifters' AVDD level
vtrim2 trim2 0 pwl(0 0 {ttrim} 0 {ttrim + 1n} {vdd})
vtrim1 trim1 0 pwl(0 0 {tsupply} {vdd} {ttrim} {vdd} {ttrim + 1n} 0)
vtrim0 trim0 0 pwl(0 0 {tsupply} {vdd} {ttrim} {vdd} {ttrim + 1n} 0)
ven0 en0 0 pwl(0 0 {tsupply} {vdd})
ven1 en1 0 pwl(0 0 {tsupply} {vdd})
ven2 en2 0 pwl(0 0 {tsupply} {vdd})
ven3 en3 0 pwl(0 0 {tsupply} {vdd})
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0
ven8 en8 0 0
ven9 en9 0 0
ven10 en10 0 0
ven11 en11 0 0
ven12 en12 0 0
ven13 en13 0 0
ven14 en14 0 0
ven15 en15 0 0

xbias avdd 0 iref trim2 trim1 trim0 vbn vbnc vbp vbpc vbt bias_mirror
xarray avdd 0 vbn vbnc ramp dump en15 en14 en13 en12 en11 en10 en9 en8 en7 en6 en5 en4 en3 en2 en1 en0 sink_array

.control
set num_threads=1
save v(vbn) i(vramp)
* From AVDD = 0 and IREF = 0, so the run starts from the unpowered state
* The times of the .param line: tref, ttrim and tend, and 1 us more so that tend lies inside the run
tran 50n 601u 0 200n uic
let current = -i(vramp)
let start = 2u
let write = 400u
let stop = 600u
meas tran trimmed find current at=$&stop
* The power-up window ends just before the trim write
let early = write - 1u
meas tran powered_end find current at=$&early
let error = abs(current/powered_end - 1)
meas tran powerup_last when error=5e-4 cross=last from=$&start to=$&early
let error2 = abs(current/trimmed - 1)
meas tran trim_last when error2=5e-4 cross=last from=$&write to=$&stop
let powerup_us = (powerup_last - start)*1e6
let trim_us = (trim_last - write)*1e6
* Each window's drift over its last 20 us, against the 0.05 % band
let late1 = early - 20u
let late2 = stop - 20u
meas tran powered_late find current at=$&late1
meas tran trimmed_late find current at=$&late2
let drift_powerup_pct = abs(powered_late/powered_end - 1)*100
let drift_trim_pct = abs(trimmed_late/trimmed - 1)*100
let seg1_trim3_ua = powered_end*1e6
let seg1_trim4_ua = trimmed*1e6
let step_pct = (trimmed/powered_end - 1)*100
echo "powerup_settle_us = $&powerup_us"
echo "trim_settle_us = $&trim_us"
echo "drift_powerup_pct = $&drift_powerup_pct"
echo "drift_trim_pct = $&drift_trim_pct"
echo "seg1_trim3_ua = $&seg1_trim3_ua"
echo "seg1_trim4_ua = $&seg1_trim4_ua"
echo "trim_step_pct = $&step_pct"
rusage totalcputime
.endc
.end
