.subckt spazc inp inn vrefp vrefn vcm ibias clk pd
+ sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm
+ clkb hi lo zc_done vdd vss

* CONTROL
xdrive clk pd sample en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm park
+ clkb trk zen
+ so_a sob_a sp_a spb_a sn_a snb_a sc_a scb_a zs_a zsb_a
+ so_b sob_b sp_b spb_b sn_b snb_b sc_b scb_b zs_b zsb_b vdd vss spazc_drive
xtiming clkb arm win sample ma mb zc preset presetb park blankb run runb zc_done strobe lka lkab lkb lkbb vdd vss
+ spazc_timing

* SIGNAL PATH
xbootp inp outp trk vdd vss spazc_boot
xbootn inn outn trk vdd vss spazc_boot
xcore outp outn zc
+ so_a sob_a sp_a spb_a sn_a snb_a sc_a scb_a lka lkab zs_a zsb_a
+ so_b sob_b sp_b spb_b sn_b snb_b sc_b scb_b lkb lkbb zs_b zsb_b
+ preset presetb blankb run runb zen vbz vbp vbpc vbn vbnc vrefp vrefn vcm vdd vss spazc_core
xsubadc outp outn strobe hi lo vrefp vrefn vdd vss spazc_subadc
xbias ibias pd vbz vbp vbpc vbn vbnc vdd vss spazc_bias

* REFERENCE DECOUPLING
XCDP vrefp vss cap_cmim w=36u l=36u     ; 2 pF, settles each bank switching within 1 ns through the 100 ohm feed
XCDN vrefn vss cap_cmim w=36u l=36u     ; as XCDP
XCDC vcm vss cap_cmim w=36u l=36u       ; as XCDP, takes the lock current of the sampling bank

.ends spazc
