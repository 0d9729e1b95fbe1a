spazc ramp sink cascode loop: phase margin with outn at both ends of its range

* SUPPLIES AND REFERENCE
vdd vdd 0 {vdd}
vddx vddx 0 {vdd}

* RUNNING RAMP, OUTN LOW
iref1 vddx ibias1 10u
xbias1 ibias1 0 vbz1 vbp1 vbpc1 vbn1 vbnc1 vdd 0 spazc_bias
xramp1 outp1 outn1 vdd 0 0 vdd vbp1 vbpc1 vbn1 vbnc1 vdd 0 spazc_ramp
xtail1 vddx vbz1 0 0 sg13_lv_nmos w=80u l=1u ng=8
vop1 outp1 0 {vdd/2}
von1 outn1 0 0.26

* RUNNING RAMP, OUTN HIGH
iref2 vddx ibias2 10u
xbias2 ibias2 0 vbz2 vbp2 vbpc2 vbn2 vbnc2 vdd 0 spazc_bias
xramp2 outp2 outn2 vdd 0 0 vdd vbp2 vbpc2 vbn2 vbnc2 vdd 0 spazc_ramp
xtail2 vddx vbz2 0 0 sg13_lv_nmos w=80u l=1u ng=8
vop2 outp2 0 {vdd/2}
von2 outn2 0 {vdd-0.1}

* TIAN PROBE AT THE AMPLIFIER INPUT
* The loop is broken where the rppd XRS feeds the amplifier gate. A voltage in series with XRS
* equals a current of that voltage over XRS from ny into nsense, so the series source needs no
* cut in the cell. The twin resistor reads the value of XRS at this corner.
ivin1 xramp1.ny xramp1.nsense dc 0 ac 0
iiin1 0 xramp1.nsense dc 0 ac 0
ivin2 xramp2.ny xramp2.nsense dc 0 ac 0
iiin2 0 xramp2.nsense dc 0 ac 0
itwin 0 twin 1u
xtwin twin 0 0 rppd w=0.5u l=4u

.control
op
let rprobe = v(twin)/1u
let gprobe = 1/rprobe

* VOLTAGE INJECTION
alter @ivin1[acmag] = $&gprobe
alter @ivin2[acmag] = $&gprobe
ac dec 40 10k 20g
let vb1 = v(xramp1.nsense)
let va1 = vb1 - 1
let vb2 = v(xramp2.nsense)
let va2 = vb2 - 1
let tv1 = -va1/vb1
let tv2 = -va2/vb2

* CURRENT INJECTION
alter @ivin1[acmag] = 0
alter @ivin2[acmag] = 0
alter @iiin1[acmag] = 1
alter @iiin2[acmag] = 1
ac dec 40 10k 20g
let ia1 = (v(xramp1.ny) - v(xramp1.nsense))*op1.gprobe
let ib1 = ia1 + 1
let ti1 = -ia1/ib1
let ia2 = (v(xramp2.ny) - v(xramp2.nsense))*op1.gprobe
let ib2 = ia2 + 1
let ti2 = -ia2/ib2

* LOOP GAIN
let t1 = (ac1.tv1*ti1 - 1)/(ac1.tv1 + ti1 + 2)
let t2 = (ac1.tv2*ti2 - 1)/(ac1.tv2 + ti2 + 2)
let gain1 = db(t1)
let gain2 = db(t2)
let phase1 = 180/pi*cph(t1)
let phase2 = 180/pi*cph(t2)
let dc_gain_low_db = gain1[0]
let dc_gain_high_db = gain2[0]
meas ac ugf_low when gain1=0 fall=1 > /dev/null
meas ac ugf_high when gain2=0 fall=1 > /dev/null
meas ac phase_low find phase1 at=$&ugf_low > /dev/null
meas ac phase_high find phase2 at=$&ugf_high > /dev/null
let margin_low = 180 + phase_low
let margin_high = 180 + phase_high
let ugf_low_mhz = ugf_low/1e6
let ugf_high_mhz = ugf_high/1e6

echo "loop_gain_low_db = $&dc_gain_low_db"
echo "loop_gain_high_db = $&dc_gain_high_db"
echo "unity_gain_low_mhz = $&ugf_low_mhz"
echo "unity_gain_high_mhz = $&ugf_high_mhz"
echo "phase_margin_deg = $&margin_low"
echo "phase_margin_deg = $&margin_high"
.endc
.end
