// Conversion sequencer of the spazc cyclic ADC, with the redundant-bit correction.
`timescale 1ns / 1ps

module spazc_seq (
  input  logic       clk,
  input  logic       pd,          // asynchronous reset, active high
  input  logic       hi,          // residue above +Vr/4
  input  logic       lo,          // residue below -Vr/4
  input  logic       zc_done,     // detector fired in the transfer just ended
  output logic       sample,      // input tracking, ends on a falling edge
  output logic       arm,         // next rising edge starts a transfer
  output logic       win,         // transfer clocks 1 to 9
  output logic       en,          // detector on, clocks 0 to 9
  output logic       ma,          // bank A is the MDAC
  output logic       mb,          // bank B is the MDAC
  output logic       a_out,       // bank A Cs on out
  output logic       a_p1,        // bank A Cs group 1 on the references, positive (d >= 0)
  output logic       a_n1,        // bank A Cs group 1 on the references, negative (d = -1)
  output logic       a_p2,        // bank A Cs group 2 on the references, positive (d = +1)
  output logic       a_n2,        // bank A Cs group 2 on the references, negative (d <= 0)
  output logic       b_out,
  output logic       b_p1,
  output logic       b_n1,
  output logic       b_p2,
  output logic       b_n2,
  output logic       ready,
  output logic       ovr,
  output logic [9:0] code
);

  // RESET SYNCHRONISER
  logic [1:0] sync;
  logic       rst;

  always_ff @(posedge clk or posedge pd)
    if (pd) sync <= 2'b00;
    else    sync <= {sync[0], 1'b1};

  assign rst = ~sync[1];

  // START-UP WAIT AND CLOCK COUNT
  logic       running;
  logic [1:0] hold;
  logic [3:0] count;
  logic       start;

  assign start = ~running & (hold == 2'd3);

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      running <= 1'b0;
      hold    <= 2'd0;
      count   <= 4'd0;
    end else if (running) begin
      count <= count + 4'd1;
    end else begin
      hold <= hold + 2'd1;
      if (start) begin
        running <= 1'b1;
        count   <= 4'd0;
      end
    end

  // DECISIONS AND CODE
  // Edge k (k = 1 to 10) is the rising edge that leaves count k-1. It latches d_k
  // and judges the transfer k-1 that ended there.
  logic signed [1:0]  decision;
  logic signed [11:0] sum;
  logic signed [11:0] total;
  logic               over;
  logic               over_total;

  assign decision   = hi ? 2'sd1 : (lo ? -2'sd1 : 2'sd0);
  assign total      = sum + 12'(decision);
  assign over_total = over | ~zc_done;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      sum   <= '0;
      over  <= 1'b0;
      ready <= 1'b0;
      ovr   <= 1'b0;
      code  <= '0;
    end else begin
      ready <= 1'b0;
      if (running && count <= 4'd9) begin
        if (count == 4'd0) begin
          sum  <= 12'(decision) <<< 9;
          over <= 1'b0;
        end else begin
          sum  <= sum + (12'(decision) <<< (4'd9 - count));
          over <= over_total;
        end
        if (count == 4'd9) begin
          ready <= 1'b1;
          ovr   <= over_total;
          code  <= over_total ? 10'd1023 : 10'((total + 12'sd1024) >>> 1);
        end
      end
    end

  // PHASE AND BANK CONTROLS ON THE RISING EDGE
  // Transfer k uses d_k, latched at its own starting edge. Bank A is the MDAC in odd transfers.
  // d = 0 puts Cs group 1 on the positive and group 2 on the negative reference. Both banks
  // keep Cs off out in reset, so that no boosted switch gate is high in power-down.
  logic transfer_next, a_next, b_next, up, down;

  assign transfer_next = running && count <= 4'd8;
  assign a_next        = transfer_next && !count[0];
  assign b_next        = transfer_next && count[0];
  assign up            = hi;
  assign down          = lo & ~hi;

  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      win   <= 1'b0;
      en    <= 1'b0;
      ma    <= 1'b0;
      mb    <= 1'b0;
      a_out <= 1'b0;
      a_p1  <= 1'b0;
      a_n1  <= 1'b0;
      a_p2  <= 1'b0;
      a_n2  <= 1'b0;
      b_out <= 1'b0;
      b_p1  <= 1'b0;
      b_n1  <= 1'b0;
      b_p2  <= 1'b0;
      b_n2  <= 1'b0;
    end else begin
      win   <= transfer_next;
      en    <= start || (running && (count <= 4'd8 || count == 4'd15));
      ma    <= a_next;
      mb    <= b_next;
      a_out <= !a_next;
      a_p1  <= a_next && !down;
      a_n1  <= a_next && down;
      a_p2  <= a_next && up;
      a_n2  <= a_next && !up;
      b_out <= !b_next;
      b_p1  <= b_next && !down;
      b_n1  <= b_next && down;
      b_p2  <= b_next && up;
      b_n2  <= b_next && !up;
    end

  // PHASE CONTROLS ON THE FALLING EDGE
  // These must be steady at the rising edges that they qualify, so they change half a clock early.
  always_ff @(negedge clk or posedge rst)
    if (rst) begin
      sample <= 1'b0;
      arm    <= 1'b0;
    end else begin
      sample <= start || (running && count == 4'd15);
      arm    <= running && count <= 4'd8;
    end

endmodule
