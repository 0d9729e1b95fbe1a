* Sub-ADC thresholds on a staircase about the common mode that out has at the strobe. The levels
* and the common mode come from the command that includes this body (scripts/convert.tcl).

* SUPPLY AND REFERENCES
vsupply vdd 0 {vdd}
vrefp_src refp 0 {vdd/2+0.25}
rrefp refp vrefp 100
vrefn_src refn 0 {vdd/2-0.25}
rrefn refn vrefn 100

* STROBE
vstrobe strobe_drive 0 pulse(0 {vdd} 40n 200p 200p 19.8n 62.5n)
rstrobe strobe_drive strobe 50

* RESIDUE NODE
* Driven through 1 kohm onto 1.1 pF a side, as out sits on the banks.
rdrivep drivep outp 1k
rdriven driven outn 1k
xcoutp outp 0 cap_cmim w=27u l=27u
xcoutn outn 0 cap_cmim w=27u l=27u

xdut outp outn strobe hi lo vrefp vrefn vdd 0 spazc_subadc
xchi hi 0 cparasitic c=5f
xclo lo 0 cparasitic c=5f

.control
tran 0.2n $&tstop
linearize
set wr_singlescale
set wr_vecnames
wrdata thresholds.dat v(strobe) v(hi) v(lo) v(outp) v(outn)
.endc
