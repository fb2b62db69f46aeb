// Non-overlapping two-phase clock with early copies, built from sky130_fd_sc_hd cells.
`default_nettype none

module nonoverlap (
  input  logic clk,
  output logic p1, p1b, p1e, p1eb,
  output logic p2, p2b, p2e, p2eb
);

  logic first_n, early_n, late_n;
  logic line01, line02, line03, line04, line05, line06, line07, line08;
  logic line09, line10, line11, line12, line13, line14, line15, line16;
  logic line17, line18, line19, line20, line21, line22, line23, line24;
  logic line25, line26, line27, line28, line29, line30, line31, line32;
  logic line33;

  // DELAY LINE
  // The line carries clk itself and has no loop, so every net is a delayed copy of clk and
  // the outputs are known one line delay after clk is. clkdlybuf4s50_1 is used because the
  // slower dlygate4sd3_1 has no valid transistor model at the ss corner.
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay01 (.A(clk), .X(line01));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay02 (.A(line01), .X(line02));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay03 (.A(line02), .X(line03));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay04 (.A(line03), .X(line04));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay05 (.A(line04), .X(line05));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay06 (.A(line05), .X(line06));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay07 (.A(line06), .X(line07));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay08 (.A(line07), .X(line08));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay09 (.A(line08), .X(line09));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay10 (.A(line09), .X(line10));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay11 (.A(line10), .X(line11));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay12 (.A(line11), .X(line12));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay13 (.A(line12), .X(line13));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay14 (.A(line13), .X(line14));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay15 (.A(line14), .X(line15));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay16 (.A(line15), .X(line16));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay17 (.A(line16), .X(line17));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay18 (.A(line17), .X(line18));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay19 (.A(line18), .X(line19));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay20 (.A(line19), .X(line20));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay21 (.A(line20), .X(line21));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay22 (.A(line21), .X(line22));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay23 (.A(line22), .X(line23));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay24 (.A(line23), .X(line24));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay25 (.A(line24), .X(line25));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay26 (.A(line25), .X(line26));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay27 (.A(line26), .X(line27));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay28 (.A(line27), .X(line28));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay29 (.A(line28), .X(line29));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay30 (.A(line29), .X(line30));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay31 (.A(line30), .X(line31));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay32 (.A(line31), .X(line32));
  sky130_fd_sc_hd__clkdlybuf4s50_1 delay33 (.A(line32), .X(line33));

  // TAPS
  // The early copies take line01 rather than clk, so every driver sees a cell's edge. The
  // line rises slower than it falls, so p1 rises two cells before the p2 side's late tap.
  sky130_fd_sc_hd__inv_1 invert_first (.A(line01), .Y(first_n));
  sky130_fd_sc_hd__inv_1 invert_early (.A(line13), .Y(early_n));
  sky130_fd_sc_hd__inv_1 invert_late (.A(line33), .Y(late_n));

  // PHASE DRIVERS
  // Each phase and its complement come from an AND and a NAND on the same two nets. The pair
  // is and2_4 and nand2_2 because a complement rises through only one of its NAND's PMOS
  // into the heaviest switch load, and a weaker AND would lag the NAND's falling edge.
  sky130_fd_sc_hd__and2_4 drive_p1 (.A(line13), .B(line31), .X(p1));
  sky130_fd_sc_hd__nand2_2 drive_p1b (.A(line13), .B(line31), .Y(p1b));
  sky130_fd_sc_hd__and2_4 drive_p1e (.A(line01), .B(line31), .X(p1e));
  sky130_fd_sc_hd__nand2_2 drive_p1eb (.A(line01), .B(line31), .Y(p1eb));
  sky130_fd_sc_hd__and2_4 drive_p2 (.A(early_n), .B(late_n), .X(p2));
  sky130_fd_sc_hd__nand2_2 drive_p2b (.A(early_n), .B(late_n), .Y(p2b));
  sky130_fd_sc_hd__and2_4 drive_p2e (.A(first_n), .B(late_n), .X(p2e));
  sky130_fd_sc_hd__nand2_2 drive_p2eb (.A(first_n), .B(late_n), .Y(p2eb));

endmodule

`default_nettype wire
