// Real-number model of the spazc stage, detector and sub-ADC, driven by the sequencer's controls.
`timescale 1ns / 1ps

module spazc_model (
  input  real  vin,                    // differential input (V)
  input  logic clk,
  input  logic sample,
  input  logic arm,
  input  logic win,
  input  logic en,
  input  logic ma,
  input  logic mb,
  input  logic a_out,
  input  logic a_p1,
  input  logic a_n1,
  input  logic a_p2,
  input  logic a_n2,
  input  logic b_out,
  input  logic b_p1,
  input  logic b_n1,
  input  logic b_p2,
  input  logic b_n2,
  output logic hi,
  output logic lo,
  output logic zc_done
);

  localparam real BOLTZMANN = 1.380649e-23;
  localparam real XFER      = 0.5;     // xfer after the rising edge (ns)
  localparam real PRESET    = 2.5;     // end of the preset pulse (ns)
  localparam real DETECT    = 40.0;    // detector edge after the rising edge (ns)
  localparam real STROBE    = 1.0;     // sub-ADC decision after the lock (ns)

  // PARAMETERS
  // The testbench sets these by hierarchical reference before pd falls.
  real    gain_ab, gain_ba;            // 1 + Cs/Cf with bank A or bank B as the MDAC
  real    vr;                          // differential reference (V)
  real    threshold_hi, threshold_lo;  // comparator trip points with their offsets (V)
  real    strobe_shift;                // out at the strobe minus the held residue (V)
  real    sample_offset;               // held residue after sampling minus the input (V)
  real    sample_cap;                  // sampling capacitance a side (F)
  real    temperature;                 // (C)
  real    detector_noise;              // at the residue, an estimate from .noise (V rms)
  real    out_high, out_low;           // ramp reach and preset level (V)
  integer seed;
  int     error_table[$];              // 3 for bank B as the MDAC, plus d + 1
  real    error_level[$], error_value[$];

  real residue;
  int  transfers;

  initial begin
    hi      = 1'b0;
    lo      = 1'b0;
    zc_done = 1'b0;
    residue = 0.0;
  end

  // NOISE
  // A sample_cap of 0 leaves the kT/C term out, for runs that match noiseless transistor transients.
  function real gaussian();
    real u1, u2;
    u1 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    u2 = ($unsigned($random(seed)) + 1.0) / 4294967297.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function real noise(input real variance);
    return $sqrt(variance) * gaussian();
  endfunction

  function real ktc_variance();
    if (sample_cap == 0.0) return 0.0;
    return 2.0 * BOLTZMANN * (temperature + 273.15) / sample_cap;
  endfunction

  // TRANSFER ERROR
  // One slot for each MDAC bank and d, linear between its rows and held at the end values
  // beyond them. A bank without a slot for d = +1 or -1 takes its d = 0 slot.
  function int table_of(input logic from_a, input int d);
    int wanted, row;
    wanted = (from_a ? 0 : 3) + d + 1;
    for (row = 0; row < error_table.size(); row++)
      if (error_table[row] == wanted) return wanted;
    return (from_a ? 0 : 3) + 1;
  endfunction

  function real transfer_error(input logic from_a, input int d, input real level);
    real levels[$], values[$];
    int  wanted, row, k;
    wanted = table_of(from_a, d);
    levels.delete();
    values.delete();
    for (row = 0; row < error_table.size(); row++)
      if (error_table[row] == wanted) begin
        levels.push_back(error_level[row]);
        values.push_back(error_value[row]);
      end
    if (level <= levels[0]) return values[0];
    for (k = 1; k < levels.size(); k++)
      if (level <= levels[k])
        return values[k-1] + (values[k] - values[k-1]) * (level - levels[k-1]) / (levels[k] - levels[k-1]);
    return values[levels.size() - 1];
  endfunction

  // SUB-ADC
  task decide;
    hi = residue + strobe_shift > threshold_hi;
    lo = residue + strobe_shift < threshold_lo;
  endtask

  // SAMPLING
  always @(posedge sample) begin
    @(negedge sample);
    residue   = vin + sample_offset + noise(ktc_variance());
    transfers = 0;
    #(STROBE) decide();
  end

  // CHARGE TRANSFER
  // The detector offset and delay are folded into the transfer error, which is measured on
  // the held residue. Below the preset level the summing node is already past the crossing
  // when the preset ends, so the detector fires at once. Above the ramp's reach it never fires,
  // no strobe follows, and the comparator latches keep the previous decision.
  task transfer;
    logic from_a;
    int   d;
    real  gain, level;

    if (!win || ma == mb)
      $fatal(1, "spazc_model: no single MDAC bank in transfer %0d at %0t", transfers + 1, $time);
    from_a = ma;
    if (from_a ? !(a_p1 ^ a_n1) || !(a_p2 ^ a_n2) || a_out : !(b_p1 ^ b_n1) || !(b_p2 ^ b_n2) || b_out)
      $fatal(1, "spazc_model: MDAC bank controls conflict in transfer %0d at %0t", transfers + 1, $time);

    transfers = transfers + 1;
    gain  = from_a ? gain_ab : gain_ba;
    d     = from_a ? int'(a_p2) - int'(a_n1) : int'(b_p2) - int'(b_n1);
    level = gain * residue - (gain - 1.0) * d * vr;

    if (level < out_low) begin
      residue = out_low;
      if (en) begin
        zc_done = 1'b1;
        #(STROBE) decide();
      end
    end else if (level > out_high) begin
      residue = out_high;
    end else begin
      residue = level + transfer_error(from_a, d, level) + noise(ktc_variance() + detector_noise ** 2);
      #(DETECT - PRESET);
      if (en) begin
        zc_done = 1'b1;
        #(STROBE) decide();
      end
    end
  endtask

  // xfer clears zc_done half a nanosecond after the edge, so the sequencer still latches the
  // previous transfer's flag at that edge.
  always @(posedge clk)
    if (arm) begin
      #(XFER) zc_done = 1'b0;
      #(PRESET - XFER) transfer();
    end

endmodule
