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
  end

  // DIFFERENCE EQUATION
  // vout moves first in p2 and v1 follows through C and E, so v1 sees the
  // new vout of the same period.
  always @(posedge clk) begin : period
    real vout_next;
    real v1_next;

    vout_next = vout_dev + k2 * v1_dev - l2 * vout_dev + b2;
    v1_next = v1_dev + g * (vin - vcm) - c * vout_next - e * (vout_next - vout_dev)
              - l1 * v1_dev + b1_code[trim];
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
