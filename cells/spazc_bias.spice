.subckt spazc_bias ibias pd vbz vbp vbpc vbn vbnc vdd vss

* REFERENCE
XMREF ref ref vss vss sg13_lv_nmos w=4u l=1u ng=1 ; 10 uA diode, the ZCD tail mirrors it at l=1u
XMREFC ibias ibias ref vss sg13_lv_nmos w=16u l=0.5u ng=2 ; cascode diode, holds the copies at the reference drain voltage
XRZ ref vbz vss rppd w=0.5u l=4u ; keeps ZCD tail kicks off the mirror node

* POWER-DOWN CONTROL
XMINP pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.5u ; long channel, full supply across it in power-down
XMINN pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ; minimum length leaks least

XMCLI ibias pd vss vss sg13_lv_nmos w=2u l=0.13u ; takes the 10 uA with under 50 mV
XMCLZ vbz pd vss vss sg13_lv_nmos w=1u l=0.13u ; discharges the ZCD tail gates through XRZ
XMCLP vbp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate clamp, only charges bias lines
XMCLPC vbpc pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ; gate clamp, only charges bias lines
XMCLN vbn pd vss vss sg13_lv_nmos w=1u l=0.13u ; gate clamp, only charges bias lines
XMCLNC vbnc pd vss vss sg13_lv_nmos w=1u l=0.13u ; gate clamp, only charges bias lines
XMCLNG ngate pd vss vss sg13_lv_nmos w=1u l=0.13u ; gate clamp, only charges bias lines

* PMOS SOURCE REPLICA
XMNA mirror ref vss vss sg13_lv_nmos w=4u l=1u ng=1 ; exact copy of the reference diode
XMNAC vbp ibias mirror vss sg13_lv_nmos w=16u l=0.5u ng=2 ; holds the copy at the reference drain voltage
XMP2R vbp vbpc preplica vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; ramp cascode over 2.2
XMP1R preplica vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; ramp source over 2.2

* PMOS CASCODE GATE
* A branch of its own takes the ramp cascode's gate-drain current, which would otherwise shift the reference.
XMNC cascode ref vss vss sg13_lv_nmos w=2u l=1u ng=1 ; about 5 uA
XMNCC vbpc ibias cascode vss sg13_lv_nmos w=8u l=0.5u ng=1 ; half of XMREFC at half the current
XMPC vbpc vbpc cdrop vdd sg13_lv_pmos w=10u l=0.3u ng=2 ; same density and body bias as the ramp cascode
XRC vdd cdrop vss rppd w=0.5u l=60u ; 32 kOhm, 0.16 V across the ramp source

* NMOS SINK REPLICA
* vbnc is the replica sink drain voltage, the target of the ramp cascode amplifier.
XMP1N copy vbp vdd vdd sg13_lv_pmos w=20u l=1u ng=4 ; 10 uA, same as the source replica
XMP2N ngate vbpc copy vdd sg13_lv_pmos w=20u l=0.3u ng=4 ; same drain voltage as the source replica
XRN ngate vbn vss rppd w=0.5u l=44u ; 23 kOhm, 0.23 V at 10 uA, so the sink replica drain sits near 0.18 V
XMN2R vbn ngate vbnc vss sg13_lv_nmos w=20u l=0.3u ng=4 ; ramp cascode over 2.2
XMN1R vbnc vbn vss vss sg13_lv_nmos w=20u l=1u ng=4 ; ramp sink over 2.2

.ends spazc_bias
