spazc_zcd delay from the summing-node crossing to zc
.param slope=16
.param cbank=400f
.param sep={0.38*vdd/1.2}
.param tcon=6.2n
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
vrst rstsrc 0 pwl(0 {vdd} 5.8n {vdd} 6n 0)
rrst rstsrc rst 200
vcon con 0 pwl(0 0 6.2n 0 6.4n {vdd})
vpre pre 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)

* BANK TOP PLATES
* The top plates are preset far apart, then the out nodes ramp up on the positive side and down on
* the negative side. The out slope is scaled by the divider, with about 0.17 pF of detector input
* taken into account, so the slope printed is the one measured at zp - zn.
.param outslope={slope*1e6/2*(2*cbank+170f)/cbank}
voutp outp 0 pwl(0 {vdd/2} {tramp} {vdd/2} 80n {vdd/2+outslope*(80n-tramp)})
voutn outn 0 pwl(0 {vdd/2} {tramp} {vdd/2} 80n {vdd/2-outslope*(80n-tramp)})
xcfp outp tpp cap_cmim w=16.53u l=16.53u
xcsp tpp vcmsrc cap_cmim w=16.53u l=16.53u
xcfn outn tpn cap_cmim w=16.53u l=16.53u
xcsn tpn vcmsrc cap_cmim w=16.53u l=16.53u
vprep prep 0 {vdd/2-sep}
vpren pren 0 {vdd/2+sep}
spp tpp prep pre 0 preset
spn tpn pren pre 0 preset
.model preset sw vt={vdd/2} vh=0 ron=100 roff=1e12
sbp tpp zp con 0 bankswitch
sbn tpn zn con 0 bankswitch
.model bankswitch sw vt={vdd/2} vh=0 ron=200 roff=1e12

* DETECTOR AND LOAD
xdut zp zn zc rst en vbz vcm vddz 0 spazc_zcd
xload zc 0 cparasitic c=5f

.csparam vsupply={vdd}
.save v(zp) v(zn) v(zc) i(vddz)
.control
set slopes = ( 16 14 18 )
foreach s $slopes
  alterparam slope = $s
  reset
  tran 5p 70n
  let vin = v(zp) - v(zn)
  let half = vsupply/2
  meas tran tcross when vin=0 rise=1 from=7n
  meas tran tzc when v(zc)=$&half rise=1 from=7n
  let t0 = tcross - 0.5n
  let t1 = tcross - 1n
  let t2 = tcross + 1n
  meas tran zpre max v(zc) from=6.9n to=$&t0
  meas tran ion avg i(vddz) from=8n to=$&tcross
  meas tran ioff avg i(vddz) from=68n to=70n
  meas tran zcoff find v(zc) at=70n
  meas tran v1 find vin at=$&t1
  meas tran v2 find vin at=$&t2
  let slopemeas = (v2 - v1)/2*1e3
  let delay = (tzc - tcross)*1e9
  echo "zcd_slope_mv_ns = $&slopemeas"
  echo "zcd_delay_ns = $&delay"
  if $s = 16
    let ionua = -ion*1e6
    let ioffua = -ioff*1e6
    echo "zcd_current_ua = $&ionua"
    echo "zcd_off_current_ua = $&ioffua"
    echo "zcd_preset_zc_v = $&zpre"
    echo "zcd_off_zc_v = $&zcoff"
  end
end
.endc
.end
