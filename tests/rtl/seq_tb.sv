// Sequencer testbench with a behavioural stage, detector and sub-ADC.
`timescale 1ns / 1ps

module seq_tb;

  localparam real VR = 0.5;
  localparam real LSB = 1.0 / 1024.0;

  logic clk = 1'b0;
  logic pd = 1'b1;
  logic hi, lo, zc_done;
  logic sample, arm, win, en, ma, mb, ready, ovr;
  logic a_out, a_p1, a_n1, a_p2, a_n2, b_out, b_p1, b_n1, b_p2, b_n2;
  logic dp, dn;
  logic [9:0] code;

  spazc_seq dut (.*);

  // Each group is half of Cs, so the step is Vr/2 for each group on the positive side.
  assign dp = a_p2 | b_p2;
  assign dn = a_n1 | b_n1;

  always #31.25 clk = ~clk;

  // STAGE STUB
  // The residue is held as a real number. Sampling ends on the falling edge of clock 0, every
  // transfer makes 2r - dVr, and the detector fires 40 ns into a transfer unless the residue is
  // beyond the ramp's reach or the case suppresses it.
  real vin = 0.0;
  real residue = 0.0;
  int  transfer = 0;
  int  suppress = 0;               // transfer whose detector never fires, 0 for none
  logic strobed = 1'b0;

  assign hi = strobed && residue > VR / 4.0;
  assign lo = strobed && residue < -VR / 4.0;

  always @(negedge sample) begin
    residue = vin;
    transfer = 0;
    strobed = 1'b1;
  end

  always @(posedge clk) begin
    #0.5;
    zc_done = 1'b0;
    if (win) begin
      strobed = 1'b0;
      transfer = transfer + 1;
      residue = 2.0 * residue - (dp ? VR : 0.0) + (dn ? VR : 0.0);
      if (residue < 0.62 && transfer != suppress) begin
        #40 zc_done = 1'b1;
        strobed = 1'b1;
      end
    end
  end

  // CHECKS
  int passed = 0;
  int failed = 0;
  int role_errors = 0;

  // One MDAC bank in every transfer, each Cs group on exactly one reference
  always @(posedge clk) begin
    #1;
    if (win) begin
      if (ma == mb || a_out == ma || b_out == mb) role_errors++;
      if (int'(a_p1) + int'(a_n1) != int'(ma) || int'(a_p2) + int'(a_n2) != int'(ma)) role_errors++;
      if (int'(b_p1) + int'(b_n1) != int'(mb) || int'(b_p2) + int'(b_n2) != int'(mb)) role_errors++;
    end
    if (!win && dut.running && (ma || mb || !a_out || !b_out))
      role_errors++;
  end

  task automatic check(input string name, input logic cond);
    if (cond) passed++;
    else begin
      failed++;
      $display("MISS %s: code %0d ovr %b", name, code, ovr);
    end
  endtask

  function automatic int ideal(input real v);
    int c;
    c = $rtoi($floor(v / LSB + 512.0 + 0.5));
    if (c < 0) c = 0;
    if (c > 1023) c = 1023;
    return c;
  endfunction

  function automatic logic near(input int c, input real v);
    return (c - ideal(v)) >= -1 && (c - ideal(v)) <= 1;
  endfunction

  task automatic convert(input real v, output int result, output logic over);
    vin = v;
    @(posedge ready);
    #1;
    result = code;
    over = ovr;
  endtask

  int result;
  logic over;
  int first_ready_clocks;
  time released;

  initial begin
    zc_done = 1'b0;
    repeat (3) @(posedge clk);
    #5 pd = 1'b0;
    released = $time;

    // First conversion after reset
    convert(0.0, result, over);
    first_ready_clocks = int'(($time - released) / 62.5);
    check("first conversion code", result == 512 || result == 511);
    check("first conversion ovr low", over == 1'b0);
    check("first ready within 2 us", ($time - released) < 2000.0);

    // Codes across the range
    convert(-0.44, result, over);
    check("code at -0.44 V", near(result, -0.44) && !over);
    convert(0.13, result, over);
    check("code at +0.13 V", near(result, 0.13) && !over);
    convert(0.44, result, over);
    check("code at +0.44 V", near(result, 0.44) && !over);

    // Over-range in transfer 9 alone
    suppress = 9;
    convert(0.3, result, over);
    check("over-range in transfer 9 sets ovr", over == 1'b1);
    check("over-range saturates the code", result == 1023);
    suppress = 0;
    convert(0.3, result, over);
    check("ovr clears in the next conversion", over == 1'b0 && near(result, 0.3));

    // Beyond both ends of the range
    convert(-0.55, result, over);
    check("negative over-range gives code 0", result == 0 && over == 1'b0);
    convert(0.55, result, over);
    check("positive over-range saturates high", result == 1023 && over == 1'b1);

    // Power-down holds the controls low
    pd = 1'b1;
    #100;
    check("power-down clears the controls", {sample, arm, win, en, ready} == 5'b0);
    check("power-down takes Cs off out", {a_out, b_out} == 2'b0);

    check("bank roles in every clock", role_errors == 0);
    $display("first ready after %0d clocks", first_ready_clocks);
    $display("%0d passed, %0d failed", passed, failed);
    $finish;
  end

  initial begin
    #100000;
    $display("MISS time-out");
    $display("%0d passed, %0d failed", passed, failed + 1);
    $finish;
  end

endmodule
