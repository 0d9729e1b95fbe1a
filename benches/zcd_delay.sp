spazc_zcd delay from the summing-node crossing to zc
.param slope=16
.param separation={0.38*vdd/1.2}
.param tconnect=6.2n
.param tramp=6.5n

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
vddz vddz 0 {vdd}
ib vdd vbz 10u
xbias vbz vbz 0 0 sg13_lv_nmos w=4u l=1u
vcm vcmsrc 0 {vdd/2}
rcm vcmsrc vcm 100

* CONTROLS
ven ensrc 0 pwl(0 0 2n 0 2.2n {vdd} 64n {vdd} 64.2n 0)
ren ensrc en 200
vrst rstsrc 0 pwl(0 0 2.2n 0 2.4n {vdd} 5.8n {vdd} 6n 0)
rrst rstsrc rst 200
vconnect connect 0 pwl(0 {vdd} 2n {vdd} 2.2n 0 {tconnect} 0 {tconnect+0.2n} {vdd})
vpreset preset 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* BANK TOP PLATES
* The top plates are preset far apart, then the out nodes ramp up on the positive side and down
* on the negative side. Each divider is 400 fF from out and 400 fF to a fixed reference, and the
* out slope allows for about 0.17 pF of detector input, so the slope printed is the one measured
* at zp - zn. The bank starts connected, so rst has to pull the inputs back from the preset
* levels before the bank connects again.
.param outslope={slope*1e6/2*(800f+170f)/400f}
voutp outp 0 pwl(0 {vdd/2} {tramp} {vdd/2} 80n {vdd/2+outslope*(80n-tramp)})
voutn outn 0 pwl(0 {vdd/2} {tramp} {vdd/2} 80n {vdd/2-outslope*(80n-tramp)})
xcfp outp topp cap_cmim w=16.53u l=16.53u
xcsp topp vcmsrc cap_cmim w=16.53u l=16.53u
xcfn outn topn cap_cmim w=16.53u l=16.53u
xcsn topn vcmsrc cap_cmim w=16.53u l=16.53u
vpresetp presetp 0 {vdd/2-separation}
vpresetn presetn 0 {vdd/2+separation}
spresetp topp presetp preset 0 presetswitch
spresetn topn presetn preset 0 presetswitch
.model presetswitch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* BANK SWITCHES
* An NMOS switch at mid-rail is far above 200 ohm at the slow corners (about 50 kohm per 3 um at
* ss_cold), so the bank switch is a 200 ohm switch model here.
sbankp topp zp connect 0 bankswitch
sbankn topn zn connect 0 bankswitch
.model bankswitch sw vt={vdd/2} vh=0 ron=200 roff=1e12

* DETECTOR AND LOAD
xdut zp zn zc rst vddz en vbz vcm vddz 0 spazc_zcd
xload zc 0 cparasitic c=5f

.csparam vsupply={vdd}
.save v(zp) v(zn) v(zc) i(vddz)
.control
let half = vsupply/2
set slopes = ( 16 14 18 )
foreach s $slopes
  alterparam slope = $s
  reset
  tran 5p 70n
  let vin = v(zp) - v(zn)
  meas tran tcross when vin=0 rise=1 from=7n > /dev/null
  meas tran tzc when v(zc)=$&half rise=1 from=7n > /dev/null
  let tbefore = tcross - 1n
  let tafter = tcross + 1n
  let tquiet = tcross - 0.5n
  meas tran vbefore find vin at=$&tbefore > /dev/null
  meas tran vafter find vin at=$&tafter > /dev/null
  let slopemeasured = (vafter - vbefore)/2*1e3
  let delay = (tzc - tcross)*1e9
  echo "zcd_slope_mv_ns = $&slopemeasured"
  echo "zcd_delay_ns = $&delay"
  if $s = 16

* input difference left just before rst falls
    meas tran residual find vin at=5.8n > /dev/null
    let residualmv = residual*1e3
    echo "zcd_reset_residual_mv = $&residualmv"

* zc low from 1 ns after rst falls until the crossing, and low again after en falls
    meas tran zcearly max v(zc) from=6.9n to=$&tquiet > /dev/null
    meas tran ion avg i(vddz) from=8n to=$&tcross > /dev/null
    meas tran zcidle find v(zc) at=70n > /dev/null
    let ionua = -ion*1e6
    echo "zcd_current_ua = $&ionua"
    echo "zcd_preset_zc_v = $&zcearly"
    echo "zcd_idle_zc_v = $&zcidle"
  end
end
.endc
.end
