spazc_bank switch resistance at the real node levels
* The bank starts powered down, so every boost is charged from the operating point. Each
* resistance is the voltage step across one switch over a small current step into its node.
.param vcmv={vdd/2}
.param low={vdd/2-0.3}
.param high={vdd/2+0.3}
.param iout=20u
.param ilock=80u
.param iref=20u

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

* OUT AT THREE LEVELS
* As in the converter, the preset holds outp at vss and outn at vdd (from 0.7 ns, after an
* operating point at the low level) while so forms the boosts, so the N side's boost is formed
* with its out at vdd; out then moves to each level in turn.
voutpsrc outpsrc 0 pwl(0 {low} 0.5n {low} 0.7n 0 5n 0 5.2n {low} 12n {low} 12.2n {vcmv} 22n {vcmv} 22.2n {high})
routp outpsrc outp 50
voutnsrc outnsrc 0 pwl(0 {low} 0.5n {low} 0.7n {vdd} 5n {vdd} 5.2n {low} 12n {low} 12.2n {vcmv} 22n {vcmv} 22.2n {high})
routn outnsrc outn 50

* CONTROLS
* Sampling from 2 ns to 32 ns, then the references of d = 0 and its mirror image.
.subckt pair a y yb vdd vss wn=1u wp=2u
xna ab a vss vss sg13_lv_nmos w=1u l=0.13u
xpa ab a vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb yb a vss vss sg13_lv_nmos w={wn} l=0.13u
xpb yb a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xny y ab vss vss sg13_lv_nmos w={wn} l=0.13u
xpy y ab vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends pair
vsoin soin 0 pwl(0 0 2n 0 2.15n {vdd} 32n {vdd} 32.15n 0)
vlkin lkin 0 pwl(0 0 2n 0 2.15n {vdd} 32n {vdd} 32.15n 0)
vrain rain 0 pwl(0 0 34n 0 34.15n {vdd} 42.5n {vdd} 42.65n 0)
vrbin rbin 0 pwl(0 0 43n 0 43.15n {vdd} 52n {vdd})
vzero zero 0 0
xso soin so sob vdd 0 pair
xlk lkin lk lkb vdd 0 pair wn=3u wp=6u
xr1p rain r1p r1pb vdd 0 pair
xr2n rain r2n r2nb vdd 0 pair
xr1n rbin r1n r1nb vdd 0 pair
xr2p rbin r2p r2pb vdd 0 pair
xcc zero cc ccb vdd 0 pair

* DEVICE UNDER TEST
xdut outp outn xp xn so sob lk lkb r1p r1pb r1n r1nb r2p r2pb r2n r2nb cc ccb
+ vrefp vrefn vtop vcm vdd 0 spazc_bank
xloadp xp 0 cap_cmim w=10.3u l=10.3u
xloadn xn 0 cap_cmim w=10.3u l=10.3u

* CURRENT STEPS
* Out switches at 8 ns, 16 ns and 26 ns, 2.8 ns after the preset and 3.8 ns into the other out
* levels, the locks at 16 ns, the references at 38 and 47 ns. The reference steps wait 4 ns,
* since a bottom plate takes about 3 ns to slew 0.5 V at ss_cold.
ibp1 0 xdut.bp1 pwl(0 0 8n 0 8.1n {iout} 11.9n {iout} 12n 0 16n 0 16.1n {iout} 20n {iout} 20.1n 0
+ 26n 0 26.1n {iout} 30n {iout} 30.1n 0 38n 0 38.1n {iref} 42n {iref} 42.1n 0 47n 0 47.1n {iref})
ibp2 0 xdut.bp2 pwl(0 0 8n 0 8.1n {iout} 11.9n {iout} 12n 0 16n 0 16.1n {iout} 20n {iout} 20.1n 0
+ 26n 0 26.1n {iout} 30n {iout} 30.1n 0 38n 0 38.1n {iref} 42n {iref} 42.1n 0 47n 0 47.1n {iref})
ibn1 0 xdut.bn1 pwl(0 0 8n 0 8.1n {iout} 11.9n {iout} 12n 0 16n 0 16.1n {iout} 20n {iout} 20.1n 0
+ 26n 0 26.1n {iout} 30n {iout} 30.1n 0 38n 0 38.1n {iref} 42n {iref} 42.1n 0 47n 0 47.1n {iref})
ibn2 0 xdut.bn2 pwl(0 0 8n 0 8.1n {iout} 11.9n {iout} 12n 0 16n 0 16.1n {iout} 20n {iout} 20.1n 0
+ 26n 0 26.1n {iout} 30n {iout} 30.1n 0 38n 0 38.1n {iref} 42n {iref} 42.1n 0 47n 0 47.1n {iref})
ixp 0 xp pwl(0 0 16n 0 16.1n {ilock} 20n {ilock} 20.1n 0)
ixn 0 xn pwl(0 0 16n 0 16.1n {ilock} 20n {ilock} 20.1n 0)
.ic v(xp)={vdd/2+0.15} v(xn)={vdd/2+0.15}

.save v(outp) v(outn) v(xp) v(xn) v(vtop) v(vrefp) v(vrefn) v(xdut.bp1) v(xdut.bp2)
+ v(xdut.bn1) v(xdut.bn2) v(xdut.gop) v(xdut.gon) v(xdut.gl)
.csparam ioutc={iout}
.csparam ilockc={ilock}
.csparam irefc={iref}
.control
tran 10p 51.5n

* VOLTAGES ACROSS THE SWITCHES
let vbp1 = v(xdut.bp1) - v(outp)
let vbp2 = v(xdut.bp2) - v(outp)
let vbn1 = v(xdut.bn1) - v(outn)
let vbn2 = v(xdut.bn2) - v(outn)
let vlp = v(xp) - v(vtop)
let vln = v(xn) - v(vtop)

* OUT SWITCHES AT THREE LEVELS
set levels = ( low mid high )
foreach k 1 2 3
  let before = ($k - 1)*10n + 5.9n + 2n*($k = 1)
  let after = ($k - 1)*10n + 9.9n + 2n*($k = 1)
  foreach node bp1 bp2 bn1 bn2
    meas tran va find v{$node} at=$&before > /dev/null
    meas tran vb find v{$node} at=$&after > /dev/null
    let r = (vb - va)/ioutc
    echo "out_{$node}_{$levels[$k]}_ohm = $&r"
  end
  meas tran gp find v(xdut.gop) at=$&after > /dev/null
  meas tran op find v(outp) at=$&after > /dev/null
  let boost = gp - op
  echo "out_boost_{$levels[$k]}_v = $&boost"
  meas tran gn find v(xdut.gon) at=$&after > /dev/null
  meas tran on find v(outn) at=$&after > /dev/null
  let boost = gn - on
  echo "out_boost_n_{$levels[$k]}_v = $&boost"
end

* LOCKS
foreach side p n
  meas tran va find vl{$side} at=15.9n > /dev/null
  meas tran vb find vl{$side} at=19.9n > /dev/null
  let r = (vb - va)/ilockc
  echo "lock_{$side}_ohm = $&r"
  let plate = vb*1e3
  echo "lock_{$side}_plate_mv = $&plate"
end
meas tran gl find v(xdut.gl) at=19.9n > /dev/null
meas tran vt find v(vtop) at=19.9n > /dev/null
let boost = gl - vt
echo "lock_boost_v = $&boost"

* REFERENCE SWITCHES
let vp1 = v(xdut.bp1) - v(vrefp)
let vn1 = v(xdut.bn1) - v(vrefn)
let vp2 = v(xdut.bp2) - v(vrefn)
let vn2 = v(xdut.bn2) - v(vrefp)
meas tran va find vp1 at=37.9n > /dev/null
meas tran vb find vp1 at=41.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bp1_vrefp_ohm = $&r"
meas tran va find vn1 at=37.9n > /dev/null
meas tran vb find vn1 at=41.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bn1_vrefn_ohm = $&r"
meas tran va find vp2 at=37.9n > /dev/null
meas tran vb find vp2 at=41.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bp2_vrefn_ohm = $&r"
meas tran va find vn2 at=37.9n > /dev/null
meas tran vb find vn2 at=41.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bn2_vrefp_ohm = $&r"
let vp1 = v(xdut.bp1) - v(vrefn)
let vn1 = v(xdut.bn1) - v(vrefp)
let vp2 = v(xdut.bp2) - v(vrefp)
let vn2 = v(xdut.bn2) - v(vrefn)
meas tran va find vp1 at=46.9n > /dev/null
meas tran vb find vp1 at=50.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bp1_vrefn_ohm = $&r"
meas tran va find vn1 at=46.9n > /dev/null
meas tran vb find vn1 at=50.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bn1_vrefp_ohm = $&r"
meas tran va find vp2 at=46.9n > /dev/null
meas tran vb find vp2 at=50.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bp2_vrefp_ohm = $&r"
meas tran va find vn2 at=46.9n > /dev/null
meas tran vb find vn2 at=50.9n > /dev/null
let r = (vb - va)/irefc
echo "ref_bn2_vrefn_ohm = $&r"
.endc
.end
