.subckt spazc_zcd xap xan xbp xbn zc ena enb holdb vbz vdd vss
* INPUT PAIRS
XMA1 drainp xap sourcea vss sg13_lv_nmos w=24u l=0.5u ng=8 ; 1.6 mV Vt sigma for the pair, 0.14 pF a side with Miller at ss_cold
XMA2 drainn xan sourcea vss sg13_lv_nmos w=24u l=0.5u ng=8 ; matched to XMA1
XMB1 drainp xbp sourceb vss sg13_lv_nmos w=24u l=0.5u ng=8 ; same as pair A, so both banks see one offset
XMB2 drainn xbn sourceb vss sg13_lv_nmos w=24u l=0.5u ng=8 ; matched to XMB1

* TAIL STEERING
* The idle pair's common source is pulled to vdd, so its gates hold the same charge whenever
* its bank's lock opens.
XMSA sourcea ena tail vss sg13_lv_nmos w=20u l=0.13u ng=4 ; 12 mV across it at ss_cold, with 0.85 V of gate drive
XMSB sourceb enb tail vss sg13_lv_nmos w=20u l=0.13u ng=4 ; same as XMSA
XMUA sourcea ena vdd vdd sg13_lv_pmos w=2u l=0.13u ; holds the idle source near vdd while the idle pair conducts from a low drain
XMUB sourceb enb vdd vdd sg13_lv_pmos w=2u l=0.13u ; same as XMUA
XMT tail vbz vss vss sg13_lv_nmos w=4u l=1u m=20 ; 20 units of the 10 uA bias diode

* LOADS
XR1 vdd drainp vss rppd w=1u l=26u ; carries most of the side current, preamp gain near 6
XR2 vdd drainn vss rppd w=1u l=26u ; matched to XR1
XM5 drainp drainp vdd vdd sg13_lv_pmos w=2u l=0.3u ; drains at 0.47 V or more, pair saturated at ss_hot
XM6 drainn drainn vdd vdd sg13_lv_pmos w=2u l=0.3u ; matched to XM5

* CURRENT COMPARISON
* Keep the output inverter threshold near the mirror diode voltage. The NMOS mirror and the two
* PMOS copies then see equal drain voltages at the trip, which holds the trip point within 2 mV
* over supply and process.
XM7 compare drainn vdd vdd sg13_lv_pmos w=10u l=0.2u ; 81 uA at balance at tt and 35 uA at ss_cold, to slew the 25 fF that compare has when drawn
XM8 mirror drainp vdd vdd sg13_lv_pmos w=10u l=0.2u ; matched to XM7
XM9 mirror mirror vss vss sg13_lv_nmos w=2.5u l=0.5u ; scaled with XM8, so the mirror node stays near the inverter threshold
XM10 compare mirror vss vss sg13_lv_nmos w=2.5u l=0.5u ; matched to XM9

* IDLE AND HOLD
* compare is pulled high, so zc low, while both enables are low or holdb is low.
XMI1 compare ena idle vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, compare carries no current while idle
XMI2 idle enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, in series with XMI1
XM20 compare holdb vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; outweighs XM10 while the detector settles on the new bank

* OUTPUT
XM12 zc compare vdd vdd sg13_lv_pmos w=2u l=0.13u ; with XM13, threshold near the mirror node at tt, drives 5 fF of drawn wiring
XM13 zc compare vss vss sg13_lv_nmos w=0.6u l=0.13u ; with XM12
.ends spazc_zcd
