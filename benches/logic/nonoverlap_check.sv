// Self-checking testbench of the non-overlap generator, run with SDF delays.
`timescale 1ns/1ps
`default_nettype none

module nonoverlap_check;

  // LIMITS
  localparam real GAP_NS = 5.0;
  localparam real LEAD_NS = 3.0;
  localparam real SKEW_NS = 0.3;
  localparam real WIDTH_NS = 480.0;
  localparam real HALF_PERIOD_NS = 500.0;
  localparam int SETTLE_PERIODS = 2;
  localparam int CHECKED_PERIODS = 12;
  localparam int LINE_HOPS = 32;              // line01 to line33
  localparam int REPORT_LIMIT = 20;

  // WATCHED NETS
  localparam int LINE_FIRST = 0, LINE_EARLY = 1, LINE_P1_LATE = 2, LINE_LAST = 3;
  localparam int FIRST_N = 4, EARLY_N = 5, LATE_N = 6;
  localparam int P1 = 7, P1B = 8, P1E = 9, P1EB = 10, P2 = 11, P2B = 12, P2E = 13, P2EB = 14;
  localparam int WATCHED = 15;

  logic clk = 1'b0;
  wire p1, p1b, p1e, p1eb, p2, p2b, p2e, p2eb;

  nonoverlap dut (.clk, .p1, .p1b, .p1e, .p1eb, .p2, .p2b, .p2e, .p2eb);

  // Each driver's own source, observed inside the generator
  wire [WATCHED-1:0] watched = {p2eb, p2e, p2b, p2, p1eb, p1e, p1b, p1,
                                dut.late_n, dut.early_n, dut.first_n,
                                dut.line33, dut.line31, dut.line13, dut.line01};

  real rise_at [WATCHED];
  real fall_at [WATCHED];
  int failures = 0;
  bit checking = 1'b0;
  real gap_min = 1.0e9, lead_min = 1.0e9, width_min = 1.0e9, skew_max = 0.0, match_max = 0.0;
  real cell_rise = 0.0, cell_fall = 0.0;
  int half_periods = 0;

  function automatic void fail(input string what);
    failures++;
    if (failures <= REPORT_LIMIT) $display("FAIL %0.3f ns %s", $realtime, what);
  endfunction

  // SDF
  initial begin
    string sdf;
    if (!$value$plusargs("sdf=%s", sdf)) begin
      $display("ERROR no SDF given");
      $finish;
    end
    $sdf_annotate(sdf, dut);
  end

  // CLOCK
  initial begin
    repeat (2 * (SETTLE_PERIODS + CHECKED_PERIODS)) begin
      #(HALF_PERIOD_NS) clk = ~clk;
      if (half_periods == 2 * SETTLE_PERIODS) checking = 1'b1;
      half_periods++;
    end
    #(HALF_PERIOD_NS);
    $display("check failures %0d gap %0.3f lead %0.3f width %0.3f skew %0.3f match %0.3f cell_rise %0.3f cell_fall %0.3f",
             failures, gap_min, lead_min, width_min, skew_max, match_max, cell_rise, cell_fall);
    $finish;
  end

  // EDGE TIMES
  for (genvar i = 0; i < WATCHED; i++) begin : times
    always @(posedge watched[i]) rise_at[i] = $realtime;
    always @(negedge watched[i]) fall_at[i] = $realtime;
  end

  // UNKNOWN OUTPUTS
  always @(watched[P2EB:P1]) if (checking && $isunknown(watched[P2EB:P1])) fail("output unknown");

  // OVERLAP AND GAP
  // A family is on while either phase is high or either complement low.
  wire on1 = p1 | p1e | ~p1b | ~p1eb;
  wire on2 = p2 | p2e | ~p2b | ~p2eb;
  real off1_at = 0.0, off2_at = 0.0;

  always @(on1 or on2) if (checking && on1 === 1'b1 && on2 === 1'b1) fail("p1 and p2 families overlap");
  always @(negedge on1) off1_at = $realtime;
  always @(negedge on2) off2_at = $realtime;
  always @(posedge on2) if (checking) gap_check($realtime - off1_at, "p1 off to p2 on");
  always @(posedge on1) if (checking) gap_check($realtime - off2_at, "p2 off to p1 on");

  task automatic gap_check(input real gap, input string what);
    if (gap < gap_min) gap_min = gap;
    if (gap < GAP_NS) fail($sformatf("gap %0.3f ns from %s", gap, what));
  endtask

  // EARLY LEAD AND WIDTH
  always @(negedge p1) if (checking) begin
    lead_check($realtime, fall_at[P1E], rise_at[P1], "p1");
    width_check($realtime - rise_at[P1], "p1");
  end
  always @(negedge p2) if (checking) begin
    lead_check($realtime, fall_at[P2E], rise_at[P2], "p2");
    width_check($realtime - rise_at[P2], "p2");
  end

  function automatic void width_check(input real width, input string what);
    if (width < width_min) width_min = width;
    if (width < WIDTH_NS) fail($sformatf("%s width %0.3f ns", what, width));
  endfunction

  task automatic lead_check(input real now, input real early_fall, input real phase_rise,
                            input string what);
    real lead;
    lead = now - early_fall;
    if (early_fall < phase_rise) fail($sformatf("%s falls before its early copy", what));
    else begin
      if (lead < lead_min) lead_min = lead;
      if (lead < LEAD_NS) fail($sformatf("%s lead %0.3f ns", what, lead));
    end
  endtask

  // COMPLEMENTS
  // A phase and its complement may agree for at most the skew limit at a transition.
  for (genvar i = P1; i <= P2EB; i += 2) begin : complements
    real same_since = 0.0;
    always @(watched[i] or watched[i + 1]) begin
      if (watched[i] === watched[i + 1]) same_since = $realtime;
      else begin
        if (checking && same_since > 0.0) begin
          if ($realtime - same_since > skew_max) skew_max = $realtime - same_since;
          if ($realtime - same_since > SKEW_NS)
            fail($sformatf("complement of output %0d late by %0.3f ns", i - P1, $realtime - same_since));
        end
        same_since = 0.0;
      end
    end
  end

  // OWN SOURCES
  // Every output edge must follow its own source, and a phase and its early copy must take
  // the same time from their sources within half a cell, so a driver on a neighbouring tap
  // is caught even where the lead and gap limits still hold.
  function automatic real latency(input int out, input bit out_rises, input int source,
                                  input bit source_rises, input real clock_edge);
    real out_at, source_at;
    out_at = out_rises ? rise_at[out] : fall_at[out];
    source_at = source_rises ? rise_at[source] : fall_at[source];
    if (out_at < clock_edge || source_at < clock_edge) begin
      fail($sformatf("output %0d or its source %0d missed the clk edge", out - P1, source));
      return 0.0;
    end
    if (out_at < source_at) fail($sformatf("output %0d switched before its source %0d", out - P1, source));
    return out_at - source_at;
  endfunction

  task automatic match(input real phase, input real early, input real half_cell, input string what);
    real difference;
    difference = phase > early ? phase - early : early - phase;
    if (difference > match_max) match_max = difference;
    if (difference > half_cell) fail($sformatf("%s drivers differ by %0.3f ns from their sources", what, difference));
  endtask

  always @(clk) if (checking) begin
    real edge_at, cell_delay, half_cell;
    bit rising;
    edge_at = $realtime;
    rising = clk;
    #(HALF_PERIOD_NS / 2);
    if (rising) begin
      cell_delay = (rise_at[LINE_LAST] - rise_at[LINE_FIRST]) / LINE_HOPS;
      cell_rise = cell_delay;
      half_cell = cell_delay / 2.0;
      match(latency(P2, 0, EARLY_N, 0, edge_at), latency(P2E, 0, FIRST_N, 0, edge_at), half_cell, "p2 falling");
      match(latency(P2B, 1, EARLY_N, 0, edge_at), latency(P2EB, 1, FIRST_N, 0, edge_at), half_cell, "p2b rising");
      match(latency(P1, 1, LINE_P1_LATE, 1, edge_at), latency(P1E, 1, LINE_P1_LATE, 1, edge_at), half_cell, "p1 rising");
      match(latency(P1B, 0, LINE_P1_LATE, 1, edge_at), latency(P1EB, 0, LINE_P1_LATE, 1, edge_at), half_cell, "p1b falling");
    end else begin
      cell_delay = (fall_at[LINE_LAST] - fall_at[LINE_FIRST]) / LINE_HOPS;
      cell_fall = cell_delay;
      half_cell = cell_delay / 2.0;
      match(latency(P1, 0, LINE_EARLY, 0, edge_at), latency(P1E, 0, LINE_FIRST, 0, edge_at), half_cell, "p1 falling");
      match(latency(P1B, 1, LINE_EARLY, 0, edge_at), latency(P1EB, 1, LINE_FIRST, 0, edge_at), half_cell, "p1b rising");
      match(latency(P2, 1, LATE_N, 1, edge_at), latency(P2E, 1, LATE_N, 1, edge_at), half_cell, "p2 rising");
      match(latency(P2B, 0, LATE_N, 1, edge_at), latency(P2EB, 0, LATE_N, 1, edge_at), half_cell, "p2b falling");
    end
    // A line with no annotated delay switches in zero time.
    if (cell_delay < 0.05) fail($sformatf("line cell delay %0.3f ns, SDF not applied", cell_delay));
  end

endmodule

`default_nettype wire
