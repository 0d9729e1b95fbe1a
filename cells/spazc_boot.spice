.subckt spazc_boot in out trk vdd vss

* CONTROL INVERTER
XMI1 trkb trk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   ; minimum, drives two gates
XMI2 trkb trk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1     ; minimum, twice the NMOS for equal edges

* MAIN SWITCH
XMS out gate in vss sg13_lv_nmos w=4u l=0.13u ng=2       ; 281 to 363 ohm over vcm +- 0.25 V at ss_cold, small next to the 1 kohm source

* BOOTSTRAP CAPACITOR
XCB top bottom cap_cmim w=11.5u l=11.5u                  ; 200 fF, ten times the gate load, so the boost is 0.9 vdd

* HOLD: CHARGE THE CAPACITOR, GATE LOW
XMC1 top gate vdd top sg13_lv_pmos w=1u l=0.13u ng=1     ; refills 200 fF in the 45 ns hold, bulk on the boosted node
XMC2 bottom trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1  ; same charge path to vss
XMD1 gate vdd guard vss sg13_lv_nmos w=1u l=0.13u ng=1   ; keeps the boosted gate voltage off the pull-down
XMD2 guard trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1   ; pulls the gate low in hold

* TRACK: CAPACITOR ACROSS GATE AND SOURCE
XMT1 bottom gate in vss sg13_lv_nmos w=1u l=0.13u ng=1   ; puts vin on the bottom plate
XMT2 gate pgate top top sg13_lv_pmos w=2u l=0.13u ng=1   ; connects the top plate to the gate
XMX1 pgate trk bottom vss sg13_lv_nmos w=1u l=0.13u ng=1    ; outweighs XMX2 at ss_cold with the drawn wiring, so XMT2 turns on with only vdd across its oxide
XMX2 pgate gate top top sg13_lv_pmos w=0.5u l=0.13u ng=1    ; holds XMT2 off in hold

* WIRE LOAD
XCW1 gate vss cparasitic c=2f   ; estimated wire load

.ends spazc_boot
