spazc_subadc thresholds, decision time, kickback and energy
.param vcm={vdd/2}

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefp refp 0 {vdd/2+0.25}
rrefp refp vrefp 100
vrefn refn 0 {vdd/2-0.25}
rrefn refn vrefn 100

* STROBE
vstrobe strobe_drive 0 pulse(0 {vdd} 40n 200p 200p 19.8n 62.5n)
rstrobe strobe_drive strobe 50

* RESIDUE NODE
* The control block writes the differential staircase into vlevel.
vlevel level 0 pwl(0 0 1 0)
bdrivep drivep 0 v = {vcm} + v(level)/2
bdriven driven 0 v = {vcm} - v(level)/2
rdrivep drivep outp 1k
rdriven driven outn 1k
xcoutp outp 0 cap_cmim w=27u l=27u
xcoutn outn 0 cap_cmim w=27u l=27u

xdut outp outn strobe hi lo vrefp vrefn vdd 0 spazc_subadc

* SEQUENCER LOAD
xchi hi 0 cparasitic c=5f
xclo lo 0 cparasitic c=5f

.control
let period = 62.5n
let first = 40n
let edge = 200p
let hold = 60n
let step = 0.2n
let vsup = @vsupply[dc]
let vhalf = vsup/2

* STAIRCASE LEVELS
* Negative values are in parentheses because compose reads "0.5 -0.5" as one difference.
* Fixed checks first (large and saturated inputs, 5 mV around each ideal threshold), then a 1 mV staircase
* across +-60 mV around each threshold, rising for hi and falling for lo.
compose checks values 0 0.5 (-0.5) 0.6 (-0.6) 0.13 0.12 (-0.13) (-0.12) 0.3 (-0.3) 0.2 (-0.2) 0
let nchecks = length(checks)
let nstair = 121
let stairfrom = 0.065
let stairstep = 1m
let nlevels = nchecks + 2*nstair
let levels = vector(nlevels)
let k = 0
while k < nlevels
  if k < nchecks
    let levels[k] = checks[k]
  else
    if k < nchecks + nstair
      let levels[k] = stairfrom + stairstep*(k - nchecks)
    else
      let levels[k] = -stairfrom - stairstep*(k - nchecks - nstair)
    end
  end
  let k = k + 1
end

let points = vector(4*nlevels)
let k = 0
while k < nlevels
  let points[4*k] = k*period
  let points[4*k+1] = levels[k]
  let points[4*k+2] = k*period + edge
  let points[4*k+3] = levels[k]
  if k > 0
    let points[4*k+1] = levels[k-1]
  end
  let k = k + 1
end
alter @vlevel[pwl] = points

* STAIRCASE RUN
save v(strobe) v(hi) v(lo) i(vsupply) v(strobe_drive) i(vstrobe)
let tstop = first + (nlevels - 1)*period + hold + 1n
tran $&step $&tstop

* energy from vdd and from the strobe driver over the whole run, per decision of the pair
let samples = length(time)
let last = samples - 1
let before = samples - 2
let supply = -i(vsupply)
let slices = (time[1,$&last] - time[0,$&before])*(supply[1,$&last] + supply[0,$&before])/2
let energy = mean(slices)*last*vsup/nlevels
set energy = "$&energy"
let drive = -i(vstrobe)*v(strobe_drive)
let slices = (time[1,$&last] - time[0,$&before])*(drive[1,$&last] + drive[0,$&before])/2
let strobeenergy = mean(slices)*last/nlevels
set strobeenergy = "$&strobeenergy"

* decisions read on a uniform grid, 10 ns and 60 ns after each strobe
linearize v(hi) v(lo)
let hivalue = vector(nlevels)
let lovalue = vector(nlevels)
let unstable = 0
let k = 0
while k < nlevels
  let late = floor((first + k*period + hold)/step + 0.5)
  let early = floor((first + k*period + 10n)/step + 0.5)
  let hivalue[k] = v(hi)[late] gt vhalf
  let lovalue[k] = v(lo)[late] gt vhalf
  if (v(hi)[early] gt vhalf) ne hivalue[k]
    let unstable = unstable + 1
  end
  if (v(lo)[early] gt vhalf) ne lovalue[k]
    let unstable = unstable + 1
  end
  let k = k + 1
end

* THRESHOLDS BY COUNT
let hizeros = 0
let lozeros = 0
let k = 0
while k < nstair
  let hizeros = hizeros + (1 - hivalue[nchecks + k])
  let lozeros = lozeros + (1 - lovalue[nchecks + nstair + k])
  let k = k + 1
end
let hithreshold = stairfrom + stairstep*(hizeros - 0.5)
let lothreshold = -stairfrom - stairstep*(lozeros - 0.5)
set hithreshold = "$&hithreshold"
set lothreshold = "$&lothreshold"

* ERRORS
* A decision is wrong when it contradicts the threshold just found, when it is more than 50 mV on the wrong
* side of the ideal +-125 mV, when hi and lo are both set, or when q moved between 10 ns and 60 ns.
let errors = unstable
let k = 0
while k < nlevels
  let hiwant = levels[k] gt hithreshold
  let lowant = levels[k] lt lothreshold
  let errors = errors + (hivalue[k] ne hiwant) + (lovalue[k] ne lowant)
  let errors = errors + (hivalue[k] and lovalue[k])
  let errors = errors + (hivalue[k] and (levels[k] lt 0.075)) + ((hivalue[k] eq 0) and (levels[k] gt 0.175))
  let errors = errors + (lovalue[k] and (levels[k] gt -0.075)) + ((lovalue[k] eq 0) and (levels[k] lt -0.175))
  let k = k + 1
end
set errors = "$&errors"

* TIMING AND KICKBACK RUN
* From zero, 5 mV past each threshold just found and back, then saturated and zero inputs.
compose timing values 0 0 0 0 0 0.6 (-0.6) 0
let timing[1] = $hithreshold + 5m
let timing[2] = $hithreshold - 5m
let timing[3] = $lothreshold - 5m
let timing[4] = $lothreshold + 5m
let ntiming = length(timing)
set ntiming = "$&ntiming"
let points = vector(4*ntiming)
let k = 0
while k < ntiming
  let points[4*k] = k*period
  let points[4*k+1] = timing[k]
  let points[4*k+2] = k*period + edge
  let points[4*k+3] = timing[k]
  if k > 0
    let points[4*k+1] = timing[k-1]
  end
  let k = k + 1
end
alter @vlevel[pwl] = points
save v(strobe) v(hi) v(lo) v(outp) v(outn) v(drivep) v(driven)
let tstop = first + (ntiming - 1)*period + hold + 1n
tran $&step $&tstop

let samples = length(time)
let index = vector(samples)
let ntiming = $ntiming

* decisions of this run against their intended values
compose hiwanted values 0 1 0 0 0 1 0 0
compose lowanted values 0 0 0 1 0 0 1 0
let timingerrors = 0
let k = 0
while k < ntiming
  let sampled = time ge (first + k*period + hold)
  let at = vecmin(index*sampled + samples*(1 - sampled))
  let timingerrors = timingerrors + ((v(hi)[at] gt vhalf) ne hiwanted[k]) + ((v(lo)[at] gt vhalf) ne lowanted[k])
  let k = k + 1
end

* strobe to q at half supply, hi rise and fall then lo rise and fall
let delays = vector(4)
let k = 0
while k < 4
  let start = first + (k + 1)*period - 1n
  let crossed = (time ge start) and (v(strobe) ge vhalf)
  let at = vecmin(index*crossed + samples*(1 - crossed))
  let tstrobe = time[at-1] + (time[at] - time[at-1])*(vhalf - v(strobe)[at-1])/(v(strobe)[at] - v(strobe)[at-1])
  if k lt 2
    let output = v(hi)
  else
    let output = v(lo)
  end
  if (k eq 0) or (k eq 2)
    let crossed = (time ge tstrobe) and (output ge vhalf)
  else
    let crossed = (time ge tstrobe) and (output le vhalf)
  end
  let at = vecmin(index*crossed + samples*(1 - crossed))
  let tq = time[at-1] + (time[at] - time[at-1])*(vhalf - output[at-1])/(output[at] - output[at-1])
  let delays[k] = tq - tstrobe
  let k = k + 1
end

* peak disturbance of each residue node from 0.5 ns before the strobe until the next level is applied
* The held figure is the charge that the 1 kOhm drivers put back within 15 ns of the strobe, over 1.1 pF,
* which is the step that an undriven residue node would keep until the reset.
let last = samples - 1
let before = samples - 2
let interval = time[1,$&last] - time[0,$&before]
let currentp = (v(drivep) - v(outp))/1k
let currentn = (v(driven) - v(outn))/1k
let kick = 0
let kickdiff = 0
let kickheld = 0
let k = 0
while k < ntiming
  let start = first + k*period - 0.5n
  let window = (time ge start) and (time le (k + 1)*period - 0.1n)
  let at = vecmin(index*window + samples*(1 - window))
  let swingp = vecmax(abs(v(outp) - v(outp)[at])*window)
  let swingn = vecmax(abs(v(outn) - v(outn)[at])*window)
  let difference = v(outp) - v(outn)
  let swingdiff = vecmax(abs(difference - difference[at])*window)
  if swingp gt kick
    let kick = swingp
  end
  if swingn gt kick
    let kick = swingn
  end
  if swingdiff gt kickdiff
    let kickdiff = swingdiff
  end
  let held = (time[1,$&last] ge start) and (time[1,$&last] le start + 15.5n)
  let heldp = abs(mean(held*interval*(currentp[1,$&last] + currentp[0,$&before])/2)*last/1.1p)
  let heldn = abs(mean(held*interval*(currentn[1,$&last] + currentn[0,$&before])/2)*last/1.1p)
  if heldp gt kickheld
    let kickheld = heldp
  end
  if heldn gt kickheld
    let kickheld = heldn
  end
  let k = k + 1
end

let decision = vecmax(delays)
let errors = $errors + timingerrors
set decision = "$&decision"
set errors = "$&errors"
set kick = "$&kick"
set kickdiff = "$&kickdiff"
set kickheld = "$&kickheld"

* REST RUN
* One decision, then the strobe stays low. The tail node keeps charging for a few hundred ns after reset,
* so the rest current is averaged 0.9 to 1 us after the strobe falls.
alter @vstrobe[pulse] = [ 0 $&vsup 40n 200p 200p 19.8n 10u ]
save i(vsupply) i(vrefp)
tran 1n 1.06u
let samples = length(time)
let last = samples - 1
let before = samples - 2
let quiet = time[1,$&last] ge 0.96u
let slices = quiet*(time[1,$&last] - time[0,$&before])*(i(vsupply)[1,$&last] + i(vsupply)[0,$&before])/2
let restcurrent = -mean(slices)*last/0.1u
let laddercurrent = -i(vrefp)[last]

* FIGURES
let hi_threshold_mv = $hithreshold*1000
let lo_threshold_mv = $lothreshold*1000
let decision_ns = $decision*1e9
let energy_fj = $energy*1e15
let strobe_energy_fj = $strobeenergy*1e15
let kickback_mv = $kick*1000
let kickback_diff_mv = $kickdiff*1000
let kickback_held_mv = $kickheld*1000
let rest_na = restcurrent*1e9
let ladder_ua = laddercurrent*1e6
echo "hi_threshold_mv = $&hi_threshold_mv"
echo "lo_threshold_mv = $&lo_threshold_mv"
echo "decision_ns = $&decision_ns"
echo "errors = $errors"
echo "energy_fj = $&energy_fj"
echo "strobe_energy_fj = $&strobe_energy_fj"
echo "kickback_mv = $&kickback_mv"
echo "kickback_diff_mv = $&kickback_diff_mv"
echo "kickback_held_mv = $&kickback_held_mv"
echo "rest_na = $&rest_na"
echo "ladder_ua = $&ladder_ua"
.endc
.end
