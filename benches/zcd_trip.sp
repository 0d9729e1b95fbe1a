spazc_zcd trip point, input capacitance and noise
* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddz vddz 0 {vdd}
ib vdd vbz 10u
xbias vbz vbz 0 0 sg13_lv_nmos w=4u l=1u
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100

* CONTROLS
ven ensrc 0 {vdd}
ren ensrc en 200
vrst rst 0 0

* DIFFERENTIAL INPUT AROUND VCM
vdiff d 0 dc 0 ac 1
ezp zp vcmsrc d 0 0.5
ezn zn vcmsrc d 0 -0.5

* DETECTOR AND LOAD
xdut zp zn zc rst vddz en vbz vcm vddz 0 spazc_zcd
xload zc 0 cparasitic c=5f

.csparam vsupply={vdd}
.control
let half = vsupply/2

* trip point
dc vdiff -30m 30m 0.01m
meas dc trip when v(zc)=$&half rise=1 > /dev/null
let tripmv = trip*1e3
echo "trip_mv = $&tripmv"

* bias at the trip point
alter vdiff dc = $&trip
op
let ion = -i(vddz)*1e6
echo "zcd_balance_current_ua = $&ion"

* input capacitance with a differential drive
ac lin 1 10meg 10meg
let cin = abs(imag(i(ezp)))/(2*pi*1e7*0.5)*1e15
echo "zcd_cin_ff = $&cin"

* noise at the comparison node, referred by the low-frequency gain
ac lin 1 1k 1k
let gain = abs(v(xdut.compare))
set gainlf = "$&gain"
noise v(xdut.compare) vdiff dec 20 1k 100g
let vnin = onoise_total/$gainlf*1e6
echo "zcd_noise_uv = $&vnin"

* idle
alter ven dc = 0
op
let iidle = -i(vddz)*1e6
let zcidle = v(zc)
echo "zcd_idle_current_ua = $&iidle"
echo "zcd_idle_zc_v = $&zcidle"
.endc
.end
