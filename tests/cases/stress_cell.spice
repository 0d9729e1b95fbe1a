* Two devices, a capacitor and a continuation line
.subckt other a b
XM9 a b a b sg13_lv_nmos w=1u l=0.13u
.ends other

.subckt probe a b c vss
XM1 a b inner vss sg13_lv_nmos w=1u l=0.13u   ; first device
XM2 inner c
+ vss vss sg13_lv_pmos w=2u l=0.13u
XC1 a inner cap_cmim w=1u l=1u
.ends probe
