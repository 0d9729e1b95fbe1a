.subckt spazc_cmp inp inn thp thn strobe q vdd vss

* TAIL
XMT tail strobe vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ; integration current, 0.75 ns decision at ss_cold

* INPUT PAIRS
* The left branch takes inp and thn, so it discharges first when inp - inn > thp - thn.
XMSP left inp tail vss sg13_lv_nmos w=3u l=0.4u ng=1 ; 3.6 mV Vt sigma, about 10 mV threshold sigma with the latch
XMSN right inn tail vss sg13_lv_nmos w=3u l=0.4u ng=1 ; matches XMSP
XMTP right thp tail vss sg13_lv_nmos w=3u l=0.4u ng=1 ; same size as the signal pair, so the tap difference is the threshold
XMTN left thn tail vss sg13_lv_nmos w=3u l=0.4u ng=1 ; matches XMTP

* KICKBACK COMPENSATION
* Each dummy releases the channel under its input as the strobe rises, while the input device forms the same
* channel, so the residue node and the taps keep their charge while the strobe is high.
XMDSP strobe inp strobe vss sg13_lv_nmos w=3u l=0.4u ng=1 ; same gate area as XMSP
XMDSN strobe inn strobe vss sg13_lv_nmos w=3u l=0.4u ng=1 ; matches XMDSP
XMDTP strobe thp strobe vss sg13_lv_nmos w=3u l=0.4u ng=1 ; matches XMDSP
XMDTN strobe thn strobe vss sg13_lv_nmos w=3u l=0.4u ng=1 ; matches XMDSP

* LATCH
XMNL outl outr left vss sg13_lv_nmos w=2u l=0.3u ng=1 ; 5 mV Vt sigma, second largest offset term
XMNR outr outl right vss sg13_lv_nmos w=2u l=0.3u ng=1 ; matches XMNL
XMPL outl outr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; 6 mV Vt sigma, acts late in the decision
XMPR outr outl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XMPL

* RESET
XMRL outl strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge within a few ns
XMRR outr strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; precharge within a few ns
XMRLI left strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clears the inner nodes to avoid memory
XMRRI right strobe vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; clears the inner nodes to avoid memory

* OUTPUT INVERTERS
* Buffer the latch outputs so the holding latch state never loads them unevenly, which would repeat the last decision.
XMIPL setl outl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; light load on the latch output
XMINL setl outl vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; light load on the latch output
XMIPR setr outr vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; matches XMIPL
XMINR setr outr vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; matches XMINL

* HOLDING LATCH
* NOR pair, so q keeps the last decision while both inverters sit low during reset.
XMAP1 qa setr vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; stacked pull-up
XMAP2 q qb qa vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; stacked pull-up, drives about 5 fF
XMAN1 q setr vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; resets q
XMAN2 q qb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds q low
XMBP1 qba setl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; stacked pull-up
XMBP2 qb q qba vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; stacked pull-up
XMBN1 qb setl vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; sets q through qb
XMBN2 qb q vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds qb low

* WIRING
XCWL outl vss cparasitic c=1f   ; estimated wire load
XCWR outr vss cparasitic c=1f   ; estimated wire load

.ends spazc_cmp
