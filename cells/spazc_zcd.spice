.subckt spazc_zcd zp zn zc rst holdb en vbz vcm vdd vss
* INPUT PAIR AND TAIL
XM1 drainp zp source vss sg13_lv_nmos w=28u l=0.5u ng=8 ; 1.5 mV Vt sigma for the pair, 0.16 pF a side with Miller
XM2 drainn zn source vss sg13_lv_nmos w=28u l=0.5u ng=8 ; matched to XM1
XM3 source en tail vss sg13_lv_nmos w=40u l=0.13u ng=8 ; 5 mV drop at 200 uA keeps the tail headroom
XM4 tail vbz vss vss sg13_lv_nmos w=4u l=1u m=20 ; 20 units of the 10 uA bias diode

* LOADS
XR1 vdd drainp vss rppd w=1u l=30u ; 8 kohm takes most of the side current, gain near 5
XR2 vdd drainn vss rppd w=1u l=30u ; matched to XR1
XM5 drainp drainp vdd vdd sg13_lv_pmos w=1u l=0.3u ; 10 uA/um keeps the drains above 0.4 V at ss and 1.08 V
XM6 drainn drainn vdd vdd sg13_lv_pmos w=1u l=0.3u ; matched to XM5

* CURRENT COMPARISON
* Keep the output inverter threshold near the mirror diode voltage. The NMOS mirror and the two
* PMOS copies then see equal drain voltages at the trip, which holds the trip point within 2 mV
* over supply and process, because the lv NMOS current changes by about 25 % per volt of drain.
XM7 compare drainn vdd vdd sg13_lv_pmos w=3u l=0.3u ng=3 ; 3 units of XM6, 30 uA at balance
XM8 mirror drainp vdd vdd sg13_lv_pmos w=3u l=0.3u ng=3 ; 3 units of XM5
XM9 mirror mirror vss vss sg13_lv_nmos w=1.5u l=0.75u ng=3 ; 0.75u length puts the mirror node at 0.54 to 0.61 V
XM10 compare mirror vss vss sg13_lv_nmos w=1.5u l=0.75u ng=3 ; matched to XM9
XM11 compare en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; minimum, only holds compare high while idle
* The comparison node is also held high, so zc low, until the detector has settled on the new bank.
* After a crossing and a reset it can otherwise still read crossed when the set window opens.
XM20 compare holdb vdd vdd sg13_lv_pmos w=1u l=0.13u ; pulls compare up against the 30 uA copy

* OUTPUT
XM12 zc compare vdd vdd sg13_lv_pmos w=1u l=0.13u ; with XM13, threshold 0.56 to 0.71 V
XM13 zc compare vss vss sg13_lv_nmos w=0.4u l=0.13u ; threshold with XM12

* INPUT RESET
* The PMOS bulks sit on vcm because at 1.08 V and -40 C the body effect would leave a mid-rail
* switch almost off.
XM14 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small, drives two switch gates
XM15 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; small, drives two switch gates
XM16 zp rst vcm vss sg13_lv_nmos w=2u l=0.13u ; 1.5 kohm with XM17 at tt, 12 kohm at ss_cold
XM17 zp rstb vcm vcm sg13_lv_pmos w=4u l=0.13u ; twice XM16 for similar conduction
XM18 zn rst vcm vss sg13_lv_nmos w=2u l=0.13u ; matched to XM16
XM19 zn rstb vcm vcm sg13_lv_pmos w=4u l=0.13u ; matched to XM17
.ends spazc_zcd
