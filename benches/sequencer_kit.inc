* Sequencer behind kit buffers, as the synthesised netlist drives the macro's pins
.subckt spazc_sequencer_kit clk pd hi lo zc_done
+ sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2 ready ovr
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss

* INPUT BUFFERS
xbclk clk_in clk vdd vss sg13g2_buf_1
xbhi hi_in hi vdd vss sg13g2_buf_1
xblo lo_in lo vdd vss sg13g2_buf_1
xbzc zc_in zc_done vdd vss sg13g2_buf_1

xseq clk_in pd hi_in lo_in zc_in
+ qsample qarm qwin qen qma qmb qaout qap1 qan1 qap2 qan2 qbout qbp1 qbn1 qbp2 qbn2 ready ovr
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 vdd vss spazc_sequencer

* OUTPUT BUFFERS
xbsample sample qsample vdd vss sg13g2_buf_1
xbarm arm qarm vdd vss sg13g2_buf_1
xbwin win qwin vdd vss sg13g2_buf_1
xben en qen vdd vss sg13g2_buf_1
xbma ma qma vdd vss sg13g2_buf_1
xbmb mb qmb vdd vss sg13g2_buf_1
xbaout a_out qaout vdd vss sg13g2_buf_1
xbap1 a_p1 qap1 vdd vss sg13g2_buf_1
xban1 a_n1 qan1 vdd vss sg13g2_buf_1
xbap2 a_p2 qap2 vdd vss sg13g2_buf_1
xban2 a_n2 qan2 vdd vss sg13g2_buf_1
xbbout b_out qbout vdd vss sg13g2_buf_1
xbbp1 b_p1 qbp1 vdd vss sg13g2_buf_1
xbbn1 b_n1 qbn1 vdd vss sg13g2_buf_1
xbbp2 b_p2 qbp2 vdd vss sg13g2_buf_1
xbbn2 b_n2 qbn2 vdd vss sg13g2_buf_1
.ends spazc_sequencer_kit
