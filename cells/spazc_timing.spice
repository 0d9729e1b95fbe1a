.subckt spazc_timing clk arm win sample ma mb pd zc preset presetb blankb run runb zc_done strobe lka lkab lkb lkbb vdd vss

* ROLE CHANGE
* The transfer clock waits for the sequencer's new bank roles, so that nothing below depends on how
* late its outputs come. held keeps ma from before the rising edge, and role = ma ^ held goes high
* once ma has changed. ma changes at every transfer edge and at no other armed edge.
XMH0N clkn clk vss vss sg13_lv_nmos w=0.5u l=0.13u   ; closes the latch's pull-down 0.02 to 0.05 ns after the edge
XMH0P clkn clk vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, two gate loads
XMH1P h1 ma vdd vdd sg13_lv_pmos w=1u l=0.13u   ; latch input, minimum
XMH2P heldb clk h1 vdd sg13_lv_pmos w=1u l=0.13u   ; clk itself, off at once on the rising edge
XMH2N heldb clkn h2 vss sg13_lv_nmos w=0.5u l=0.13u   ; latch input, minimum
XMH1N h2 ma vss vss sg13_lv_nmos w=0.5u l=0.13u   ; latch input, minimum
XMH3N held heldb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, four gate loads
XMH3P held heldb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, four gate loads
XMH4P h3 held vdd vdd sg13_lv_pmos w=0.5u l=0.13u   ; keeper while clk is high
XMH5P heldb clkn h3 vdd sg13_lv_pmos w=0.5u l=0.13u   ; keeper while clk is high
XMH5N heldb clk h4 vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper while clk is high
XMH4N h4 held vss vss sg13_lv_nmos w=0.5u l=0.13u   ; keeper while clk is high
XMH6N mab ma vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, two gate loads
XMH6P mab ma vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, two gate loads

* role = !(ma & held | mab & heldb)
XMR2N role ma r1 vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMR3N r1 held vss vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMR4N role mab r2 vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMR5N r2 heldb vss vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMR2P r3 ma vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMR3P r3 held vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMR4P role mab r3 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMR5P role heldb r3 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled

* TRANSFER CLOCK
* tclk = clk & arm & role carries only clocks 1 to 9. arm changes on falling clock edges, so no
* glitch passes, and the delay lines stay still in the sample and idle clocks.
XMCK1N tclkb role ck1 vss sg13_lv_nmos w=1.5u l=0.13u   ; three in series, role last and next to the output
XMCK2N ck1 clk ck2 vss sg13_lv_nmos w=1.5u l=0.13u   ; in series with XMCK1N
XMCK4N ck2 arm vss vss sg13_lv_nmos w=1.5u l=0.13u   ; in series with XMCK1N
XMCK1P tclkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMCK2P tclkb arm vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMCK4P tclkb role vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMCK3N tclk tclkb vss vss sg13_lv_nmos w=2u l=0.13u   ; drives three delay lines and two gates
XMCK3P tclk tclkb vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges

* CLOCK EDGE DELAYS
* RC lines rather than gate chains, because rppd and MIM vary far less over corners than gate
* delay. Each line crosses vdd/2 at about 0.69 RC after the clock edge.
XRD0 tclk d0 vss rppd w=0.5u l=19u          ; 10 kohm, 0.7 ns: preset start, after the drivers have switched the banks
XCD0 d0 vss cap_cmim w=8.16u l=8.16u       ; 100 fF
XRD1 tclk d1 vss rppd w=0.5u l=77u          ; 40 kohm, 2.8 ns: preset end
XCD1 d1 vss cap_cmim w=8.16u l=8.16u       ; 100 fF
XRD3 tclk d3 vss rppd w=0.5u l=135u         ; 70 kohm, 4.8 ns: detector settled on the bank, may set
XCD3 d3 vss cap_cmim w=8.16u l=8.16u       ; 100 fF
XMD0N d0b d0 vss vss sg13_lv_nmos w=0.5u l=0.5u   ; long channel limits crowbar current on the slow edge
XMD0P d0b d0 vdd vdd sg13_lv_pmos w=1.5u l=0.5u   ; threshold near vdd/2
XMD0BN d0d d0b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMD0BP d0d d0b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMD1N d1b d1 vss vss sg13_lv_nmos w=0.5u l=0.5u   ; as XMD0N
XMD1P d1b d1 vdd vdd sg13_lv_pmos w=1.5u l=0.5u   ; as XMD0P
XMD3N d3b d3 vss vss sg13_lv_nmos w=0.5u l=0.5u   ; as XMD0N
XMD3P d3b d3 vdd vdd sg13_lv_pmos w=1.5u l=0.5u   ; as XMD0P

* PRESET PULSE
* presetb_int = !(d0d & d1b & arm)
XMP1N presetb_int d0d p1 vss sg13_lv_nmos w=1.5u l=0.13u     ; three in series, 1.5 um each
XMP2N p1 d1b p2 vss sg13_lv_nmos w=1.5u l=0.13u   ; in series with XMP1N
XMP3N p2 arm vss vss sg13_lv_nmos w=1.5u l=0.13u   ; in series with XMP1N
XMP1P presetb_int d0d vdd vdd sg13_lv_pmos w=1u l=0.13u      ; minimum pull-up
XMP2P presetb_int d1b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMP3P presetb_int arm vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMP4N preset presetb_int vss vss sg13_lv_nmos w=2u l=0.13u   ; drives the ramp's preset NMOS
XMP4P preset presetb_int vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
XMP5N presetb preset vss vss sg13_lv_nmos w=3u l=0.13u       ; drives the ramp's preset PMOS
XMP5P presetb preset vdd vdd sg13_lv_pmos w=6u l=0.13u   ; twice the NMOS for equal edges

* BLANKING
* blankb = !(tclk & d3b), low until the detector has settled on the new pair
XMB1N blankb tclk b1 vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMB2N b1 d3b vss vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMB1P blankb tclk vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMB2P blankb d3b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up

* SET FROM THE DETECTOR
* setb = !(zc & win & blankb), zc on the device next to the output for speed
XMS1N setb zc s1 vss sg13_lv_nmos w=2u l=0.13u   ; three in series, zc on top for the fast edge
XMS2N s1 win s2 vss sg13_lv_nmos w=2u l=0.13u   ; in series with XMS1N
XMS3N s2 blankb vss vss sg13_lv_nmos w=2u l=0.13u   ; in series with XMS1N
XMS1P setb zc vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up, zc rises through the NMOS stack
XMS2P setb win vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up, zc rises through the NMOS stack
XMS3P setb blankb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up, zc rises through the NMOS stack

* CLEAR DURING PRESET AND OUTSIDE TRANSFERS
* idle = !(win & presetb), rstb = !idle
XMI1N idle win i1 vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMI2N i1 presetb vss vss sg13_lv_nmos w=1u l=0.13u   ; series pair, doubled
XMI1P idle win vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMI2P idle presetb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum pull-up
XMR1N rstb idle vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMR1P rstb idle vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load

* ZC_DONE LATCH
* zc_done = !(setb & qb), qb = !(zc_done & rstb). Set wins, but set and clear never meet.
XML1N zc_done setb l1 vss sg13_lv_nmos w=2u l=0.13u          ; fast set path
XML2N l1 qb vss vss sg13_lv_nmos w=2u l=0.13u   ; in series with XML1N
XML1P zc_done setb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; fast set edge into the lock gates
XML2P zc_done qb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; as XML1P
XML3N qb zc_done l2 vss sg13_lv_nmos w=1u l=0.13u   ; clear side of the latch, off the fast path
XML4N l2 rstb vss vss sg13_lv_nmos w=1u l=0.13u   ; clear side of the latch, off the fast path
XML3P qb zc_done vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clear side of the latch, off the fast path
XML4P qb rstb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; clear side of the latch, off the fast path

* RAMP RUN
* run = !(zc_done | idle): from the end of the preset to the detector edge
XMU1N run zc_done vss vss sg13_lv_nmos w=2u l=0.13u           ; stop is the fast edge
XMU2N run idle vss vss sg13_lv_nmos w=1u l=0.13u   ; parallel pull-down, slow input
XMU1P run zc_done u1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMU2P u1 idle vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMU3N runb run vss vss sg13_lv_nmos w=2u l=0.13u   ; 38 um of steering and dump gate in the ramp
XMU3P runb run vdd vdd sg13_lv_pmos w=4u l=0.13u   ; stops the PMOS half of the source gate, twice the NMOS

* LOCK GATES
* lka = !zc_done & (mb | sample), lkb = !zc_done & (ma | !win) & !pd. zc_done is cleared by the preset,
* which follows the new roles, so a bank that leaves sampling never closes its lock again. Bank B
* stays locked outside transfers to hold out after sampling.
XMA1N offa mb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, off the fast path
XMA2N offa sample vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, off the fast path
XMA1P a1 mb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, off the fast path
XMA2P offa sample a1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, off the fast path
XMA4N lka zc_done vss vss sg13_lv_nmos w=4u l=0.13u           ; opens the lock, 45 fF of gate, in about 50 ps
XMA5N lka offa vss vss sg13_lv_nmos w=1u l=0.13u   ; parallel pull-down, slow input
XMA4P lka zc_done a3 vdd sg13_lv_pmos w=6u l=0.13u   ; series pull-up, doubled against XMA4N
XMA5P a3 offa vdd vdd sg13_lv_pmos w=6u l=0.13u   ; series pull-up, doubled against XMA4N
XMA6N lkab lka vss vss sg13_lv_nmos w=3u l=0.13u               ; PMOS half of the lock
XMA6P lkab lka vdd vdd sg13_lv_pmos w=6u l=0.13u   ; twice the NMOS for equal edges

XMW1N winb win vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMW1P winb win vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMK4N offb ma vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, off the fast path
XMK5N offb winb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, off the fast path
XMK4P k4 ma vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, off the fast path
XMK5P offb winb k4 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, off the fast path
XMK6N lkb zc_done vss vss sg13_lv_nmos w=4u l=0.13u   ; as XMA4N
XMK7N lkb offb vss vss sg13_lv_nmos w=1u l=0.13u   ; parallel pull-down, slow input
XMK9N lkb pd vss vss sg13_lv_nmos w=0.5u l=0.13u   ; releases the boosted lock gate in power-down
XMK6P lkb zc_done k5 vdd sg13_lv_pmos w=6u l=0.13u   ; series pull-up, doubled against XMK6N
XMK7P k5 offb k6 vdd sg13_lv_pmos w=6u l=0.13u   ; series pull-up, doubled against XMK6N
XMK9P k6 pd vdd vdd sg13_lv_pmos w=6u l=0.13u   ; series pull-up, as XMK7P
XMK8N lkbb lkb vss vss sg13_lv_nmos w=3u l=0.13u   ; as XMA6N
XMK8P lkbb lkb vdd vdd sg13_lv_pmos w=6u l=0.13u   ; twice the NMOS for equal edges

* SUB-ADC STROBE
* After the lock in a transfer, and after the sample for d1: first = arm & !win & !sample.
XMF1N armb arm vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMF1P armb arm vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMF2N first armb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, parallel pull-down
XMF3N first win vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, parallel pull-down
XMF4N first sample vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, parallel pull-down
XMF2P first armb f1 vdd sg13_lv_pmos w=2u l=0.13u   ; three in series, doubled
XMF3P f1 win f2 vdd sg13_lv_pmos w=2u l=0.13u   ; three in series, doubled
XMF4P f2 sample vdd vdd sg13_lv_pmos w=2u l=0.13u   ; three in series, doubled
XMG1N strobeb1 zc_done vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, parallel pull-down
XMG2N strobeb1 first vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, parallel pull-down
XMG1P strobeb1 zc_done g1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMG2P g1 first vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMG3N strobe2 strobeb1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMG3P strobe2 strobeb1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMG4N strobeb3 strobe2 vss vss sg13_lv_nmos w=0.5u l=0.6u    ; long channel, about 0.5 ns, lets out settle after the stop
XMG4P strobeb3 strobe2 vdd vdd sg13_lv_pmos w=1u l=0.6u   ; as XMG4N
XMG5N strobe strobeb3 vss vss sg13_lv_nmos w=1u l=0.13u      ; drives both comparators
XMG5P strobe strobeb3 vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges

* WIRE LOADS
XCW1 zc_done vss cparasitic c=3f   ; estimated wire load
XCW2 lka vss cparasitic c=5f   ; estimated wire load
XCW3 lkb vss cparasitic c=5f   ; estimated wire load
XCW6 lkab vss cparasitic c=5f   ; estimated wire load
XCW7 lkbb vss cparasitic c=5f   ; estimated wire load
XCW4 preset vss cparasitic c=5f   ; estimated wire load
XCW5 presetb vss cparasitic c=5f   ; estimated wire load

.ends spazc_timing
