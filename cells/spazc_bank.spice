.subckt spazc_bank outp outn xp xn so sob lk lkb r1p r1pb r1n r1nb r2p r2pb r2n r2nb cc ccb
+ vrefp vrefn vtop vcm vdd vss

* SAMPLING CAPACITORS
* Separate 100 fF units so that each draws its own mismatch. Top plates face the summing node.
XCSP0 xp bp1 cap_cmim w=8.16u l=8.16u    ; 100 fF unit, 0.12 % sigma
XCSP1 xp bp1 cap_cmim w=8.16u l=8.16u    ; equal unit
XCSP2 xp bp2 cap_cmim w=8.16u l=8.16u    ; equal unit
XCSP3 xp bp2 cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN0 xn bn1 cap_cmim w=8.16u l=8.16u    ; 100 fF unit, 0.12 % sigma
XCSN1 xn bn1 cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN2 xn bn2 cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN3 xn bn2 cap_cmim w=8.16u l=8.16u    ; equal unit

* FEEDBACK CAPACITORS
XCFP0 xp outp cap_cmim w=8.16u l=8.16u    ; 100 fF unit, Cs = Cf for a gain of 2
XCFP1 xp outp cap_cmim w=8.16u l=8.16u    ; equal unit
XCFP2 xp outp cap_cmim w=8.16u l=8.16u    ; equal unit
XCFP3 xp outp cap_cmim w=8.16u l=8.16u    ; equal unit
XCFN0 xn outn cap_cmim w=8.16u l=8.16u    ; 100 fF unit, Cs = Cf for a gain of 2
XCFN1 xn outn cap_cmim w=8.16u l=8.16u    ; equal unit
XCFN2 xn outn cap_cmim w=8.16u l=8.16u    ; equal unit
XCFN3 xn outn cap_cmim w=8.16u l=8.16u    ; equal unit

* OVERSHOOT COMPENSATION
* The bottom plates swing between vrefn and vrefp, so the step does not follow vdd.
XCCP xp ccp cap_cmim w=3.92u l=3.92u     ; 23.7 fF, centres the per-transfer error of the drawn core between the slow and fast corners
XCCN xn ccn cap_cmim w=3.92u l=3.92u     ; mirror of XCCP
XMCCPP ccp ccb vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1   ; moves 10 fF by 0.5 V well inside a ns
XMCCPN ccp ccb vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; as XMCCPP
XMCCNP ccn cc vrefp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; mirror of XMCCPP
XMCCNN ccn cc vrefn vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; mirror of XMCCPN

* BOTTOM PLATES TO OUT
XMOP1 bp1 gop outp vss sg13_lv_nmos w=14u l=0.13u ng=4   ; 190 to 310 ohm at ss_cold over vcm +- 0.3 V, N side 200 to 340, schematic
XMOP2 bp2 gop outp vss sg13_lv_nmos w=14u l=0.13u ng=4   ; equal to XMOP1
XMON1 bn1 gon outn vss sg13_lv_nmos w=14u l=0.13u ng=4   ; mirror of XMOP1
XMON2 bn2 gon outn vss sg13_lv_nmos w=14u l=0.13u ng=4   ; mirror of XMOP1

* BOTTOM PLATES TO REFERENCES
XMR1PP bp1 r1pb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; group 1, d = +1 or 0, 790 ohm or 0.16 ns at ss_cold
XMR1PN bn1 r1p vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2    ; group 1, d = +1 or 0, 710 ohm or 0.14 ns at ss_cold
XMR1NN bp1 r1n vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2    ; group 1, d = -1
XMR1NP bn1 r1nb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; group 1, d = -1
XMR2PP bp2 r2pb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; group 2, d = +1
XMR2PN bn2 r2p vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2    ; group 2, d = +1
XMR2NN bp2 r2n vrefn vss sg13_lv_nmos w=4u l=0.13u ng=2    ; group 2, d = -1 or 0
XMR2NP bn2 r2nb vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   ; group 2, d = -1 or 0

* OUT SWITCH BOOSTS
* Each side boosts by vrefp times the capacitive ratio above its own out. A boost of vdd would
* put the gate near 2.5 V while out sits at vdd in the preset. The N side forms its boost with
* outn at vdd and then works near vcm + 0.25 V when a residue ends near negative full scale, with
* the body effect at its largest, so the capacitor is the widest square that the kit's generator
* draws (30 um), and the wiring of the drawn core still takes part of the boost.
XCBOP topp bottomp cap_cmim w=30u l=30u                      ; 1.36 pF, boost at ss_cold 0.95 to 0.97 vrefp over two 14 um gates on the schematic, 0.71 to 0.73 V drawn
XMOCP1 topp gop vrefp topp sg13_lv_pmos w=1u l=0.13u ng=1    ; refills from empty in 56 ns at ss_cold, within the transfer with the switches off, bulk on the boosted node
XMOCP2 bottomp sob vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; same charge path to vss
XMODP1 gop vdd guardp vss sg13_lv_nmos w=3u l=0.13u ng=1     ; cascode, 1.33 V gate to drain while a preset edge pulls gop 10 mV below vss
XMODP2 guardp sob vss vss sg13_lv_nmos w=3u l=0.13u ng=1     ; holds the gate against the off switches' overlap as out swings
XMOTP1 bottomp gop outp vss sg13_lv_nmos w=1u l=0.13u ng=1   ; puts out on the bottom plate
XMOTP3 bottomp sobd outp vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; carries out above gop less a threshold, where XMOTP1 stops, so the boost rides on out over its whole range
XMOTP2 gop passp topp topp sg13_lv_pmos w=2u l=0.13u ng=1    ; 90 % of the boost 2.3 ns after so at ss_cold, well before the ramp
XMOXP1 passp so bottomp vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; turns XMOTP2 on with only the boost across its oxide
XMOXP2 passp gop topp topp sg13_lv_pmos w=0.5u l=0.13u ng=1  ; holds XMOTP2 off while so is low

* BOOST PMOS GATE
* XMOTP3 and XMOTN3 may lift a bottom plate only once XMOXP1 or XMOXN1 has pulled the pass gate of
* XMOTP2 or XMOTN2 down. That NMOS pulls the pass gate down only to the bottom plate and only while
* the plate lies a threshold below so; lifted at once to an out near vdd, the plate leaves the pass
* gate high, the boosted gate is never joined to the capacitor, and the capacitor drains into the
* plate (code 640 to 768 for +0.55 V after a conversion of -0.55 V). Nor may the lift come late:
* outn sits at vdd from the preset, 1.0 to 1.7 ns after so rises, and above gon less a threshold
* only the PMOS carries the plate, so until the lift the N-side Cs groups stay off outn and then
* take their charge from it as the ramp starts, which pulls out's common mode down and with it moves
* the sub-ADC thresholds. sobd = !(so & sdf), with sdf an RC copy of so squared by two inverters,
* falls 1.6 to 3.3 ns after so rises in the converter (ff_hot to ss_cold), 1.3 to 2.6 ns after the
* pass gate and 1.8 to 2.3 ns before the ramp starts. The RC is set by rppd and cap_cmim rather than
* by a long transistor, which took 14 ns at ss_cold, and a small capacitor behind a large resistor
* keeps it from slowing so.
XRSD so sdr vss rppd w=0.5u l=19u                           ; 10 kohm
XCSD sdr vss cap_cmim w=8.5u l=8.5u                        ; 110 fF, 1.1 ns with XRSD
XMSB1N sdi sdr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; squares sdr where it passes about half the supply
XMSB1P sdi sdr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; twice the NMOS, trips near half the supply
XMSB2N sdf sdi vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; minimum, one NAND input of load
XMSB2P sdf sdi vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; twice the NMOS
XMSD1 sobd so vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     ; pulls sobd up as so falls, turning both boost PMOS off
XMSD2 sobd sdf vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1    ; second input of the NAND, 0.5 um as XMSD1: sobd is already high when sdf falls
XMSD3 sobd sdf sdn vss sg13_lv_nmos w=1u l=0.13u ng=1      ; a sharp sdf edge, two 1 um PMOS gates of load
XMSD4 sdn so vss vss sg13_lv_nmos w=1u l=0.13u ng=1        ; in series with XMSD3, equal to it

XCBON topn bottomn cap_cmim w=30u l=30u                      ; mirror of XCBOP
XMOCN1 topn gon vrefp topn sg13_lv_pmos w=1u l=0.13u ng=1    ; mirror of XMOCP1
XMOCN2 bottomn sob vss vss sg13_lv_nmos w=1u l=0.13u ng=1    ; mirror of XMOCP2
XMODN1 gon vdd guardn vss sg13_lv_nmos w=3u l=0.13u ng=1     ; mirror of XMODP1
XMODN2 guardn sob vss vss sg13_lv_nmos w=3u l=0.13u ng=1     ; mirror of XMODP2
XMOTN1 bottomn gon outn vss sg13_lv_nmos w=1u l=0.13u ng=1   ; mirror of XMOTP1
XMOTN3 bottomn sobd outn vdd sg13_lv_pmos w=1u l=0.13u ng=1  ; mirror of XMOTP3, needed most here, since outn starts each ramp at vdd
XMOTN2 gon passn topn topn sg13_lv_pmos w=2u l=0.13u ng=1    ; mirror of XMOTP2
XMOXN1 passn so bottomn vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; mirror of XMOXP1
XMOXN2 passn gon topn topn sg13_lv_pmos w=0.5u l=0.13u ng=1  ; mirror of XMOXP2

* TOP PLATE LOCK
XMLP xp gl vtop vss sg13_lv_nmos w=24u l=0.13u ng=4   ; under 150 ohm at vtop at ss_cold with the gate at vcm + 0.88 vdd
XMLN xn gl vtop vss sg13_lv_nmos w=24u l=0.13u ng=4   ; equal to XMLP, so injection cancels

* LOCK BOOST
* lkb opens the lock without a gate in between. It pulls the gate down through the cascode and
* drags the capacitor's bottom plate to vss at once, which takes the boost off the gate. The
* bottom plate is lifted from vcm rather than vtop: the tap behind vtop is a 37 kohm string, and
* 0.8 pF lifted from it at every lock would pull it down by over 0.2 V.
XCBL topl bottoml cap_cmim w=23u l=23u                       ; 800 fF, boost of about 0.88 vdd over two 24 um gates
XMLC1 topl gl vdd topl sg13_lv_pmos w=4u l=0.13u ng=1        ; refills within a few ns, since the lock may open only 5 ns before the window ends
XMLC2 bottoml lkb vss vss sg13_lv_nmos w=4u l=0.13u ng=1     ; overpowers XMLT1, so the boost leaves the gate at once
XMLD1 gl vdd guardl vss sg13_lv_nmos w=6u l=0.13u ng=2       ; cascode, the lock opens 0.05 ns after lkb at ss_cold
XMLD2 guardl lkb vss vss sg13_lv_nmos w=6u l=0.13u ng=2      ; equal to XMLD1, a fair load on the 3 um inverter
XMLT1 bottoml gl vcm vss sg13_lv_nmos w=2u l=0.13u ng=1      ; puts vcm on the bottom plate, weaker than XMLC2
XMLT2 gl passl topl topl sg13_lv_pmos w=4u l=0.13u ng=1      ; 90 % of the boost 0.6 ns after lk at ss_cold
XMLX1 passl lk bottoml vss sg13_lv_nmos w=1u l=0.13u ng=1    ; outweighs XMLX2 at ss_cold, so XMLT2 turns on with only vdd across its oxide
XMLX2 passl gl topl topl sg13_lv_pmos w=0.5u l=0.13u ng=1    ; holds XMLT2 off while lk is low

* WIRE LOADS
XCWXP xp vss cparasitic c=80f   ; wire load, 82 to 91 fF in the drawn core
XCWXN xn vss cparasitic c=80f   ; wire load, 82 to 91 fF in the drawn core
XCWBP1 bp1 vss cparasitic c=75f ; wire load, 65 to 94 fF in the drawn core
XCWBP2 bp2 vss cparasitic c=75f ; wire load, 65 to 94 fF in the drawn core
XCWBN1 bn1 vss cparasitic c=75f ; wire load, 65 to 94 fF in the drawn core
XCWBN2 bn2 vss cparasitic c=75f ; wire load, 65 to 94 fF in the drawn core

.ends spazc_bank
