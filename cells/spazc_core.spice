.subckt spazc_core inp inn outp outn zc
+ so_a sob_a lka lkab r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b lkb lkbb r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b
+ zena zenb blankb preset presetb run runb trk ibias pd vrefp vrefn vcm vdd vss

* INPUT SWITCHES
xbootp inp outp trk vdd vss spazc_boot
xbootn inn outn trk vdd vss spazc_boot

* BANKS
xbanka outp outn xap xan so_a sob_a lka lkab r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a
+ cc_a ccb_a vrefp vrefn vtop vcm vdd vss spazc_bank
xbankb outp outn xbp xbn so_b sob_b lkb lkbb r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b
+ cc_b ccb_b vrefp vrefn vtop vcm vdd vss spazc_bank

* DETECTOR AND RAMP
xzcd xap xan xbp xbn zc zena zenb blankb vbz vdd vss spazc_zcd
xramp outp outn run runb preset presetb vbp vbpc vbn vbnc vdd vss spazc_ramp

* BIAS, TOP-PLATE LEVEL AND DECOUPLING
xbias ibias pd vbz vbp vbpc vbn vbnc vdd vss spazc_bias
xrefs pd vrefp vrefn vcm vtop vdd vss spazc_refs

* WIRE LOADS
XCWOP outp vss cparasitic c=160f  ; wire load of the drawn core
XCWON outn vss cparasitic c=160f  ; wire load of the drawn core

.ends spazc_core
