.subckt spazc_core outp outn zc
+ so_a sob_a sp_a spb_a sn_a snb_a sc_a scb_a lka lkab zs_a zsb_a
+ so_b sob_b sp_b spb_b sn_b snb_b sc_b scb_b lkb lkbb zs_b zsb_b
+ preset presetb blankb run runb zen vbz vbp vbpc vbn vbnc vrefp vrefn vcm vdd vss

* BANKS
xbanka outp outn xap xan zp zn so_a sob_a sp_a spb_a sn_a snb_a sc_a scb_a lka lkab zs_a zsb_a
+ vrefp vrefn vcm vdd vss spazc_bank
xbankb outp outn xbp xbn zp zn so_b sob_b sp_b spb_b sn_b snb_b sc_b scb_b lkb lkbb zs_b zsb_b
+ vrefp vrefn vcm vdd vss spazc_bank

* DETECTOR AND RAMP
xzcd zp zn zc preset blankb zen vbz vcm vdd vss spazc_zcd
xramp outp outn run runb preset presetb vbp vbpc vbn vbnc vdd vss spazc_ramp

* WIRE LOADS
XCWOP outp vss cparasitic c=20f   ; estimated wire load
XCWON outn vss cparasitic c=20f   ; estimated wire load
XCWZP zp vss cparasitic c=5f   ; estimated wire load
XCWZN zn vss cparasitic c=5f   ; estimated wire load

.ends spazc_core
