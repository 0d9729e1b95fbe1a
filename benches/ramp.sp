spazc ramp current path: wake-up, preset, ramp rate and linearity, stop

* SUPPLIES AND REFERENCE
vddb vddb 0 {vdd}
vddr vddr 0 {vdd}
vddx vddx 0 {vdd}
iref vddx ibias 10u

* DEVICES UNDER TEST
xbias ibias pd vbz vbp vbpc vbn vbnc vddb 0 spazc_bias
xramp outp outn run runb preset presetb vbp vbpc vbn vbnc vddr 0 spazc_ramp

* ZCD TAIL ON VBZ
xtail vddx vbz 0 0 sg13_lv_nmos w=80u l=1u ng=8

* OUTPUT LOADS
vmp outp loadp 0
vmn outn loadn 0
* 1.2 pF a side, the core's load on out (the core ran at 34.7 mV/ns with 21 uA a side)
xcp loadp 0 cap_cmim w=28.3u l=28.3u
xcn loadn 0 cap_cmim w=28.3u l=28.3u
.ic v(loadp)={vdd-0.25} v(loadn)=0.25

* CONTROLS
* pd falls at 5 ns, preset at 250 ns and again 9.3 ns after the stop, run from 252.7 ns for trun (50 % points)
* At 1.32 V on a slow corner the ramp from the preset does not pass +0.6 V within the default 50 ns,
* so those runs set trun to the 54 ns that the ramp has in a transfer.
.param trun=50n
vpd pd_drive 0 pwl(0 {vdd} 5n {vdd} 5.2n 0)
rpd pd_drive pd 50
vpre preset_drive 0 pwl(0 0 250n 0 250.2n {vdd} 252.2n {vdd} 252.4n 0 {262n+trun} 0 {262.2n+trun} {vdd} {264.2n+trun} {vdd}
+ {264.4n+trun} 0)
rpre preset_drive preset 50
vpreb presetb_drive 0 pwl(0 {vdd} 250n {vdd} 250.2n 0 252.2n 0 252.4n {vdd} {262n+trun} {vdd} {262.2n+trun} 0
+ {264.2n+trun} 0 {264.4n+trun} {vdd})
rpreb presetb_drive presetb 50
vrun run_drive 0 pwl(0 0 252.6n 0 252.8n {vdd} {252.6n+trun} {vdd} {252.8n+trun} 0)
rrun run_drive run 50
vrunb runb_drive 0 pwl(0 {vdd} 252.6n {vdd} 252.8n 0 {252.6n+trun} 0 {252.8n+trun} {vdd})
rrunb runb_drive runb 50

.save v(outp) v(outn) v(pd) v(run) v(preset) v(vddr) i(vmp) i(vmn) i(vddb) i(vddr)
+ v(xramp.qp) v(xramp.ny) v(xramp.nm)

.csparam trunc={trun}
.control
let tend = 266n + trunc
tran 20p $&tend 0 50p

* LEVELS
let vsup = v(vddr)[0]
let half = vsup/2
let ip = i(vmp)
let in = -i(vmn)
let vd = v(outp) - v(outn)

* EDGES
meas tran t_pd when v(pd)=$&half fall=1 > /dev/null
meas tran t_on when v(run)=$&half rise=1 > /dev/null
meas tran t_off when v(run)=$&half fall=1 > /dev/null
let opening = 0.98*vsup
meas tran t_pre when v(preset)=$&opening fall=1 > /dev/null
meas tran t_pre2 when v(preset)=$&opening fall=2 > /dev/null

* RATE OVER THE RESIDUE RANGE
meas tran t_lo when vd=-0.6 rise=1 > /dev/null
meas tran t_hi when vd=0.6 rise=1 > /dev/null
let rate = 1.2/(t_hi - t_lo)*1e-6
let k = 0
let rmax = 0
let rmin = 1e9
while k lt 6
  let lo = -0.6 + 0.2*k
  let hi = lo + 0.2
  meas tran t_a when vd=$&lo rise=1 > /dev/null
  meas tran t_b when vd=$&hi rise=1 > /dev/null
  let r = 0.2/(t_b - t_a)*1e-6
  if r gt rmax
    let rmax = r
  end
  if r lt rmin
    let rmin = r
  end
  let k = k + 1
end
let change = (rmax - rmin)/rate*100

* CURRENTS
meas tran ip_avg avg ip from=$&t_lo to=$&t_hi > /dev/null
meas tran in_avg avg in from=$&t_lo to=$&t_hi > /dev/null
let iramp = (ip_avg + in_avg)/2*1e6
let imatch = (ip_avg - in_avg)/iramp*1e8
meas tran ib_avg avg i(vddb) from=200n to=248n > /dev/null
let ibias = -ib_avg*1e6

* STEERING SWITCH RESISTANCE OVER THE RANGE
let rsource = (v(xramp.qp) - v(outp))/(abs(ip) + 1n)
let rsink = (v(xramp.nm) - v(xramp.ny))/(abs(in) + 1n)
meas tran rsource_max max rsource from=$&t_lo to=$&t_hi > /dev/null
meas tran rsink_max max rsink from=$&t_lo to=$&t_hi > /dev/null

* PRESET
meas tran vp_end find v(outp) at=$&t_pre > /dev/null
meas tran vn_end find v(outn) at=$&t_pre > /dev/null
meas tran vp_end2 find v(outp) at=$&t_pre2 > /dev/null
meas tran vn_end2 find v(outn) at=$&t_pre2 > /dev/null
let perr = abs(vp_end)
if abs(vsup - vn_end) gt perr
  let perr = abs(vsup - vn_end)
end
if abs(vp_end2) gt perr
  let perr = abs(vp_end2)
end
if abs(vsup - vn_end2) gt perr
  let perr = abs(vsup - vn_end2)
end
let perr = perr*1e3

* STOP: LAST TIME THE OUTPUT CURRENT LEAVES 10 % OF ITS RAMP VALUE
let after = time gt t_off
let before = time lt t_off + 5n
let window = after*before
let ipw = ip*window
let inw = in*window
let thr_p = 0.1*ip_avg
let thr_n = 0.1*in_avg
let absp = abs(ipw)
let absn = abs(inw)
meas tran t_stop_p when absp=$&thr_p fall=last > /dev/null
meas tran t_stop_n when absn=$&thr_n fall=last > /dev/null
let stop_p = (t_stop_p - t_off)*1e9
let stop_n = (t_stop_n - t_off)*1e9
let stop = stop_p
if stop_n gt stop
  let stop = stop_n
end

* CHARGE INTO OUT AT START AND STOP
let t_on_end = t_on + 10n
let t_off_end = t_off + 5n
meas tran q_on_p integ ip from=$&t_on to=$&t_on_end > /dev/null
meas tran q_on_n integ in from=$&t_on to=$&t_on_end > /dev/null
meas tran q_off_p integ ip from=$&t_off to=$&t_off_end > /dev/null
meas tran q_off_n integ in from=$&t_off to=$&t_off_end > /dev/null
let qs_p = (q_on_p - ip_avg*10n)*1e15
let qs_n = (q_on_n - in_avg*10n)*1e15
let qe_p = q_off_p*1e15
let qe_n = q_off_n*1e15

* BIAS SETTLING AFTER POWER-DOWN: RAMP SUPPLY CURRENT WITHIN 1 %
meas tran ir_final avg i(vddr) from=230n to=248n > /dev/null
let early = time lt 248n
let ir_held = i(vddr)*early + ir_final*(1 - early)
let err = abs(ir_held/ir_final - 1)
meas tran t_settle when err=0.01 fall=last > /dev/null
let settle = (t_settle - t_pd)*1e9

echo "ramp_rate_mv_ns = $&rate"
echo "rate_change_pct = $&change"
echo "ramp_current_ua = $&iramp"
echo "ramp_mismatch_pct = $&imatch"
echo "preset_error_mv = $&perr"
echo "stop_delay_ns = $&stop"
echo "source_switch_ohm = $&rsource_max"
echo "sink_switch_ohm = $&rsink_max"
echo "start_charge_p_fc = $&qs_p"
echo "start_charge_n_fc = $&qs_n"
echo "stop_charge_p_fc = $&qe_p"
echo "stop_charge_n_fc = $&qe_n"
echo "bias_current_ua = $&ibias"
echo "bias_settle_ns = $&settle"
.endc
.end
