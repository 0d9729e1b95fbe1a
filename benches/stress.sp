spazc_bank terminal voltages with out at the rails
* Control edges, for the post script: 5, 24, 25, 26, 36, 36.5, 46, 46.5 and 56 ns.
.param tedge=0.4n

* SUPPLIES AND REFERENCES
vdd vdd 0 {vdd}
vss vss 0 0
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

* OUT
* In each state outp falls from vcm to vss in a preset edge and rises to vdd in 2 ns, outn the
* reverse.
* The bank samples out at vcm, so its top plates float near vtop as the MDAC. Out stands still
* in power-down, where nothing drives it.
voutpsrc outpsrc 0 pwl(0 0 6n 0 7n {vdd/2} 10n {vdd/2} {10n+tedge} 0 16n 0 18n {vdd} 22n {vdd}
+ 23n {vdd/2} 28n {vdd/2} {28n+tedge} 0 32n 0 34n {vdd} 35n {vdd} 36n {vdd/2} 38n {vdd/2} {38n+tedge} 0
+ 42n 0 44n {vdd} 45n {vdd} 46n {vdd/2} 48n {vdd/2} {48n+tedge} 0 52n 0 54n {vdd})
routp outpsrc outp 50
eoutn outnsrc 0 vdd outpsrc 1
routn outnsrc outn 50

* CONTROLS
.subckt pair a y yb vdd vss wn=1u wp=2u
xna ab a vss vss sg13_lv_nmos w=1u l=0.13u
xpa ab a vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb yb a vss vss sg13_lv_nmos w={wn} l=0.13u
xpb yb a vdd vdd sg13_lv_pmos w={wp} l=0.13u
xny y ab vss vss sg13_lv_nmos w={wn} l=0.13u
xpy y ab vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends pair
vsoin soin 0 pwl(0 0 5n 0 5.15n {vdd} 25n {vdd} 25.15n 0)
vlkin lkin 0 pwl(0 0 5n 0 5.15n {vdd} 24n {vdd} 24.15n 0)
vr1pin r1pin 0 pwl(0 0 26n 0 26.15n {vdd} 36n {vdd} 36.15n 0 46.5n 0 46.65n {vdd} 56n {vdd} 56.15n 0)
vr2pin r2pin 0 pwl(0 0 26n 0 26.15n {vdd} 36n {vdd} 36.15n 0)
vr1nin r1nin 0 pwl(0 0 36.5n 0 36.65n {vdd} 46n {vdd} 46.15n 0)
vr2nin r2nin 0 pwl(0 0 36.5n 0 36.65n {vdd} 46n {vdd} 46.15n 0 46.5n 0 46.65n {vdd} 56n {vdd} 56.15n 0)
vccin ccin 0 pwl(0 0 26n 0 26.15n {vdd} 56n {vdd} 56.15n 0)
xso soin so sob vdd vss pair
xlk lkin lk lkb vdd vss pair wn=3u wp=6u
xr1p r1pin r1p r1pb vdd vss pair
xr2p r2pin r2p r2pb vdd vss pair
xr1n r1nin r1n r1nb vdd vss pair
xr2n r2nin r2n r2nb vdd vss pair
xcc ccin cc ccb vdd vss pair

* DEVICE UNDER TEST
xdut outp outn xp xn so sob lk lkb r1p r1pb r1n r1nb r2p r2pb r2n r2nb cc ccb
+ vrefp vrefn vtop vcm vdd vss spazc_bank
xloadp xp vss cap_cmim w=10.3u l=10.3u
xloadn xn vss cap_cmim w=10.3u l=10.3u

.control
tran 10p 62n
set wr_singlescale
set wr_vecnames
wrdata stress.dat allv
.endc
.end
