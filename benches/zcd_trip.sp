spazc_zcd trip point, tail, input capacitance and noise
.param vtop={vdd/2+0.15}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddz vddz 0 {vdd}
iref vdd ibias 10u
vpd pd 0 0
xbias ibias pd vbz vbp vbpc vbn vbnc vdd 0 spazc_bias
vtop top 0 {vtop}

* CONTROLS
vena ena 0 {vdd}
venb enb 0 0
vhold holdb 0 {vdd}

* DIFFERENTIAL INPUTS AROUND VTOP
* Each bank's plates are driven by its own pair of sources. The idle bank sits at vtop.
vdiffa da 0 dc 0 ac 1
eap xap top da 0 0.5
ean xan top da 0 -0.5
vdiffb db 0 dc 0 ac 0
ebp xbp top db 0 0.5
ebn xbn top db 0 -0.5

* DETECTOR AND LOAD
xdut xap xan xbp xbn zc ena enb holdb vbz vddz 0 spazc_zcd
xload zc 0 cparasitic c=8f

.csparam vsupply={vdd}
.control
let half = vsupply/2

* tail with both inputs at vtop
op
let vtail = v(xdut.tail)*1e3
let vdsat = @n.xdut.xmt.nsg13_lv_nmos[vdss]*1e3
let itail = @n.xdut.xmt.nsg13_lv_nmos[ids]*1e6
echo "zcd_tail_drain_mv = $&vtail"
echo "zcd_tail_vdsat_mv = $&vdsat"
echo "zcd_tail_ua = $&itail"
let ivtop = -i(vddz)*1e6
echo "zcd_vtop_current_ua = $&ivtop"

* trip point with the tail on pair A
dc vdiffa -20m 20m 0.01m
meas dc trip when v(zc)=$&half rise=1 > /dev/null
let tripmv = trip*1e3
echo "zcd_trip_a_mv = $&tripmv"

* supply current at the trip point
alter vdiffa dc = $&trip
op
let ion = -i(vddz)*1e6
echo "zcd_balance_current_ua = $&ion"

* input capacitance of the selected and the idle pair, differential drive
ac lin 1 10meg 10meg
let cin = abs(imag(i(eap)))/(2*pi*1e7*0.5)*1e15
echo "zcd_cin_selected_ff = $&cin"
alter vdiffa acmag = 0
alter vdiffb acmag = 1
ac lin 1 10meg 10meg
let cinidle = abs(imag(i(ebp)))/(2*pi*1e7*0.5)*1e15
echo "zcd_cin_idle_ff = $&cinidle"
alter vdiffb acmag = 0
alter vdiffa acmag = 1

* noise at the comparison node, referred by the low-frequency gain
ac lin 1 1k 1k
let gain = abs(v(xdut.compare))
set gainlf = "$&gain"
noise v(xdut.compare) vdiffa dec 20 1k 100g
let vnin = onoise_total/$gainlf*1e6
echo "zcd_noise_uv = $&vnin"

* trip point with the tail on pair B
alter vdiffa dc = 0
alter vena dc = 0
alter venb dc = $&vsupply
dc vdiffb -20m 20m 0.01m
meas dc tripb when v(zc)=$&half rise=1 > /dev/null
let tripbmv = tripb*1e3
echo "zcd_trip_b_mv = $&tripbmv"

* idle, then power-down with vbz clamped
alter venb dc = 0
op
let iidle = -i(vddz)*1e6
let zcidle = v(zc)
echo "zcd_idle_current_ua = $&iidle"
echo "zcd_idle_zc_v = $&zcidle"
alter vpd dc = $&vsupply
op
let ipd = -i(vddz)*1e6
echo "zcd_pd_current_ua = $&ipd"
.endc
.end
