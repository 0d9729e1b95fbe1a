// Vector wrapper of the sequencer for ngspice d_cosim.
`timescale 1ns / 1ps

module spazc_seq_cosim (
  input  logic [4:0]  inputs,     // clk pd hi lo zc_done
  output logic [27:0] outputs     // sample arm win en ma mb a_out a_p1 a_n1 a_p2 a_n2 b_out b_p1 b_n1 b_p2 b_n2 ready ovr code[9:0]
);

  spazc_seq sequencer (
    .clk     (inputs[4]),
    .pd      (inputs[3]),
    .hi      (inputs[2]),
    .lo      (inputs[1]),
    .zc_done (inputs[0]),
    .sample  (outputs[27]),
    .arm     (outputs[26]),
    .win     (outputs[25]),
    .en      (outputs[24]),
    .ma      (outputs[23]),
    .mb      (outputs[22]),
    .a_out   (outputs[21]),
    .a_p1    (outputs[20]),
    .a_n1    (outputs[19]),
    .a_p2    (outputs[18]),
    .a_n2    (outputs[17]),
    .b_out   (outputs[16]),
    .b_p1    (outputs[15]),
    .b_n1    (outputs[14]),
    .b_p2    (outputs[13]),
    .b_n2    (outputs[12]),
    .ready   (outputs[11]),
    .ovr     (outputs[10]),
    .code    (outputs[9:0])
  );

endmodule
