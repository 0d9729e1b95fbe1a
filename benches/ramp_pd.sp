spazc ramp current path: power-down leakage of bias plus ramp

* SUPPLIES AND REFERENCE
* Each copy has a supply of its own, so its leakage reads directly. The reference is fed separately.
vddx vddx 0 {vdd}
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vdd4 vdd4 0 {vdd}
vpd pd 0 {vdd}
vhi hi 0 {vdd}

* ONE COPY FOR EACH STATE OF RUN AND PRESET
iref1 vddx ibias1 10u
xbias1 ibias1 pd vbz1 vbp1 vbpc1 vbn1 vbnc1 vdd1 0 spazc_bias
xramp1 outp1 outn1 0 hi 0 hi vbp1 vbpc1 vbn1 vbnc1 vdd1 0 spazc_ramp

iref2 vddx ibias2 10u
xbias2 ibias2 pd vbz2 vbp2 vbpc2 vbn2 vbnc2 vdd2 0 spazc_bias
xramp2 outp2 outn2 hi 0 0 hi vbp2 vbpc2 vbn2 vbnc2 vdd2 0 spazc_ramp

iref3 vddx ibias3 10u
xbias3 ibias3 pd vbz3 vbp3 vbpc3 vbn3 vbnc3 vdd3 0 spazc_bias
xramp3 outp3 outn3 0 hi hi 0 vbp3 vbpc3 vbn3 vbnc3 vdd3 0 spazc_ramp

iref4 vddx ibias4 10u
xbias4 ibias4 pd vbz4 vbp4 vbpc4 vbn4 vbnc4 vdd4 0 spazc_bias
xramp4 outp4 outn4 hi 0 hi 0 vbp4 vbpc4 vbn4 vbnc4 vdd4 0 spazc_ramp

* OUTPUT LOADS
xcp1 outp1 0 cap_cmim w=26.4u l=26.4u
xcn1 outn1 0 cap_cmim w=26.4u l=26.4u
xcp2 outp2 0 cap_cmim w=26.4u l=26.4u
xcn2 outn2 0 cap_cmim w=26.4u l=26.4u
xcp3 outp3 0 cap_cmim w=26.4u l=26.4u
xcn3 outn3 0 cap_cmim w=26.4u l=26.4u
xcp4 outp4 0 cap_cmim w=26.4u l=26.4u
xcn4 outn4 0 cap_cmim w=26.4u l=26.4u

.control
op
let leak = -i(vdd1)
if -i(vdd2) gt leak
  let leak = -i(vdd2)
end
if -i(vdd3) gt leak
  let leak = -i(vdd3)
end
if -i(vdd4) gt leak
  let leak = -i(vdd4)
end
let leak = leak*1e9

* BIAS LINES HELD AT THEIR RAILS
let clamp = abs(v(vdd1) - v(vbp1))
if abs(v(vdd1) - v(vbpc1)) gt clamp
  let clamp = abs(v(vdd1) - v(vbpc1))
end
if abs(v(vbn1)) gt clamp
  let clamp = abs(v(vbn1))
end
if abs(v(vbnc1)) gt clamp
  let clamp = abs(v(vbnc1))
end
if abs(v(vbz1)) gt clamp
  let clamp = abs(v(vbz1))
end
let clamp = clamp*1e3

echo "pd_leakage_na = $&leak"
echo "bias_clamp_mv = $&clamp"
.endc
.end
