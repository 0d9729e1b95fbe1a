.subckt spazc_refs pd vrefp vrefn vcm vtop vdd vss

* TOP-PLATE LEVEL
* vtop = vcm + (vdd - vcm) / 4, 0.135 to 0.165 V above vcm, keeps the detector tail saturated at
* 1.08 V and -40 C. The string hangs from vdd, not vrefp, because every uA drawn from vrefp through
* the bench's 100 ohm shrinks the reference by 0.02 %. The tap carries the difference of the p
* and n lock currents, so its source resistance stays near 12 kohm.
XMTS vtops pd vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1   ; cuts the string in power-down, a few hundred ohm against its 62 kohm
XRT1 vtops vtopr1 vss rppd w=0.5u l=30u  ; 15.6 kohm unit, 9.6 uA at 1.2 V
XRT2 vtopr1 vtopr2 vss rppd w=0.5u l=30u ; three units above the tap
XRT3 vtopr2 vtop vss rppd w=0.5u l=30u   ; equal unit
XRT4 vtop vcm vss rppd w=0.5u l=30u      ; one unit below the tap
XCDT vtop vss cap_cmim w=36u l=36u       ; 2 pF, holds the tap against the difference of the lock currents

* REFERENCE DECOUPLING
XCDP vrefp vss cap_cmim w=36u l=36u     ; 2 pF, settles each bank switching within 1 ns through the 100 ohm feed
XCDN vrefn vss cap_cmim w=36u l=36u     ; as XCDP
XCDC vcm vss cap_cmim w=36u l=36u       ; 2 pF, takes the charge that lifts the lock boosts

.ends spazc_refs
