.subckt spazc_drive clk pd sample en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2
+ clkb trk zena zenb
+ so_a sob_a r1p_a r1pb_a r1n_a r1nb_a r2p_a r2pb_a r2n_a r2nb_a cc_a ccb_a
+ so_b sob_b r1p_b r1pb_b r1n_b r1nb_b r2p_b r2pb_b r2n_b r2nb_b cc_b ccb_b vdd vss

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

* DETECTOR TAIL STEERING
* The tail follows the MDAC bank: pair B while mb is high, pair A otherwise, and off with en.
XME1N enx en vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, two gate loads
XME1P enx en vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, two gate loads
XMEA1N zena enx vss vss sg13_lv_nmos w=0.5u l=0.13u   ; zena = !(enx | mb), parallel pull-down
XMEA2N zena mb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down
XMEA1P zena enx ea1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMEA2P ea1 mb vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMEB1N zenb enx vss vss sg13_lv_nmos w=0.5u l=0.13u   ; zenb = !(enx | !mb), parallel pull-down
XMEB2N zenb ccb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; parallel pull-down
XMEB1P zenb enx eb1 vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled
XMEB2P eb1 ccb_b vdd vdd sg13_lv_pmos w=2u l=0.13u   ; series pull-up, doubled

* BANK A SWITCH GATES
* sob follows so, so that the boost capacitors' bottom plates never float as the switches close.
XMAO1N soi_a a_out vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMAO1P soi_a a_out vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMAO2N so_a soi_a vss vss sg13_lv_nmos w=1u l=0.13u   ; two boost gates and the next inverter
XMAO2P so_a soi_a vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges
XMAO3N sob_a so_a vss vss sg13_lv_nmos w=1u l=0.13u   ; two 3 um pull-downs and their charge switches
XMAO3P sob_a so_a vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges
XMA1p1N r1pb_a a_p1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 1 positive, minimum
XMA1p1P r1pb_a a_p1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMA1p2N r1p_a r1pb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMA1p2P r1p_a r1pb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMA1n1N r1nb_a a_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 1 negative, minimum
XMA1n1P r1nb_a a_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMA1n2N r1n_a r1nb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMA1n2P r1n_a r1nb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMA2p1N r2pb_a a_p2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 2 positive, minimum
XMA2p1P r2pb_a a_p2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMA2p2N r2p_a r2pb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMA2p2P r2p_a r2pb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMA2n1N r2nb_a a_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 2 negative, minimum
XMA2n1P r2nb_a a_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMA2n2N r2n_a r2nb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMA2n2P r2n_a r2nb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMAC1N ccb_a ma vss vss sg13_lv_nmos w=0.5u l=0.13u   ; compensation inverter input, minimum
XMAC1P ccb_a ma vdd vdd sg13_lv_pmos w=1u l=0.13u   ; compensation inverter input, minimum
XMAC2N cc_a ccb_a vss vss sg13_lv_nmos w=0.5u l=0.13u   ; compensation inverter input, minimum
XMAC2P cc_a ccb_a vdd vdd sg13_lv_pmos w=1u l=0.13u   ; compensation inverter input, minimum

* BANK B SWITCH GATES
* sob follows so, so that the boost capacitors' bottom plates never float as the switches close.
XMBO1N soi_b b_out vss vss sg13_lv_nmos w=0.5u l=0.13u   ; minimum, one gate load
XMBO1P soi_b b_out vdd vdd sg13_lv_pmos w=1u l=0.13u   ; minimum, one gate load
XMBO2N so_b soi_b vss vss sg13_lv_nmos w=1u l=0.13u   ; two boost gates and the next inverter
XMBO2P so_b soi_b vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges
XMBO3N sob_b so_b vss vss sg13_lv_nmos w=1u l=0.13u   ; two 3 um pull-downs and their charge switches
XMBO3P sob_b so_b vdd vdd sg13_lv_pmos w=2u l=0.13u   ; twice the NMOS for equal edges
XMB1p1N r1pb_b b_p1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 1 positive, minimum
XMB1p1P r1pb_b b_p1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMB1p2N r1p_b r1pb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMB1p2P r1p_b r1pb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMB1n1N r1nb_b b_n1 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 1 negative, minimum
XMB1n1P r1nb_b b_n1 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMB1n2N r1n_b r1nb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMB1n2P r1n_b r1nb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMB2p1N r2pb_b b_p2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 2 positive, minimum
XMB2p1P r2pb_b b_p2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMB2p2N r2p_b r2pb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMB2p2P r2p_b r2pb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMB2n1N r2nb_b b_n2 vss vss sg13_lv_nmos w=0.5u l=0.13u   ; group 2 negative, minimum
XMB2n1P r2nb_b b_n2 vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one PMOS switch gate and the next inverter
XMB2n2N r2n_b r2nb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; one NMOS switch gate
XMB2n2P r2n_b r2nb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; one NMOS switch gate
XMBC1N ccb_b mb vss vss sg13_lv_nmos w=0.5u l=0.13u   ; compensation inverter input, minimum
XMBC1P ccb_b mb vdd vdd sg13_lv_pmos w=1u l=0.13u   ; compensation inverter input, minimum
XMBC2N cc_b ccb_b vss vss sg13_lv_nmos w=0.5u l=0.13u   ; compensation inverter input, minimum
XMBC2P cc_b ccb_b vdd vdd sg13_lv_pmos w=1u l=0.13u   ; compensation inverter input, minimum

.ends spazc_drive
