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
xcore inp inn outp outn zc
+ so_a sob_a lka lkab r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b lkb lkbb r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b
+ zena zenb blankb preset presetb run runb trk ibias pd vrefp vrefn vcm vdd vss spazc_core
xsubadc outp outn strobe hi lo vrefp vrefn vdd vss spazc_subadc

.ends spazc
