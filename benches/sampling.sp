spazc_bank sampling lag, lock opening and preset through the lock
* The boost capacitors start empty, as after a power-down without references. The bank then
* samples through a preset and a ramp of 20 mV/ns a side, and lk falls as out crosses vcm.
.param slope=20e6
.param tsample=65n
.param tpreset=68n
.param tramp=70.5n
.param tcross={tramp+vdd/2/slope}
.param tstop={tcross+3n}

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vrefpsrc vrefpsrc 0 {vdd/2+0.25}
rrefp vrefpsrc vrefp 100
crefp vrefp 0 2p
vrefnsrc vrefnsrc 0 {vdd/2-0.25}
rrefn vrefnsrc vrefn 100
crefn vrefn 0 2p
vtopsrc vtopsrc 0 {vdd/2+0.15}
rtop vtopsrc vtop 100
vcmsrc vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100
ccm vcm 0 2p
ctop vtop 0 2p

* OUT: PRESET, THEN RAMP
* The preset edge of 0.4 ns pulls about 1 mA through the p-side lock.
voutpsrc outpsrc 0 pwl(0 {vdd/2} {tpreset} {vdd/2} {tpreset+0.4n} 0 {tramp} 0
+ {tstop} {slope*(tstop-tramp)})
routp outpsrc outp 50
voutnsrc outnsrc 0 pwl(0 {vdd/2} {tpreset} {vdd/2} {tpreset+0.4n} {vdd} {tramp} {vdd}
+ {tstop} {vdd-slope*(tstop-tramp)})
routn outnsrc outn 50

* CONTROLS
* lk falls one inverter delay before out crosses vcm, so lkb rises close to the crossing.
.subckt pair a y yb vdd vss wn=1u wp=2u
xna ab a vss vss sg13_lv_nmos w=1u l=0.13u
xpa ab a vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb yb a vss vss sg13_lv_nmos w={wn} l=0.13u
xpb yb a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xny y ab vss vss sg13_lv_nmos w={wn} l=0.13u
xpy y ab vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends pair
vsoin soin 0 pwl(0 0 {tsample} 0 {tsample+0.15n} {vdd})
vlkin lkin 0 pwl(0 0 {tsample} 0 {tsample+0.15n} {vdd} {tcross-0.1n} {vdd} {tcross+0.05n} 0)
vzero zero 0 0
xso soin so sob vdd 0 pair
xlk lkin lk lkb vdd 0 pair wn=3u wp=6u
xr1p zero r1p r1pb vdd 0 pair
xr2n zero r2n r2nb vdd 0 pair
xr1n zero r1n r1nb vdd 0 pair
xr2p zero r2p r2pb vdd 0 pair
xcc zero cc ccb vdd 0 pair

* DEVICE UNDER TEST
* Each top plate carries the detector's input capacitance, about 160 fF.
xdut outp outn xp xn so sob lk lkb r1p r1pb r1n r1nb r2p r2pb r2n r2nb cc ccb
+ vrefp vrefn vtop vcm vdd 0 spazc_bank
xloadp xp 0 cap_cmim w=10.3u l=10.3u
xloadn xn 0 cap_cmim w=10.3u l=10.3u
.ic v(xdut.topl)=0 v(xdut.bottoml)=0 v(xdut.topp)=0 v(xdut.bottomp)=0 v(xdut.topn)=0
+ v(xdut.bottomn)=0

.save v(outp) v(outn) v(xp) v(xn) v(vtop) v(vrefp) v(lk) v(lkb) v(so) v(xdut.sobd) v(xdut.passn) v(xdut.gl) v(xdut.gop) v(xdut.topl)
+ v(xdut.topp) v(xdut.topn) @n.xdut.xmlp.nsg13_lv_nmos[ids] @n.xdut.xmln.nsg13_lv_nmos[ids]
.csparam vsupply={vdd}
.csparam tsamplec={tsample}
.csparam tpresetc={tpreset}
.csparam trampc={tramp}
.csparam tstopc={tstop}
.control
let tend = tstopc + 2n
tran 5p $&tend
let half = vsupply/2

* BOOST RECHARGE FROM EMPTY
let fulllock = 0.99*vsupply
meas tran vrefpnow find v(vrefp) at=$&tsamplec > /dev/null
let fullout = 0.99*vrefpnow
meas tran tlock when v(xdut.topl)=$&fulllock rise=1 > /dev/null
meas tran toutp when v(xdut.topp)=$&fullout rise=1 > /dev/null
meas tran toutn when v(xdut.topn)=$&fullout rise=1 > /dev/null
let recharge = tlock
if toutp gt recharge
  let recharge = toutp
end
if toutn gt recharge
  let recharge = toutn
end
let recharge = recharge*1e9
echo "boost_recharge_ns = $&recharge"

* BOOSTS ON: 90 % OF THE SETTLED BOOST
let lockboost = v(xdut.gl) - v(vtop)
let outboost = v(xdut.gop) - v(outp)
let settled = tpresetc - 0.1n
meas tran lockfinal find lockboost at=$&settled > /dev/null
meas tran outfinal find outboost at=$&settled > /dev/null
let lockon = 0.9*lockfinal
let outon = 0.9*outfinal
meas tran tlk when v(lk)=$&half rise=1 > /dev/null
meas tran tso when v(so)=$&half rise=1 > /dev/null
meas tran tlockon when lockboost=$&lockon rise=1 from=$&tsamplec > /dev/null
meas tran touton when outboost=$&outon rise=1 from=$&tsamplec > /dev/null
let lockclose = (tlockon - tlk)*1e9
let outclose = (touton - tso)*1e9
echo "lock_close_ns = $&lockclose"
echo "out_switch_close_ns = $&outclose"

* BOOST LIFT
* sobd gates the PMOS that lifts each out boost capacitor's bottom plate to out. It must fall
* after the N side's pass gate has fallen, since XMOXN1 pulls that gate down only while the plate
* lies a threshold below so (timed to 0.1 V), and before the ramp starts.
meas tran tsobd when v(xdut.sobd)=$&half fall=1 from=$&tsamplec > /dev/null
meas tran tpass when v(xdut.passn)=0.1 fall=1 from=$&tsamplec > /dev/null
let liftdelay = (tsobd - tso)*1e9
let passlow = (tpass - tso)*1e9
echo "lift_delay_ns = $&liftdelay"
echo "pass_low_ns = $&passlow"

* PRESET THROUGH THE LOCK
let presetend = trampc
let boost = v(xdut.gl) - v(vtop)
let platep = abs(v(xp) - v(vtop))
meas tran boostmin min boost from=$&tpresetc to=$&presetend > /dev/null
meas tran plateabs max platep from=$&tpresetc to=$&presetend > /dev/null
meas tran ipeak max @n.xdut.xmlp.nsg13_lv_nmos[ids] from=$&tpresetc to=$&presetend > /dev/null
meas tran boostbefore find boost at=$&tpresetc > /dev/null
let dip = (boostbefore - boostmin)*1e3
let plate = plateabs*1e3
let ipeakma = ipeak*1e3
echo "preset_lock_current_ma = $&ipeakma"
echo "preset_plate_mv = $&plate"
echo "preset_boost_v = $&boostmin"
echo "preset_boost_dip_mv = $&dip"

* LOCK OPENING
* The lock resistance is its channel's drain-source voltage over its current.
meas tran tlkb when v(lkb)=$&half rise=1 from=$&trampc > /dev/null
let ronat = tlkb - 0.5n
let rp = abs((v(xp) - v(vtop))/@n.xdut.xmlp.nsg13_lv_nmos[ids])
let rn = abs((v(xn) - v(vtop))/@n.xdut.xmln.nsg13_lv_nmos[ids])
meas tran ronp find rp at=$&ronat > /dev/null
meas tran ronn find rn at=$&ronat > /dev/null
let roffp = 10*ronp
let roffn = 10*ronn
meas tran topenp when rp=$&roffp cross=1 from=$&ronat > /dev/null
meas tran topenn when rn=$&roffn cross=1 from=$&ronat > /dev/null
let openp = (topenp - tlkb)*1e9
let openn = (topenn - tlkb)*1e9
echo "ramp_lock_p_ohm = $&ronp"
echo "ramp_lock_n_ohm = $&ronn"
echo "lock_open_p_ns = $&openp"
echo "lock_open_n_ns = $&openn"

* SAMPLED CHARGE
* Once the lock is open the top plates follow out as xp - xn = k (vo - vo_sampled), so the
* sampled level comes from two points on the free ramp and is found again on vo.
let vo = v(outp) - v(outn)
let vx = v(xp) - v(xn)
let t1 = tlkb + 1n
let t2 = tstopc - 0.2n
meas tran vo1 find vo at=$&t1 > /dev/null
meas tran vo2 find vo at=$&t2 > /dev/null
meas tran vx1 find vx at=$&t1 > /dev/null
meas tran vx2 find vx at=$&t2 > /dev/null
let k = (vx2 - vx1)/(vo2 - vo1)
let vosampled = vo2 - vx2/k
meas tran tsampled when vo=$&vosampled cross=1 from=$&trampc > /dev/null
let lag = (tlkb - tsampled)*1e9
echo "coupling_ratio = $&k"
echo "sample_lag_ns = $&lag"
.endc
.end
