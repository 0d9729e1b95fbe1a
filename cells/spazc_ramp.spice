.subckt spazc_ramp outp outn run runb preset presetb vbp vbpc vbn vbnc vdd vss

* PMOS SOURCE
XMP1 px vbp vdd vdd sg13_lv_pmos w=74u l=1u ng=6 ; 3.7 times the bias replica, matches the sink within a few % into the 1.5 pF of the drawn core
XMP2 qp vbpc px vdd sg13_lv_pmos w=69u l=0.3u ng=8 ; density of the bias replica cascode

* PMOS STEERING
* The gates keep qp on outp or on vss, so the cascode drain never jumps when run switches.
XMSPP outp runb qp outp sg13_lv_pmos w=32u l=0.13u ng=8 ; twice the first cut, 1.5 kohm with XMSPN at mid-rail at ss_cold
XMSPN outp run qp vss sg13_lv_nmos w=16u l=0.13u ng=4 ; carries the bottom of the range, half of XMSPP
XMDPN qp runb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; dump while stopped
XMDPP qp run vss vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; dump while stopped

* NMOS SINK
* The sink steers at the cascode's source, where ny sits near 0.15 V and the switches see a full
* gate drive. The cascode that is switched off stops when its source node floats up.
XMN1 ny vbn vss vss sg13_lv_nmos w=52u l=1u ng=6 ; 2.6 times the bias replica, 28 uA into the 1.5 pF of the drawn core
XMSN nm run ny vss sg13_lv_nmos w=4u l=0.13u ng=1 ; 310 ohm at ss_cold, 8 mV at 24 uA
XMN2 outn gn nm vss sg13_lv_nmos w=16u l=0.2u ng=4 ; gn stays inside the amplifier's range at ss_cold, 60 degrees at ff_hot
XMSND nd runb ny vss sg13_lv_nmos w=4u l=0.13u ng=1 ; matches XMSN
XMN2D vdd gn nd vss sg13_lv_nmos w=16u l=0.2u ng=4 ; copy of XMN2, so the loop holds gn while stopped

* NMOS CASCODE AMPLIFIER
* The amplifier holds ny at vbnc, the drain voltage of the sink replica in the bias block.
XRS ny nsense vss rppd w=0.5u l=4u ; loop probe point, 2 kohm, its pole with the gate is above 5 GHz
XMANT ntail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; about 4 uA
XMAN1 gn nsense ntail vdd sg13_lv_pmos w=1u l=2u ng=1 ; 0.7 V gate drive at ss_cold keeps ntail above gn
XMAN2 ndiode vbnc ntail vdd sg13_lv_pmos w=1u l=2u ng=1 ; matches XMAN1
XMANL1 ndiode ndiode vss vss sg13_lv_nmos w=2u l=4u ng=1 ; long channel for gain
XMANL2 gn ndiode vss vss sg13_lv_nmos w=2u l=4u ng=1 ; matches XMANL1

* DUMMIES
XMDUMN outp vss outp vss sg13_lv_nmos w=8u l=0.13u ng=2 ; off dummy, drain and source tied so it cannot leak
XMDUMP outn vdd outn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; off dummy, drain and source tied so it cannot leak

* PRESET
XMPRN outp preset vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ; 0.95 V to under 1 mV in 2 ns on 1.2 pF
XMPRP outn presetb vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ; 0.95 V to under 1 mV in 2 ns on 1.2 pF

* BIAS DECOUPLING
XCBP vbp vdd cap_cmim w=10u l=10u ; 150 fF beside the source gates
XCBN vbn vss cap_cmim w=10u l=10u ; 150 fF beside the sink gates

.ends spazc_ramp
