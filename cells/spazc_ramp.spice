.subckt spazc_ramp outp outn run runb preset presetb vbp vbpc vbn vbnc vdd vss

* PMOS SOURCE
XMP1 px vbp vdd vdd sg13_lv_pmos w=46u l=1u ng=8 ; 22 uA, 2.3 times the bias replica
XMP2 qp vbpc px vdd sg13_lv_pmos w=44u l=0.3u ng=8 ; density of the bias replica cascode

* PMOS STEERING
* The gates keep qp on outp or on vss, so the cascode drain never jumps when run switches.
XMSPP outp runb qp outp sg13_lv_pmos w=16u l=0.13u ng=4 ; well on outp, no body effect mid-rail
XMSPN outp run qp vss sg13_lv_nmos w=8u l=0.13u ng=2 ; carries the bottom of the range
XMDPN qp runb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; dump while stopped
XMDPP qp run vss vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; dump while stopped
XMDUMN outp vss outp vss sg13_lv_nmos w=16u l=0.13u ng=4 ; off dummy, drain and source tied so it cannot leak

* NMOS SINK
XMN1 ny vbn vss vss sg13_lv_nmos w=44u l=1u ng=8 ; 22 uA, 2.2 times the bias replica
XMN2 qn gn ny vss sg13_lv_nmos w=16u l=0.2u ng=4 ; regulated cascode, small gate for a fast loop

* NMOS CASCODE AMPLIFIER
* The amplifier holds ny at vbnc, the drain voltage of the sink replica in the bias block.
XMANT ntail vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 ; about 4 uA
XMAN1 gn ny ntail vdd sg13_lv_pmos w=2u l=1u ng=1 ; strong inversion, keeps ntail above gn
XMAN2 ndiode vbnc ntail vdd sg13_lv_pmos w=2u l=1u ng=1 ; matches XMAN1
XMANL1 ndiode ndiode vss vss sg13_lv_nmos w=2u l=2u ng=1 ; long channel for gain
XMANL2 gn ndiode vss vss sg13_lv_nmos w=2u l=2u ng=1 ; matches XMANL1

* NMOS STEERING
XMSNN outn run qn vss sg13_lv_nmos w=8u l=0.13u ng=2 ; carries the end of the range
XMSNP outn runb qn qn sg13_lv_pmos w=16u l=0.13u ng=4 ; well on qn, no body effect mid-rail
XMDNP qn run vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 ; dump while stopped
XMDNN qn runb vdd vss sg13_lv_nmos w=2u l=0.13u ng=1 ; dump while stopped
XMDUMP outn vdd outn vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; off dummy, drain and source tied so it cannot leak

* PRESET
XMPRN outp preset vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ; 0.95 V to 2 mV in 2 ns on 1.1 pF
XMPRP outn presetb vdd vdd sg13_lv_pmos w=28u l=0.13u ng=4 ; 0.95 V to 2 mV in 2 ns on 1.1 pF

* BIAS DECOUPLING
XCBP vbp vdd cap_cmim w=10u l=10u ; 150 fF beside the source gates
XCBN vbn vss cap_cmim w=10u l=10u ; 150 fF beside the sink gates

.ends spazc_ramp
