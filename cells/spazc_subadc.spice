.subckt spazc_subadc outp outn strobe hi lo vrefp vrefn vdd vss

* LADDER
* Eight equal units in a 3:2:3 split put the taps at vcm +- 62.5 mV with a 0.5 V span. The string
* draws from vrefp and vrefn through the bench's 100 ohm, which shrinks the reference, so it is long.
XR1 vrefp ladder1 vss rppd w=0.5u l=60u ; 31 kOhm unit, 2 uA through the string
XR2 ladder1 ladder2 vss rppd w=0.5u l=60u ; 31 kOhm unit
XR3 ladder2 taphi vss rppd w=0.5u l=60u ; 31 kOhm unit
XR4 taphi ladder3 vss rppd w=0.5u l=60u ; 31 kOhm unit
XR5 ladder3 taplo vss rppd w=0.5u l=60u ; 31 kOhm unit
XR6 taplo ladder4 vss rppd w=0.5u l=60u ; 31 kOhm unit
XR7 ladder4 ladder5 vss rppd w=0.5u l=60u ; 31 kOhm unit
XR8 ladder5 vrefn vss rppd w=0.5u l=60u ; 31 kOhm unit

* TAP DECOUPLING
XCHI taphi vss cap_cmim w=27u l=27u ; 1.1 pF like the residue node, so both input pairs see the same kickback
XCLO taplo vss cap_cmim w=27u l=27u ; 1.1 pF like the residue node

* COMPARATORS
* The lower comparator has its signal pair swapped, so both compare against +125 mV.
xhi outp outn taphi taplo strobe hi vdd vss spazc_cmp
xlo outn outp taphi taplo strobe lo vdd vss spazc_cmp

.ends spazc_subadc
