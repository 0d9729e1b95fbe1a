spazc gain: each bank samples two levels and transfers them as the MDAC with d = 0
.include cells/spazc_core.spice
.param edge=0.1n start=40n sample=35n hold=5n tlock=40n halves=9
.param release={sample+0.5n}
.param tstop={tlock+0.2n} transfer={tstop+2n}
.param shift={sample+hold} half={shift+transfer} cycle={2*half}
.param tend={start+(halves-1)*half+shift+tstop+1n}
.csparam tendc={tend}

* SUPPLY AND REFERENCES
vvdd vdd 0 {vdd}
vbench bench 0 {vdd}
vrefp_src refp_src 0 {vdd/2+0.25}
vrefn_src refn_src 0 {vdd/2-0.25}
vcm_src cm_src 0 {vdd/2}
rrefp refp_src vrefp 100
rrefn refn_src vrefn 100
rcm cm_src vcm 100
iibias bench ibias 10u

* CYCLE
* In each half of a cycle one bank samples the input and transfers it as the MDAC while the other
* bank samples out: B in the first half, A in the second. The run starts and ends with B, and only
* the last two halves of each bank are read, at +0.1 V and then at -0.1 V. The halves before them
* give vtop the same history before every half that is read. Each lock that closes moves vtop by
* tens of mV, its string takes about 25 ns to recover, and the 3 to 9 fF between the two banks'
* top plates turn what vtop does during a transfer into charge on the MDAC: read in the first
* halves after the start, both gains came out 0.1 to 0.2 % high at tt.

* INPUT
* Through 1 kohm a side, stepped during a transfer of B
vinp in_p 0 pwl(0 {vdd/2-0.05} {start+(halves-5)*half+shift+1n} {vdd/2-0.05} {start+(halves-5)*half+shift+1.2n} {vdd/2+0.05}
+ {start+(halves-3)*half+shift+1n} {vdd/2+0.05} {start+(halves-3)*half+shift+1.2n} {vdd/2-0.05})
vinn in_n 0 pwl(0 {vdd/2+0.05} {start+(halves-5)*half+shift+1n} {vdd/2+0.05} {start+(halves-5)*half+shift+1.2n} {vdd/2-0.05}
+ {start+(halves-3)*half+shift+1n} {vdd/2-0.05} {start+(halves-3)*half+shift+1.2n} {vdd/2+0.05})
rinp in_p inp 1k
rinn in_n inn 1k

* SAMPLE
* Every switch stays open until start, so that the boost capacitors charge. The input switches
* open at the end of the sample and the sampling bank's lock 0.5 ns later, the other way round
* from the converter, so that their charge stays on out: the top plates then stay within a mV of
* the lock level until the charge is read, where the parasitic share hardly counts. The sample
* lasts 35 ns because at ss_cold the other bank's Cs take some 30 ns to settle on out through
* their boosted switches, and after a shorter sample out was still moving when the charge was read.
vtrk c_trk 0 pulse(0 {vdd} {start} {edge} {edge} {sample-edge} {half})

* RAMP
* In every transfer as in the converter: preset from 0.7 to 2.8 ns, the ramp from 2.9 ns, the
* detector held until 4.8 ns. The sampling bank's lock opens at a fixed time, 4 ns or more after
* the latest crossing at the four corners, and the ramp stops 0.2 ns later.
vpreset c_preset 0 pulse(0 {vdd} {start+shift+0.7n} {edge} {edge} {2.1n-edge} {half})
vpresetb c_presetb 0 pulse({vdd} 0 {start+shift+0.75n} {edge} {edge} {2.1n-edge} {half})
vrun c_run 0 pulse(0 {vdd} {start+shift+2.9n} {edge} {edge} {tstop-2.9n-edge} {half})
vrunb c_runb 0 pulse({vdd} 0 {start+shift+2.95n} {edge} {edge} {tstop-2.9n-edge} {half})
vblankb c_blankb 0 pulse({vdd} 0 {start+shift} {edge} {edge} {4.8n-edge} {half})

* DETECTOR TAIL
* On the pair of the bank that samples the input, from the start of its sample to the end of its
* transfer, as on bank A in the converter's sample clock. The floating top plates then carry the
* same detector load where their charge is read as at the crossing.
vzenb c_zenb 0 pulse(0 {vdd} {start} {edge} {edge} {half-edge} {cycle})
vzena c_zena 0 pulse({vdd} 0 {start} {edge} {edge} {half-edge} {cycle})

* BANKS
* Waveforms of one cycle from start, repeated. The MDAC bank's Cs leave out as its transfer starts
* and the references follow 0.1 ns later, group 1 on vrefp and group 2 on vrefn (d = 0). The
* other bank joins out and closes its lock as the sample starts, so that its Cs have settled on
* out before the sampling bank's charge is read, and holds its lock until the lock time.
vsob c_so_b 0 pwl(0 0 {edge} {vdd} {shift} {vdd} {shift+edge} 0 {half+0.1n} 0 {half+0.1n+edge} {vdd}
+ {cycle+edge} {vdd}) r={edge} td={start}
vsobb c_sob_b 0 pwl(0 {vdd} {0.05n} {vdd} {0.05n+edge} 0 {shift+0.05n} 0 {shift+0.05n+edge} {vdd}
+ {half+0.15n} {vdd} {half+0.15n+edge} 0 {cycle+0.05n+edge} 0) r={0.05n+edge} td={start}
vlkb c_lkb 0 pwl(0 0 {edge} {vdd} {release} {vdd} {release+edge} 0 {half} 0 {half+edge} {vdd}
+ {half+shift+tlock} {vdd} {half+shift+tlock+edge} 0 {cycle} 0) r=0 td={start}
vlkbb c_lkbb 0 pwl(0 {vdd} {0.05n} {vdd} {0.05n+edge} 0 {release+0.05n} 0 {release+0.05n+edge} {vdd}
+ {half+0.05n} {vdd} {half+0.05n+edge} 0 {half+shift+tlock+0.05n} 0 {half+shift+tlock+0.05n+edge} {vdd}
+ {cycle+0.05n} {vdd}) r={0.05n} td={start}
vrefb c_ref_b 0 pulse(0 {vdd} {start+shift+0.1n} {edge} {edge} {transfer-0.1n-edge} {cycle})
vrefbb c_refb_b 0 pulse({vdd} 0 {start+shift+0.1n} {edge} {edge} {transfer-0.1n-edge} {cycle})

vsoa c_so_a 0 pwl(0 0 {0.1n} 0 {0.1n+edge} {vdd} {half+shift} {vdd} {half+shift+edge} 0 {cycle} 0)
+ r=0 td={start}
vsoba c_sob_a 0 pwl(0 {vdd} {0.15n} {vdd} {0.15n+edge} 0 {half+shift+0.05n} 0 {half+shift+0.05n+edge} {vdd}
+ {cycle} {vdd}) r=0 td={start}
vlka c_lka 0 pwl(0 0 {edge} {vdd} {shift+tlock} {vdd} {shift+tlock+edge} 0 {half} 0 {half+edge} {vdd}
+ {half+release} {vdd} {half+release+edge} 0 {cycle} 0) r=0 td={start}
vlkab c_lkab 0 pwl(0 {vdd} {0.05n} {vdd} {0.05n+edge} 0 {shift+tlock+0.05n} 0 {shift+tlock+0.05n+edge} {vdd}
+ {half+0.05n} {vdd} {half+0.05n+edge} 0 {half+release+0.05n} 0 {half+release+0.05n+edge} {vdd}
+ {cycle+0.05n} {vdd}) r={0.05n} td={start}
vrefa c_ref_a 0 pulse(0 {vdd} {start+half+shift+0.1n} {edge} {edge} {transfer-0.1n-edge} {cycle})
vrefba c_refb_a 0 pulse({vdd} 0 {start+half+shift+0.1n} {edge} {edge} {transfer-0.1n-edge} {cycle})

* STATIC CONTROLS
* Power-down stays low, and the d = -1 and d = +1 switches stay open.
vlow c_low 0 0
vhigh c_high 0 {vdd}

* CONTROLS THROUGH 2 KOHM
rtrk c_trk trk 2k
rpreset c_preset preset 2k
rpresetb c_presetb presetb 2k
rrun c_run run 2k
rrunb c_runb runb 2k
rblankb c_blankb blankb 2k
rzena c_zena zena 2k
rzenb c_zenb zenb 2k
rpd c_low pd 2k

rsoa c_so_a so_a 2k
rsoba c_sob_a sob_a 2k
rlka c_lka lka 2k
rlkab c_lkab lkab 2k
rr1pa c_ref_a r1p_a 2k
rr1pba c_refb_a r1pb_a 2k
rr2na c_ref_a r2n_a 2k
rr2nba c_refb_a r2nb_a 2k
rcca c_ref_a cc_a 2k
rccba c_refb_a ccb_a 2k
rr1na c_low r1n_a 2k
rr1nba c_high r1nb_a 2k
rr2pa c_low r2p_a 2k
rr2pba c_high r2pb_a 2k

rsob c_so_b so_b 2k
rsobb c_sob_b sob_b 2k
rlkb c_lkb lkb 2k
rlkbb c_lkbb lkbb 2k
rr1pb c_ref_b r1p_b 2k
rr1pbb c_refb_b r1pb_b 2k
rr2nb c_ref_b r2n_b 2k
rr2nbb c_refb_b r2nb_b 2k
rccb c_ref_b cc_b 2k
rccbb c_refb_b ccb_b 2k
rr1nb c_low r1n_b 2k
rr1nbb c_high r1nb_b 2k
rr2pb c_low r2p_b 2k
rr2pbb c_high r2pb_b 2k

* CORE
xcore inp inn outp outn zc
+ so_a sob_a lka lkab r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b lkb lkbb r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b
+ zena zenb blankb preset presetb run runb trk ibias pd vrefp vrefn vcm vdd 0 spazc_core
czc zc 0 5f

.save v(outp) v(outn) v(so_a) v(so_b) v(run)
.save v(xcore.xap) v(xcore.xan) v(xcore.xbp) v(xcore.xbn)
.save v(xcore.xbanka_bp1) v(xcore.xbanka_bp2) v(xcore.xbanka_bn1) v(xcore.xbanka_bn2)
.save v(xcore.xbankb_bp1) v(xcore.xbankb_bp2) v(xcore.xbankb_bn1) v(xcore.xbankb_bn2)

* A closed boost loop has no operating point, since its capacitor is open in DC, so the run
* starts from zero with uic. Steps of up to 1 ns and raw points keep every gain within 0.002 % of
* a run with 0.05 ns steps at tt and ss_cold, in a quarter of its time.
.control
tran 0.1n $&tendc 0 1n uic
set wr_singlescale
set wr_vecnames
let out = v(outp) - v(outn)
let top_a = v(xcore.xap) - v(xcore.xan)
let top_b = v(xcore.xbp) - v(xcore.xbn)
let bottom_a = (v(xcore.xbanka_bp1) + v(xcore.xbanka_bp2) - v(xcore.xbanka_bn1) - v(xcore.xbanka_bn2)) / 2
let bottom_b = (v(xcore.xbankb_bp1) + v(xcore.xbankb_bp2) - v(xcore.xbankb_bn1) - v(xcore.xbankb_bn2)) / 2
let switch_a = v(so_a)
let switch_b = v(so_b)
let ramp = v(run)
wrdata gain.dat out top_a top_b bottom_a bottom_b switch_a switch_b ramp
.endc
.end
