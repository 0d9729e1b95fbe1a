.subckt spazc_zcd zp zn zc rst en vbz vcm vdd vss
XM1 np zp src vss sg13_lv_nmos w=40u l=0.5u ng=8
XM2 nn zn src vss sg13_lv_nmos w=40u l=0.5u ng=8
XMEN src en tail vss sg13_lv_nmos w=20u l=0.13u ng=4
XMT tail vbz vss vss sg13_lv_nmos w=4u l=1u m=20
XR1 vdd np vss rppd w=1u l=30u
XR2 vdd nn vss rppd w=1u l=30u
XM3 np np vdd vdd sg13_lv_pmos w=4u l=0.5u
XM4 nn nn vdd vdd sg13_lv_pmos w=4u l=0.5u
XM5 cmp nn vdd vdd sg13_lv_pmos w=4u l=0.5u
XM6 mir np vdd vdd sg13_lv_pmos w=4u l=0.5u
XM7 mir mir vss vss sg13_lv_nmos w=2u l=0.5u
XM8 cmp mir vss vss sg13_lv_nmos w=2u l=0.5u
XM9 cmp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u
XM10 zc cmp vdd vdd sg13_lv_pmos w=2u l=0.13u
XM11 zc cmp vss vss sg13_lv_nmos w=0.3u l=0.13u
XM12 rstb rst vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XM13 rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u
XM14 zp rst vcm vss sg13_lv_nmos w=1u l=0.13u
XM15 zp rstb vcm vdd sg13_lv_pmos w=2u l=0.13u
XM16 zn rst vcm vss sg13_lv_nmos w=1u l=0.13u
XM17 zn rstb vcm vdd sg13_lv_pmos w=2u l=0.13u
.ends spazc_zcd
