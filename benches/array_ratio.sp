array_ratio
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/bias_mirror.sp
.include ../circuits/sink_array.sp

* The sink array alone on its bias block, DC. RAMP and DUMP are held at mid-ramp, so every unit sees
* the drain voltage it has halfway down the signal ramp whichever way it is steered.

* SUPPLIES AND REFERENCES
vavdd avdd 0 {vdd}
iref avdd iref 10u
vramp ramp 0 1.95
vdump dump 0 1.95

* TRIM 3, as every bench; trim lines and enables at the level shifters' AVDD level
vtrim2 trim2 0 0
vtrim1 trim1 0 {vdd}
vtrim0 trim0 0 {vdd}
ven0 en0 0 {vdd}
ven1 en1 0 {vdd}
ven2 en2 0 0
ven3 en3 0 0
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
let high = @vavdd[dc]
set high = "$&high"
* 0.512 V range: segment 1 is units 0 and 1, segment 2 units 0 to 7
op
let current = -i(vramp)
set two = "$&current"
alter ven2 dc = $high
alter ven3 dc = $high
op
let current = -i(vramp)
set four = "$&current"
alter ven4 dc = $high
alter ven5 dc = $high
alter ven6 dc = $high
alter ven7 dc = $high
op
let current = -i(vramp)
set eight = "$&current"
alter ven8 dc = $high
alter ven9 dc = $high
alter ven10 dc = $high
alter ven11 dc = $high
alter ven12 dc = $high
alter ven13 dc = $high
alter ven14 dc = $high
alter ven15 dc = $high
op
let current = -i(vramp)
set sixteen = "$&current"
* Each op makes a new plot, so the currents are kept as variables
let ratio_1v024 = $sixteen/$four
let ratio_0v512 = $eight/$two
* Segment-1 RAMP current of the 1.024 V range against IREF / 10, in percent
let seg1_error = ($four/1e-6 - 1)*100
let seg1_ua = $four*1e6
echo "ratio = $&ratio_1v024"
echo "ratio = $&ratio_0v512"
echo "seg1_current_ua = $&seg1_ua"
echo "seg1_current_error_pct = $&seg1_error"
rusage cputime
.endc
.end
