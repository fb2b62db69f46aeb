// Reset testbench of the non-overlap generator from an all-unknown start.
`timescale 1ns/1ps
`default_nettype none

module nonoverlap_reset;

  localparam real HALF_PERIOD_NS = 500.0;
  localparam real UNKNOWN_CLK_NS = 300.0;
  localparam int ALLOWED_PERIODS = 2;
  localparam int CHECKED_PERIODS = 3;

  logic clk = 1'bx;
  wire p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb;
  wire [7:0] outputs = {p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb};

  nonoverlap dut (.clk, .p1, .p1b, .p1e, .p1eb, .p2, .p2b, .p2e, .p2eb);

  // Every net of the generator, the line included
  wire [35:0] inner = {dut.first_n, dut.early_n, dut.late_n,
                       dut.line01, dut.line02, dut.line03, dut.line04, dut.line05, dut.line06,
                       dut.line07, dut.line08, dut.line09, dut.line10, dut.line11, dut.line12,
                       dut.line13, dut.line14, dut.line15, dut.line16, dut.line17, dut.line18,
                       dut.line19, dut.line20, dut.line21, dut.line22, dut.line23, dut.line24,
                       dut.line25, dut.line26, dut.line27, dut.line28, dut.line29, dut.line30,
                       dut.line31, dut.line32, dut.line33};

  logic [7:0] unknown = '0;
  bit judged = 1'b0;
  int known_at_start;

  // SDF
  // Without one the kit's models have zero delay, which is the third case.
  initial begin
    string sdf;
    if ($value$plusargs("sdf=%s", sdf)) $sdf_annotate(sdf, dut);
  end

  // CLOCK
  initial begin
    #(UNKNOWN_CLK_NS / 2);
    known_at_start = 0;
    for (int i = 0; i < 8; i++) if (!$isunknown(outputs[i])) known_at_start++;
    for (int i = 0; i < 36; i++) if (!$isunknown(inner[i])) known_at_start++;
    #(UNKNOWN_CLK_NS / 2);
    clk = 1'b0;
    fork
      forever #(HALF_PERIOD_NS) clk = ~clk;
      begin
        #(2 * HALF_PERIOD_NS * ALLOWED_PERIODS);
        judged = 1'b1;
        unknown_check();
        #(2 * HALF_PERIOD_NS * CHECKED_PERIODS);
        $display("reset unknowns %0d known_at_start %0d", $countones(unknown), known_at_start);
        $finish;
      end
    join
  end

  // UNKNOWN OUTPUTS
  // An output counts once, whether it never left X or fell back to it.
  function automatic void unknown_check();
    for (int i = 0; i < 8; i++) if ($isunknown(outputs[i])) unknown[i] = 1'b1;
  endfunction

  always @(outputs) if (judged) unknown_check();

endmodule

`default_nettype wire
