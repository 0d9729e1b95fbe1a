spazc_ramp and spazc_boot terminal voltages on out
* Control edges and states, for the post script, in ns: the input switches track from 16 and 171
* to 46 and 201, the preset runs from 47 and 202 for 2 ns, the ramp from 49.5 to 103.5 and from
* 204.5 to 258.5, out is held at the rails from 0 to 15, 110 to 170 and from 265 on (run again from
* 120 to 130 and 145 to 155), and pd is high from 266 to 290 and from 370, with outp at vss the first
* time and at vdd the second.

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}
iref vddx ibias 10u

* DEVICES UNDER TEST
xbias ibias pd vbz vbp vbpc vbn vbnc vdd 0 spazc_bias
xramp outp outn run runb preset presetb vbp vbpc vbn vbnc vdd 0 spazc_ramp
xbootp inp outp trk vdd 0 spazc_boot
xbootn inn outn trk vdd 0 spazc_boot

* ZCD TAIL ON VBZ
xtail vddx vbz 0 0 sg13_lv_nmos w=80u l=1u ng=8

* OUT LOAD
* 1.2 pF a side, the core's load on out.
xcp outp 0 cap_cmim w=28.3u l=28.3u
xcn outn 0 cap_cmim w=28.3u l=28.3u

* INPUT
* Both ends of the input range, inp high for the first sample and low for the second.
vinpsrc inpsrc 0 pwl(0 {vdd/2+0.25} 162n {vdd/2+0.25} 162.4n {vdd/2-0.25})
rinp inpsrc inp 1k
vinnsrc innsrc 0 pwl(0 {vdd/2-0.25} 162n {vdd/2-0.25} 162.4n {vdd/2+0.25})
rinn innsrc inn 1k

* OUT HELD AT THE RAILS
* The bench switch holds outp at holdp and outn at vdd - holdp through 50 ohm, and is open while
* the input switches track and the ramp runs. Out stands still in power-down, where nothing drives
* it, so it changes sides only while the bias is up.
.model hold_switch sw vt=0.5 vh=0.1 ron=50 roff=1e12
vholdon holdon 0 pwl(0 1 15n 1 15.1n 0 110n 0 110.1n 1 170n 1 170.1n 0 265n 0 265.1n 1)
vholdp holdp 0 pwl(0 0 105n 0 105.4n {vdd} 135n {vdd} 135.4n 0 160n 0 160.4n {vdd} 262n {vdd}
+ 262.4n 0 330n 0 330.4n {vdd})
eholdn holdn 0 vdd holdp 1
sholdp holdp outp holdon 0 hold_switch
sholdn holdn outn holdon 0 hold_switch

* CONTROLS
vtrk trk_drive 0 pwl(0 0 16n 0 16.2n {vdd} 46n {vdd} 46.2n 0 171n 0 171.2n {vdd} 201n {vdd} 201.2n 0)
rtrk trk_drive trk 50
vpre preset_drive 0 pwl(0 0 47n 0 47.2n {vdd} 49n {vdd} 49.2n 0 202n 0 202.2n {vdd} 204n {vdd} 204.2n 0)
rpre preset_drive preset 50
vpreb presetb_drive 0 pwl(0 {vdd} 47n {vdd} 47.2n 0 49n 0 49.2n {vdd} 202n {vdd} 202.2n 0 204n 0
+ 204.2n {vdd})
rpreb presetb_drive presetb 50
vrun run_drive 0 pwl(0 0 49.5n 0 49.7n {vdd} 103.5n {vdd} 103.7n 0 120n 0 120.2n {vdd} 130n {vdd}
+ 130.2n 0 145n 0 145.2n {vdd} 155n {vdd} 155.2n 0 204.5n 0 204.7n {vdd} 258.5n {vdd} 258.7n 0)
rrun run_drive run 50
vrunb runb_drive 0 pwl(0 {vdd} 49.5n {vdd} 49.7n 0 103.5n 0 103.7n {vdd} 120n {vdd} 120.2n 0 130n 0
+ 130.2n {vdd} 145n {vdd} 145.2n 0 155n 0 155.2n {vdd} 204.5n {vdd} 204.7n 0 258.5n 0 258.7n {vdd})
rrunb runb_drive runb 50
vpd pd_drive 0 pwl(0 0 266n 0 266.2n {vdd} 290n {vdd} 290.2n 0 370n 0 370.2n {vdd})
rpd pd_drive pd 50

* SAVED NODES
* Every node of the devices under test and every MOS drain current in them, for the post script.
.save v(outp) v(outn) v(inp) v(inn) v(trk) v(run) v(runb) v(preset) v(presetb) v(pd) v(vdd)
+ v(vbp) v(vbpc) v(vbn) v(vbnc) v(xramp.px) v(xramp.qp) v(xramp.ny) v(xramp.nm) v(xramp.gn)
+ v(xramp.nd) v(xramp.ndiode) v(xramp.nsense) v(xramp.ntail)
+ v(xbootp.trkb) v(xbootp.gate) v(xbootp.top) v(xbootp.bottom) v(xbootp.guard) v(xbootp.pgate)
+ v(xbootn.trkb) v(xbootn.gate) v(xbootn.top) v(xbootn.bottom) v(xbootn.guard) v(xbootn.pgate)
+ @n.xramp.xmp1.nsg13_lv_pmos[ids] @n.xramp.xmp2.nsg13_lv_pmos[ids] @n.xramp.xmspp.nsg13_lv_pmos[ids]
+ @n.xramp.xmspn.nsg13_lv_nmos[ids] @n.xramp.xmdpn.nsg13_lv_nmos[ids] @n.xramp.xmdpp.nsg13_lv_pmos[ids]
+ @n.xramp.xmn1.nsg13_lv_nmos[ids] @n.xramp.xmsn.nsg13_lv_nmos[ids] @n.xramp.xmn2.nsg13_lv_nmos[ids]
+ @n.xramp.xmsnd.nsg13_lv_nmos[ids] @n.xramp.xmn2d.nsg13_lv_nmos[ids] @n.xramp.xmant.nsg13_lv_pmos[ids]
+ @n.xramp.xman1.nsg13_lv_pmos[ids] @n.xramp.xman2.nsg13_lv_pmos[ids] @n.xramp.xmanl1.nsg13_lv_nmos[ids]
+ @n.xramp.xmanl2.nsg13_lv_nmos[ids] @n.xramp.xmdumn.nsg13_lv_nmos[ids] @n.xramp.xmdump.nsg13_lv_pmos[ids]
+ @n.xramp.xmprn.nsg13_lv_nmos[ids] @n.xramp.xmprp.nsg13_lv_pmos[ids]
+ @n.xbootp.xmi1.nsg13_lv_nmos[ids] @n.xbootp.xmi2.nsg13_lv_pmos[ids] @n.xbootp.xms.nsg13_lv_nmos[ids]
+ @n.xbootp.xmc1.nsg13_lv_pmos[ids] @n.xbootp.xmc2.nsg13_lv_nmos[ids] @n.xbootp.xmd1.nsg13_lv_nmos[ids]
+ @n.xbootp.xmd2.nsg13_lv_nmos[ids] @n.xbootp.xmt1.nsg13_lv_nmos[ids] @n.xbootp.xmt2.nsg13_lv_pmos[ids]
+ @n.xbootp.xmx1.nsg13_lv_nmos[ids] @n.xbootp.xmx2.nsg13_lv_pmos[ids]
+ @n.xbootn.xmi1.nsg13_lv_nmos[ids] @n.xbootn.xmi2.nsg13_lv_pmos[ids] @n.xbootn.xms.nsg13_lv_nmos[ids]
+ @n.xbootn.xmc1.nsg13_lv_pmos[ids] @n.xbootn.xmc2.nsg13_lv_nmos[ids] @n.xbootn.xmd1.nsg13_lv_nmos[ids]
+ @n.xbootn.xmd2.nsg13_lv_nmos[ids] @n.xbootn.xmt1.nsg13_lv_nmos[ids] @n.xbootn.xmt2.nsg13_lv_pmos[ids]
+ @n.xbootn.xmx1.nsg13_lv_nmos[ids] @n.xbootn.xmx2.nsg13_lv_pmos[ids]

.control
tran 10p 395n
set wr_singlescale
set wr_vecnames
wrdata stress_out.dat allv
wrdata stress_out_ids.dat
+ @n.xramp.xmp1.nsg13_lv_pmos[ids] @n.xramp.xmp2.nsg13_lv_pmos[ids] @n.xramp.xmspp.nsg13_lv_pmos[ids]
+ @n.xramp.xmspn.nsg13_lv_nmos[ids] @n.xramp.xmdpn.nsg13_lv_nmos[ids] @n.xramp.xmdpp.nsg13_lv_pmos[ids]
+ @n.xramp.xmn1.nsg13_lv_nmos[ids] @n.xramp.xmsn.nsg13_lv_nmos[ids] @n.xramp.xmn2.nsg13_lv_nmos[ids]
+ @n.xramp.xmsnd.nsg13_lv_nmos[ids] @n.xramp.xmn2d.nsg13_lv_nmos[ids] @n.xramp.xmant.nsg13_lv_pmos[ids]
+ @n.xramp.xman1.nsg13_lv_pmos[ids] @n.xramp.xman2.nsg13_lv_pmos[ids] @n.xramp.xmanl1.nsg13_lv_nmos[ids]
+ @n.xramp.xmanl2.nsg13_lv_nmos[ids] @n.xramp.xmdumn.nsg13_lv_nmos[ids] @n.xramp.xmdump.nsg13_lv_pmos[ids]
+ @n.xramp.xmprn.nsg13_lv_nmos[ids] @n.xramp.xmprp.nsg13_lv_pmos[ids]
+ @n.xbootp.xmi1.nsg13_lv_nmos[ids] @n.xbootp.xmi2.nsg13_lv_pmos[ids] @n.xbootp.xms.nsg13_lv_nmos[ids]
+ @n.xbootp.xmc1.nsg13_lv_pmos[ids] @n.xbootp.xmc2.nsg13_lv_nmos[ids] @n.xbootp.xmd1.nsg13_lv_nmos[ids]
+ @n.xbootp.xmd2.nsg13_lv_nmos[ids] @n.xbootp.xmt1.nsg13_lv_nmos[ids] @n.xbootp.xmt2.nsg13_lv_pmos[ids]
+ @n.xbootp.xmx1.nsg13_lv_nmos[ids] @n.xbootp.xmx2.nsg13_lv_pmos[ids]
+ @n.xbootn.xmi1.nsg13_lv_nmos[ids] @n.xbootn.xmi2.nsg13_lv_pmos[ids] @n.xbootn.xms.nsg13_lv_nmos[ids]
+ @n.xbootn.xmc1.nsg13_lv_pmos[ids] @n.xbootn.xmc2.nsg13_lv_nmos[ids] @n.xbootn.xmd1.nsg13_lv_nmos[ids]
+ @n.xbootn.xmd2.nsg13_lv_nmos[ids] @n.xbootn.xmt1.nsg13_lv_nmos[ids] @n.xbootn.xmt2.nsg13_lv_pmos[ids]
+ @n.xbootn.xmx1.nsg13_lv_nmos[ids] @n.xbootn.xmx2.nsg13_lv_pmos[ids]
.endc
.end
