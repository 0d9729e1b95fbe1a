* Detector noise at the comparison node, referred to its input by the low-frequency gain. ngspice's
* devices are silent in transient, so this is the model's only source for it and an estimate.
.param vtop={vdd/2+0.15}

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
iref vdd ibias 10u
vpd pd 0 0
xbias ibias pd vbz vbp vbpc vbn vbnc vdd 0 spazc_bias
vtop top 0 {vtop}

* CONTROLS
vena ena 0 {vdd}
venb enb 0 0
vhold holdb 0 {vdd}

* INPUTS AROUND VTOP
vdiffa da 0 dc 0 ac 1
eap xap top da 0 0.5
ean xan top da 0 -0.5
vbankp xbp top 0
vbankn xbn top 0

* DETECTOR AND LOAD
xdut xap xan xbp xbn zc ena enb holdb vbz vdd 0 spazc_zcd
xload zc 0 cparasitic c=8f

.control
ac lin 1 1k 1k
let gain = abs(v(xdut.compare))
set gainlf = "$&gain"
noise v(xdut.compare) vdiffa dec 20 1k 100g
let detector_uv = onoise_total/$gainlf*1e6
echo "detector noise $&detector_uv uV"
.endc
