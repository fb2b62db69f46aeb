// Cycle-level real-number model of the biquad, one clock edge a clock period.
`timescale 1ns / 1ps

module mulberry_lowpass_model (
  input  logic       clk,         // rises once a period, after p2
  input  logic       load,        // takes the start state at the next edge
  input  real        v1_start,
  input  real        vout_start,
  input  logic [5:0] trim,
  input  real        vin,         // vin as G holds it at the end of p1
  output real        v1,
  output real        vout
);

  // COEFFICIENTS FROM THE BLOCK BENCHES
  real vcm;
  real g, c, e, l1;               // first integrator and its finite-gain leak
  real k2, l2;                    // second integrator and its leak
  real b2;                        // second integrator's offset a period
  real b1_code [0:63];            // first integrator's offset a period, by trim code

  // GAIN OVER THE SWING
  // Optional. An OTA's virtual ground sits at -v/A, so the charge that an
  // integrator holds is v (1 + load / A(v)). The benches' coefficients hold
  // the gain at vcm, so only its change over the swing is added here.
  localparam int SWING_POINTS = 16;
  real swing_level [1:2][0:SWING_POINTS-1];
  real swing_gain [1:2][0:SWING_POINTS-1];   // linear, from dB in the file
  integer swing_count [1:2] = '{0, 0};
  real swing_load [1:2] = '{0.0, 0.0};

  // STATE, FROM VCM
  real v1_dev = 0.0;
  real vout_dev = 0.0;

  // PARAMETER FILE
  // Every name once and then 'end', or the run stops: a short or garbled
  // file must never leave a coefficient at zero.
  initial begin : read_parameters
    string path;
    string line;
    string name;
    string extra;
    integer handle;
    integer count;
    integer code;
    integer line_number;
    real value;
    bit ended;
    bit [7:0] seen;
    integer slot;
    bit seen_code [0:63];

    if (!$value$plusargs("parameters=%s", path))
      $fatal(1, "no +parameters=FILE");
    handle = $fopen(path, "r");
    if (handle == 0)
      $fatal(1, "cannot open parameter file %s", path);
    foreach (seen_code[index]) seen_code[index] = 0;
    seen = 0;
    ended = 0;
    line_number = 0;
    while (!ended && $fgets(line, handle) > 0) begin
      line_number = line_number + 1;
      count = $sscanf(line, "%s", name);
      if (count != 1)
        $fatal(1, "%s:%0d: empty line", path, line_number);
      if (name == "end") begin
        ended = 1;
      end else if (name == "b1") begin
        count = $sscanf(line, "%s %d %f %s", name, code, value, extra);
        if (count != 3 || code < 0 || code > 63)
          $fatal(1, "%s:%0d: expected 'b1 CODE VALUE': %s", path, line_number, line);
        if (seen_code[code])
          $fatal(1, "%s:%0d: b1 of code %0d given twice", path, line_number, code);
        if (value != value || value > 1.0 || value < -1.0)
          $fatal(1, "%s:%0d: b1 of code %0d out of range", path, line_number, code);
        seen_code[code] = 1;
        b1_code[code] = value;
      end else if (name == "swing1" || name == "swing2") begin
        real level;
        integer side;
        side = (name == "swing1") ? 1 : 2;
        count = $sscanf(line, "%s %f %f %s", name, level, value, extra);
        if (count != 3 || value != value || level != level || value < 0.0 || value > 200.0)
          $fatal(1, "%s:%0d: expected '%s LEVEL GAIN_DB': %s", path, line_number, name, line);
        if (swing_count[side] == SWING_POINTS)
          $fatal(1, "%s:%0d: more than %0d %s points", path, line_number, SWING_POINTS, name);
        if (swing_count[side] > 0 && level <= swing_level[side][swing_count[side] - 1])
          $fatal(1, "%s:%0d: %s levels must rise", path, line_number, name);
        swing_level[side][swing_count[side]] = level;
        swing_gain[side][swing_count[side]] = 10.0 ** (value / 20.0);
        swing_count[side] = swing_count[side] + 1;
      end else if (name == "load1" || name == "load2") begin
        count = $sscanf(line, "%s %f %s", name, value, extra);
        if (count != 2 || value != value || value <= 0.0 || value > 100.0)
          $fatal(1, "%s:%0d: expected '%s VALUE': %s", path, line_number, name, line);
        swing_load[(name == "load1") ? 1 : 2] = value;
      end else begin
        count = $sscanf(line, "%s %f %s", name, value, extra);
        if (count != 2)
          $fatal(1, "%s:%0d: expected 'NAME VALUE': %s", path, line_number, line);
        if (value != value || value > 1.0e3 || value < -1.0e3)
          $fatal(1, "%s:%0d: %s out of range", path, line_number, name);
        if (name == "vcm") begin vcm = value; slot = 0; end
        else if (name == "g") begin g = value; slot = 1; end
        else if (name == "c") begin c = value; slot = 2; end
        else if (name == "e") begin e = value; slot = 3; end
        else if (name == "l1") begin l1 = value; slot = 4; end
        else if (name == "k2") begin k2 = value; slot = 5; end
        else if (name == "l2") begin l2 = value; slot = 6; end
        else if (name == "b2") begin b2 = value; slot = 7; end
        else $fatal(1, "%s:%0d: unknown name %s", path, line_number, name);
        if (seen[slot])
          $fatal(1, "%s:%0d: %s given twice", path, line_number, name);
        seen[slot] = 1;
      end
    end
    $fclose(handle);
    if (!ended)
      $fatal(1, "%s: no 'end' line, the file is short", path);
    foreach (seen_code[index])
      if (!seen_code[index])
        $fatal(1, "%s: no b1 for code %0d", path, index);
    if (seen != 8'hff)
      $fatal(1, "%s: vcm, g, c, e, l1, k2, l2 and b2 must all be given", path);
    for (int side = 1; side <= 2; side++)
      if ((swing_count[side] == 1) || ((swing_count[side] > 1) != (swing_load[side] > 0.0)))
        $fatal(1, "%s: swing%0d needs two or more levels and load%0d", path, side, side);
  end

  // OTA gain at an output level, linear between the table's levels
  function automatic real gain_at(int side, real level);
    int last;
    real share;
    last = swing_count[side] - 1;
    if (level <= swing_level[side][0])
      return swing_gain[side][0];
    if (level >= swing_level[side][last])
      return swing_gain[side][last];
    for (int index = 0; index < last; index++)
      if (level < swing_level[side][index + 1]) begin
        share = (level - swing_level[side][index])
                / (swing_level[side][index + 1] - swing_level[side][index]);
        return swing_gain[side][index] + share * (swing_gain[side][index + 1] - swing_gain[side][index]);
      end
    return swing_gain[side][last];
  endfunction

  // held charge over output, 1 at vcm; deviation in, ratio out
  function automatic real charge_ratio(int side, real deviation);
    if (swing_count[side] == 0)
      return 1.0;
    return (1.0 + swing_load[side] / gain_at(side, vcm + deviation))
           / (1.0 + swing_load[side] / gain_at(side, vcm));
  endfunction

  // output deviation that holds a charge, by fixed-point steps
  function automatic real output_for(int side, real charge);
    real deviation;
    deviation = charge;
    for (int step = 0; step < 4; step++)
      deviation = charge / charge_ratio(side, deviation);
    return deviation;
  endfunction

  // DIFFERENCE EQUATION
  // vout moves first in p2 and v1 follows through C and E, so v1 sees the
  // new vout of the same period.
  always @(posedge clk) begin : period
    real vout_next;
    real v1_next;

    vout_next = output_for(2, vout_dev * charge_ratio(2, vout_dev)
                              + k2 * v1_dev - l2 * vout_dev + b2);
    v1_next = output_for(1, v1_dev * charge_ratio(1, v1_dev)
                            + g * (vin - vcm) - c * vout_next - e * (vout_next - vout_dev)
                            - l1 * v1_dev + b1_code[trim]);
    if (load) begin
      v1_dev <= v1_start - vcm;
      vout_dev <= vout_start - vcm;
    end else begin
      v1_dev <= v1_next;
      vout_dev <= vout_next;
    end
  end

  assign v1 = vcm + v1_dev;
  assign vout = vcm + vout_dev;

endmodule
