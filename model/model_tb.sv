// Testbench that drives the model one period at a time from a file of vin.
`timescale 1ns / 1ps

module model_tb;

  logic clk = 0;
  logic load = 0;
  logic [5:0] trim = 6'd32;
  real vin;
  real v1_start;
  real vout_start;
  real v1;
  real vout;

  mulberry_lowpass_model dut (
    .clk(clk), .load(load), .v1_start(v1_start), .vout_start(vout_start),
    .trim(trim), .vin(vin), .v1(v1), .vout(vout)
  );

  // STIMULUS AND LOG
  // The stimulus holds an optional 'start V1 VOUT' line and then vin in
  // volts, one line a period. The log gets 'period N V1 VOUT' after each.
  initial begin : run
    string stimulus_path;
    string log_path;
    string line;
    string word;
    string extra;
    integer stimulus;
    integer log_file;
    integer code;
    integer count;
    integer period;
    integer line_number;
    real value;
    real second;

    #1;
    if (!$value$plusargs("stimulus=%s", stimulus_path))
      $fatal(1, "no +stimulus=FILE");
    if (!$value$plusargs("log=%s", log_path))
      $fatal(1, "no +log=FILE");
    if ($value$plusargs("code=%d", code)) begin
      if (code < 0 || code > 63)
        $fatal(1, "code %0d is not a six-bit code", code);
      trim = code[5:0];
    end
    stimulus = $fopen(stimulus_path, "r");
    if (stimulus == 0)
      $fatal(1, "cannot open stimulus %s", stimulus_path);
    log_file = $fopen(log_path, "w");
    if (log_file == 0)
      $fatal(1, "cannot write %s", log_path);

    period = 0;
    line_number = 0;
    while ($fgets(line, stimulus) > 0) begin
      line_number = line_number + 1;
      if ($sscanf(line, "%s", word) != 1)
        $fatal(1, "%s:%0d: empty line", stimulus_path, line_number);
      if (word == "start") begin
        count = $sscanf(line, "%s %f %f %s", word, value, second, extra);
        if (count != 3 || period != 0)
          $fatal(1, "%s:%0d: expected 'start V1 VOUT' first", stimulus_path, line_number);
        v1_start = value;
        vout_start = second;
        load = 1;
        #5 clk = 1;
        #5 clk = 0;
        load = 0;
      end else begin
        count = $sscanf(line, "%f %s", value, extra);
        if (count != 1 || value != value)
          $fatal(1, "%s:%0d: expected vin: %s", stimulus_path, line_number, line);
        vin = value;
        #5 clk = 1;
        #5 clk = 0;
        period = period + 1;
        $fdisplay(log_file, "period %0d %.12e %.12e", period, v1, vout);
      end
    end
    if (period == 0)
      $fatal(1, "%s holds no vin", stimulus_path);
    $fdisplay(log_file, "end");
    $fclose(log_file);
    $finish;
  end

endmodule
