.subckt spazc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb hi lo zc_done vdd vss

* CONTROL
xdrive clk pd sample en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb trk zena zenb
+ so_a sob_a r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b vdd vss spazc_drive
xtiming clkb arm win sample ma mb pd zc preset presetb blankb run runb zc_done strobe lka lkab lkb lkbb
+ vdd vss spazc_timing

* SIGNAL PATH
xbootp inp outp trk vdd vss spazc_boot
xbootn inn outn trk vdd vss spazc_boot
xcore outp outn zc
+ so_a sob_a lka lkab r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b lkb lkbb r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b
+ zena zenb blankb preset presetb run runb vbz vbp vbpc vbn vbnc vrefp vrefn vtop vcm vdd vss spazc_core
xsubadc outp outn strobe hi lo vrefp vrefn vdd vss spazc_subadc
xbias ibias pd vbz vbp vbpc vbn vbnc vdd vss spazc_bias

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

.ends spazc
