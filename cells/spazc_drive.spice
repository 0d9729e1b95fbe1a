.subckt spazc_drive clk pd sample en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm park
+ clkb trk zen
+ so_a sob_a sp_a spb_a sn_a snb_a sc_a scb_a zs_a zsb_a
+ so_b sob_b sp_b spb_b sn_b snb_b sc_b scb_b zs_b zsb_b vdd vss

* CLOCK INPUT
* Gated by pd, so that nothing toggles in power-down.
XMC1N clkn clk vss vss sg13_lv_nmos w=1u l=0.13u         ; sharpens the 200 ps input edge
XMC1P clkn clk vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges
XMC2N clkg clkn vss vss sg13_lv_nmos w=1u l=0.13u         ; clkg = !(clkn | pd)
XMC3N clkg pd vss vss sg13_lv_nmos w=1u l=0.13u   ; parallel pull-down of the gating NOR
XMC2P clkg clkn c1 vdd sg13_lv_pmos w=4u l=0.13u   ; series pull-up of the gating NOR, doubled twice
XMC3P c1 pd vdd vdd sg13_lv_pmos w=4u l=0.13u   ; series pull-up of the gating NOR, doubled twice
XMC4N clkm clkg vss vss sg13_lv_nmos w=1u l=0.13u   ; clock buffer, one gate load
XMC4P clkm clkg vdd vdd sg13_lv_pmos w=2u l=0.13u   ; clock buffer, one gate load
XMC5N clkb clkm vss vss sg13_lv_nmos w=2u l=0.13u         ; drives the RC lines, three gates and the sequencer
XMC5P clkb clkm vdd vdd sg13_lv_pmos w=4u l=0.13u   ; clock driver, twice the NMOS

* INPUT SWITCH CONTROL
* Four stages behind the sample control, so the input switches open after the bank A lock.
XMT1N t1 sample vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, a delay stage
XMT1P t1 sample vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, a delay stage
XMT2N t2 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, a delay stage
XMT2P t2 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, a delay stage
XMT3N t3 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, a delay stage
XMT3P t3 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, a delay stage
XMT4N trk t3 vss vss sg13_lv_nmos w=1u l=0.13u         ; drives both bootstrap switches
XMT4P trk t3 vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges

* DETECTOR ENABLE
XME1N enb en vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XME1P enb en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XME2N zen enb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XME2P zen enb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load

* BANK A SWITCH GATES
XMAO1N sob_a a_out vss vss sg13_lv_nmos w=2u l=0.13u   ; out switch, 60 um of gate
XMAO1P sob_a a_out vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
XMAO2N so_a sob_a vss vss sg13_lv_nmos w=2u l=0.13u   ; out switch gates, 20 um of NMOS
XMAO2P so_a sob_a vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
XMAP1N spb_a a_p vss vss sg13_lv_nmos w=1u l=0.13u     ; d = +1 pair
XMAP1P spb_a a_p vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS, drives the 8 um PMOS switch gates
XMAP2N sp_a spb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one 2 um switch gate
XMAP2P sp_a spb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one 2 um switch gate
XMAN1N snb_a a_n vss vss sg13_lv_nmos w=1u l=0.13u     ; d = -1 pair
XMAN1P snb_a a_n vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS, drives the 8 um PMOS switch gates
XMAN2N sn_a snb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one 2 um switch gate
XMAN2P sn_a snb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one 2 um switch gate
XMAC1N scb_a a_cm vss vss sg13_lv_nmos w=1u l=0.13u     ; d = 0 pair
XMAC1P scb_a a_cm vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMAC2N sc_a scb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, 12 um of switch gate
XMAC2P sc_a scb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, 12 um of switch gate
* zs = m & !park, so a bank reaches the detector only after its reset has let go
XMAZ1N mab ma vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMAZ1P mab ma vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMAZ2N zs_a mab vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down of the NOR, minimum
XMAZ3N zs_a park vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down of the NOR, minimum
XMAZ2P zs_a mab za1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up of the NOR, doubled
XMAZ3P za1 park vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up of the NOR, doubled
XMAZ4N zsb_a zs_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, the compensation capacitor only
XMAZ4P zsb_a zs_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, the compensation capacitor only

* BANK B SWITCH GATES
XMBO1N sob_b b_out vss vss sg13_lv_nmos w=2u l=0.13u   ; out switch, 60 um of gate
XMBO1P sob_b b_out vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
XMBO2N so_b sob_b vss vss sg13_lv_nmos w=2u l=0.13u   ; out switch gates, 20 um of NMOS
XMBO2P so_b sob_b vdd vdd sg13_lv_pmos w=4u l=0.13u   ; twice the NMOS for equal edges
XMBP1N spb_b b_p vss vss sg13_lv_nmos w=1u l=0.13u     ; d = +1 pair
XMBP1P spb_b b_p vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS, drives the 8 um PMOS switch gates
XMBP2N sp_b spb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one 2 um switch gate
XMBP2P sp_b spb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one 2 um switch gate
XMBN1N snb_b b_n vss vss sg13_lv_nmos w=1u l=0.13u     ; d = -1 pair
XMBN1P snb_b b_n vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS, drives the 8 um PMOS switch gates
XMBN2N sn_b snb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one 2 um switch gate
XMBN2P sn_b snb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one 2 um switch gate
XMBC1N scb_b b_cm vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMBC1P scb_b b_cm vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMBC2N sc_b scb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, 12 um of switch gate
XMBC2P sc_b scb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, 12 um of switch gate
* zs = m & !park, so a bank reaches the detector only after its reset has let go
XMBZ1N mbb mb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMBZ1P mbb mb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMBZ2N zs_b mbb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down of the NOR, minimum
XMBZ3N zs_b park vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down of the NOR, minimum
XMBZ2P zs_b mbb zb1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up of the NOR, doubled
XMBZ3P zb1 park vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up of the NOR, doubled
XMBZ4N zsb_b zs_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, the compensation capacitor only
XMBZ4P zsb_b zs_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, the compensation capacitor only

.ends spazc_drive
