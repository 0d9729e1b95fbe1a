.subckt spazc_bank outp outn xp xn zp zn so sob sp spb sn snb sc scb lk lkb zs zsb vrefp vrefn vcm vdd vss

* SAMPLING CAPACITORS
* Separate 100 fF units so that each draws its own mismatch. Top plates face the summing node.
XCSP0 xp bp cap_cmim w=8.16u l=8.16u    ; 100 fF unit, 0.12 % sigma
XCSP1 xp bp cap_cmim w=8.16u l=8.16u    ; equal unit
XCSP2 xp bp cap_cmim w=8.16u l=8.16u    ; equal unit
XCSP3 xp bp cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN0 xn bn cap_cmim w=8.16u l=8.16u    ; 100 fF unit, 0.12 % sigma
XCSN1 xn bn cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN2 xn bn cap_cmim w=8.16u l=8.16u    ; equal unit
XCSN3 xn bn cap_cmim w=8.16u l=8.16u    ; equal unit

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
* zs steps up once the bank is the MDAC, so the crossing comes early by Cc vdd / Cf a side.
XCCP xp zs cap_cmim w=1.6u l=1.6u       ; 4 fF, about 24 mV differential at 1.2 V
XCCN xn zsb cap_cmim w=1.6u l=1.6u      ; mirror of XCCP

* BOTTOM PLATE TO OUT
XMOP bp so outp vss sg13_lv_nmos w=10u l=0.13u ng=4    ; about 300 ohm mid-rail with the PMOS, so Cs lags out by 0.12 ns
XMOPP bp sob outp vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; twice the NMOS for mobility
XMON bn so outn vss sg13_lv_nmos w=10u l=0.13u ng=4    ; mirror of XMOP
XMONP bn sob outn vdd sg13_lv_pmos w=20u l=0.13u ng=4  ; mirror of XMOPP

* BOTTOM PLATE TO REFERENCES
XMRPP bp spb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; d = +1, settles 400 fF in a few ns
XMRPN bn sp vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1   ; d = +1
XMRNP bp sn vrefn vss sg13_lv_nmos w=2u l=0.13u ng=1   ; d = -1
XMRNN bn snb vrefp vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; d = -1
XMRCP bp sc vcm vss sg13_lv_nmos w=6u l=0.13u ng=2     ; d = 0, gate with the PMOS below, since vcm leaves little overdrive
XMRCPP bp scb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; holds bp within a few mV of vcm against the Cs current
XMRCN bn sc vcm vss sg13_lv_nmos w=6u l=0.13u ng=2     ; as XMRCP
XMRCNP bn scb vcm vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; as XMRCPP

* TOP PLATE LOCK
* A gate drive of vdd leaves only about 0.15 V of overdrive at vcm, so the lock is a wide
* transmission gate. Its 0.8 pF then lags out by about 0.2 ns while the bank samples.
XMLP xp lk vcm vss sg13_lv_nmos w=16u l=0.13u ng=4     ; about 250 ohm at vcm with the PMOS
XMLPP xp lkb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; PMOS half, equal width, so its injection offsets the NMOS
XMLN xn lk vcm vss sg13_lv_nmos w=16u l=0.13u ng=4     ; equal to XMLP, so injection cancels
XMLNP xn lkb vcm vdd sg13_lv_pmos w=16u l=0.13u ng=4   ; equal to XMLPP

* TOP PLATE TO DETECTOR
XMZP xp zs zp vss sg13_lv_nmos w=2u l=0.13u ng=1       ; carries only the detector input charge
XMZN xn zs zn vss sg13_lv_nmos w=2u l=0.13u ng=1       ; equal to XMZP

* WIRE LOADS
XCWXP xp vss cparasitic c=5f   ; estimated wire load
XCWXN xn vss cparasitic c=5f   ; estimated wire load
XCWBP bp vss cparasitic c=5f   ; estimated wire load
XCWBN bn vss cparasitic c=5f   ; estimated wire load

.ends spazc_bank
