spazc_boot input switch resistance at the input's real levels
* The switch holds for 45 ns, which charges its bootstrap capacitor, then tracks. The input sits
* at vcm - 0.25, vcm and vcm + 0.25 V, the ends and the middle of one side's full-scale swing, and
* out carries 0.8 pF, the sampling bank's Cs and Cf. Each resistance is the step across the switch
* over a 20 uA step drawn from out once it has settled.
.param iout=20u

vdd vdd 0 {vdd}
vin in 0 {vdd/2}
vtrk trkdrive 0 pwl(0 0 45n 0 45.2n {vdd})
rtrk trkdrive trk 50
xdut in out trk vdd 0 spazc_boot
cout out 0 0.8p
iout out 0 pwl(0 0 100n 0 100.2n {iout})

.control
let half = @vdd[dc]/2
compose levels values (-0.25) 0 0.25
compose names values 1 2 3
let k = 0
while k < 3
  let level = half + levels[k]
  alter vin dc = level
  tran 0.05n 130n
  let drop = v(in) - v(out)
  let gatedrive = v(xdut.gate) - v(out)
  meas tran before find drop at=99n > /dev/null
  meas tran after find drop at=129n > /dev/null
  meas tran boost find gatedrive at=99n > /dev/null
  let ohm = (after - before)/20u
  if k eq 0
    echo "input_switch_low_ohm = $&ohm"
    echo "input_boost_low_v = $&boost"
  end
  if k eq 1
    echo "input_switch_mid_ohm = $&ohm"
    echo "input_boost_mid_v = $&boost"
  end
  if k eq 2
    echo "input_switch_high_ohm = $&ohm"
    echo "input_boost_high_v = $&boost"
  end
  destroy all
  let k = k + 1
end
.endc
.end
