spazc_zcd delay from the summing-node crossing to zc
.param slope=16
.param vtop={vdd/2+0.15}
.param tlock=1n
.param tsteer=2n
.param tpreset=3n
.param tramp=5.5n
.param tstop=60n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddz vddz 0 {vdd}
iref vdd ibias 10u
vpd pd 0 0
xbias ibias pd vbz vbp vbpc vbn vbnc vdd 0 spazc_bias
vtop topsrc 0 {vtop}
rtop topsrc top 50
vfix fixsrc 0 {vdd/2}
rfix fixsrc fix 50

* STEERING AND BLANKING
* The tail sits on bank B's pair until tsteer, then moves to bank A as at the start of a transfer.
vena enasrc 0 pwl(0 0 {tsteer} 0 {tsteer+0.1n} {vdd})
rena enasrc ena 500
venb enbsrc 0 pwl(0 {vdd} {tsteer} {vdd} {tsteer+0.1n} 0)
renb enbsrc enb 500
vhold holdsrc 0 pwl(0 0 {tramp} 0 {tramp+0.1n} {vdd})
rhold holdsrc holdb 500

* BANK A AS THE MDAC
* The top plates are locked to vtop and float from tlock. The out nodes then jump to the rails as
* in the preset and ramp back. The out slope allows for about 0.15 pF of detector input a side,
* and the slope printed is the one measured on the top plates.
.param outslope={slope*1e6/2*(800f+150f)/400f}
voutp outp 0 pwl(0 {vdd/2} {tpreset} {vdd/2} {tpreset+0.3n} 0 {tramp} 0 {tstop} {outslope*(tstop-tramp)})
voutn outn 0 pwl(0 {vdd/2} {tpreset} {vdd/2} {tpreset+0.3n} {vdd} {tramp} {vdd} {tstop} {vdd-outslope*(tstop-tramp)})
xcfap outp xap cap_cmim w=16.28u l=16.28u
xcsap xap fix cap_cmim w=16.28u l=16.28u
xcfan outn xan cap_cmim w=16.28u l=16.28u
xcsan xan fix cap_cmim w=16.28u l=16.28u
slockp xap top lock 0 lockswitch
slockn xan top lock 0 lockswitch
vlock lock 0 pwl(0 {vdd} {tlock} {vdd} {tlock+0.1n} 0)
.model lockswitch sw vt={vdd/2} vh=0 ron=150 roff=1e12

* BANK B SAMPLING
rlockbp top xbp 150
rlockbn top xbn 150
xcbp xbp fix cap_cmim w=23.04u l=23.04u
xcbn xbn fix cap_cmim w=23.04u l=23.04u

* DETECTOR AND LOAD
xdut xap xan xbp xbn zc ena enb holdb vbz vddz 0 spazc_zcd
xload zc 0 cparasitic c=8f

.csparam vsupply={vdd}
.csparam tsteerc={tsteer}
.save v(xap) v(xan) v(zc) v(xdut.tail) @n.xdut.xmt.nsg13_lv_nmos[ids] @n.xdut.xmt.nsg13_lv_nmos[vdss]
.control
let half = vsupply/2
set slopes = ( 16 14 18 )
foreach s $slopes
  alterparam slope = $s
  reset
  tran 5p 60n
  let vin = v(xap) - v(xan)
  let vcm = (v(xap) + v(xan))/2
  meas tran tcross when vin=0 rise=1 from=6n > /dev/null
  meas tran tzc when v(zc)=$&half rise=1 from=6n > /dev/null
  let tbefore = tcross - 1n
  let tafter = tcross + 1n
  meas tran vbefore find vin at=$&tbefore > /dev/null
  meas tran vafter find vin at=$&tafter > /dev/null
  let slopemeasured = (vafter - vbefore)/2*1e3
  let delay = (tzc - tcross)*1e9
  echo "zcd_slope_mv_ns = $&slopemeasured"
  echo "zcd_delay_ns = $&delay"
  if $s = 16

* tail at the crossing
    meas tran vtail find v(xdut.tail) at=$&tcross > /dev/null
    meas tran itail find @n.xdut.xmt.nsg13_lv_nmos[ids] at=$&tcross > /dev/null
    meas tran vdsat find @n.xdut.xmt.nsg13_lv_nmos[vdss] at=$&tcross > /dev/null
    meas tran vcross find vcm at=$&tcross > /dev/null
    let vtailmv = vtail*1e3
    let vdsatmv = vdsat*1e3
    let itailua = itail*1e6
    echo "zcd_tail_drain_mv = $&vtailmv"
    echo "zcd_tail_vdsat_mv = $&vdsatmv"
    echo "zcd_tail_ua = $&itailua"
    echo "zcd_cross_cm_v = $&vcross"

* step on the floating top plates from the steering
    let tpre = tsteerc - 0.05n
    let tpost = tsteerc + 0.9n
    meas tran dbefore find vin at=$&tpre > /dev/null
    meas tran dafter find vin at=$&tpost > /dev/null
    meas tran cbefore find vcm at=$&tpre > /dev/null
    meas tran cafter find vcm at=$&tpost > /dev/null
    let dstep = (dafter - dbefore)*1e3
    let cstep = (cafter - cbefore)*1e3
    echo "zcd_steer_step_diff_mv = $&dstep"
    echo "zcd_steer_step_cm_mv = $&cstep"
  end
end
.endc
.end
