// Vector wrapper of the sequencer for ngspice d_cosim.
`timescale 1ns / 1ps

module spazc_seq_cosim (
  input  logic [4:0]  inputs,     // clk pd hi lo zc_done
  output logic [25:0] outputs     // sample arm win en ma mb a_out a_p a_n a_cm b_out b_p b_n b_cm ready ovr code[9:0]
);

  spazc_seq sequencer (
    .clk     (inputs[4]),
    .pd      (inputs[3]),
    .hi      (inputs[2]),
    .lo      (inputs[1]),
    .zc_done (inputs[0]),
    .sample  (outputs[25]),
    .arm     (outputs[24]),
    .win     (outputs[23]),
    .en      (outputs[22]),
    .ma      (outputs[21]),
    .mb      (outputs[20]),
    .a_out   (outputs[19]),
    .a_p     (outputs[18]),
    .a_n     (outputs[17]),
    .a_cm    (outputs[16]),
    .b_out   (outputs[15]),
    .b_p     (outputs[14]),
    .b_n     (outputs[13]),
    .b_cm    (outputs[12]),
    .ready   (outputs[11]),
    .ovr     (outputs[10]),
    .code    (outputs[9:0])
  );

endmodule
