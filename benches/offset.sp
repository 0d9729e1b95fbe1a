spazc offset: one conversion of 0 V from reset, decisions and the last residue
.include benches/adc.inc

* POWER-DOWN
vpd pd_src 0 pwl(0 {vdd} 20n {vdd} 20.2n 0)

* INPUT AT 0 V
vinp in_p 0 {vdd/2}
vinn in_n 0 {vdd/2}

.save v(win) v(a_p2) v(a_n1) v(b_p2) v(b_n1) v(xadc.outp) v(xadc.outn) v(ready)

* The run ends once the last residue is read, 2 ns before the edge that ends transfer 9 (at about
* 937 ns), rather than at the ready.
.control
tran 1n 950n uic
linearize
set wr_singlescale
set wr_vecnames
let out = v(xadc.outp) - v(xadc.outn)
wrdata offset.dat v(win) v(a_p2) v(a_n1) v(b_p2) v(b_n1) out
.endc
.end
