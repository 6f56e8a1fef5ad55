// ==========================================================================
// phase_gap.sv  Non-overlapping phase generator and decision latches
// ==========================================================================

// Every cell here is also in the transistor view of the same block, so the
// flow must keep each one and its nets exactly as written.

`default_nettype none

module phase_gap (
  input  wire clk,
  input  wire seq1,
  input  wire seq2,
  input  wire seq3,
  input  wire sar_en,
  input  wire force1,
  input  wire f1hi,
  input  wire f1lo,
  input  wire force2,
  input  wire f2hi,
  input  wire f2lo,
  input  wire c1hi,
  input  wire c1lo,
  input  wire c2hi,
  input  wire c2lo,
  output wire s1_rst,
  output wire s1_trk,
  output wire s1_hold,
  output wire s1_cmp,
  output wire s1_dac,
  output wire d1hi,
  output wire d1lo,
  output wire s2_rst,
  output wire s2_trk,
  output wire s2_hold,
  output wire s2_cmp,
  output wire s2_dac,
  output wire d2hi,
  output wire d2lo,
  output wire sar_trk,
  output wire sar_clk
);

  wire s1_d1a, s1_d1, s1_d2a, s1_d2, s1_d3a, s1_d3, s1_d4, s1_d5;
  wire s2_d1a, s2_d1, s2_d2a, s2_d2, s2_d3, s2_d4, s2_d5;
  wire sar_enb, tie_hi, m1hi, m1lo, m2hi, m2lo;

  // ------------------------------------------------------------------------
  // Stage 1 delay taps
  // ------------------------------------------------------------------------

  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly1_1a (.X(s1_d1a), .A(seq1));
  (* dont_touch = "true" *) sg13g2_dlygate4sd1_1 dly1_1b (.X(s1_d1), .A(s1_d1a));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly1_2a (.X(s1_d2a), .A(s1_d1));
  (* dont_touch = "true" *) sg13g2_dlygate4sd2_1 dly1_2b (.X(s1_d2), .A(s1_d2a));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly1_3a (.X(s1_d3a), .A(s1_d2));
  (* dont_touch = "true" *) sg13g2_dlygate4sd1_1 dly1_3b (.X(s1_d3), .A(s1_d3a));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly1_4  (.X(s1_d4), .A(s1_d3));
  (* dont_touch = "true" *) sg13g2_dlygate4sd1_1 dly1_5  (.X(s1_d5), .A(s1_d4));

  // ------------------------------------------------------------------------
  // Stage 1 phases
  // ------------------------------------------------------------------------

  (* dont_touch = "true" *) sg13g2_and2_1 rst1  (.X(s1_rst), .A(seq1), .B(s1_d3));
  (* dont_touch = "true" *) sg13g2_and2_1 trk1  (.X(s1_trk), .A(s1_d1), .B(s1_d3));
  (* dont_touch = "true" *) sg13g2_inv_1  hold1 (.Y(s1_hold), .A(s1_d2));
  (* dont_touch = "true" *) sg13g2_inv_1  cmp1  (.Y(s1_cmp), .A(s1_rst));
  (* dont_touch = "true" *) sg13g2_nor2_1 dac1  (.Y(s1_dac), .A(s1_d2), .B(s1_d5));

  // ------------------------------------------------------------------------
  // Stage 2 delay taps
  // ------------------------------------------------------------------------

  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly2_1a (.X(s2_d1a), .A(seq2));
  (* dont_touch = "true" *) sg13g2_dlygate4sd1_1 dly2_1b (.X(s2_d1), .A(s2_d1a));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly2_2a (.X(s2_d2a), .A(s2_d1));
  (* dont_touch = "true" *) sg13g2_dlygate4sd1_1 dly2_2b (.X(s2_d2), .A(s2_d2a));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly2_3  (.X(s2_d3), .A(s2_d2));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly2_4  (.X(s2_d4), .A(s2_d3));
  (* dont_touch = "true" *) sg13g2_dlygate4sd2_1 dly2_5  (.X(s2_d5), .A(s2_d4));

  // ------------------------------------------------------------------------
  // Stage 2 phases
  // ------------------------------------------------------------------------

  (* dont_touch = "true" *) sg13g2_and2_1 rst2  (.X(s2_rst), .A(seq2), .B(s2_d2));
  (* dont_touch = "true" *) sg13g2_and2_1 trk2  (.X(s2_trk), .A(s2_d1), .B(s2_d2));
  (* dont_touch = "true" *) sg13g2_nor2_1 hold2 (.Y(s2_hold), .A(s2_d1), .B(s2_d2));
  (* dont_touch = "true" *) sg13g2_inv_1  cmp2  (.Y(s2_cmp), .A(s2_rst));
  (* dont_touch = "true" *) sg13g2_nor2_1 dac2  (.Y(s2_dac), .A(s2_d1), .B(s2_d5));

  // ------------------------------------------------------------------------
  // SAR phases
  // ------------------------------------------------------------------------

  // clk on the NOR keeps sar_clk low while sar_en settles after the edge
  (* dont_touch = "true" *) sg13g2_buf_1  sartrk (.X(sar_trk), .A(seq3));
  (* dont_touch = "true" *) sg13g2_inv_1  sarenb (.Y(sar_enb), .A(sar_en));
  (* dont_touch = "true" *) sg13g2_nor2_1 sarclk (.Y(sar_clk), .A(clk), .B(sar_enb));

  // ------------------------------------------------------------------------
  // Decision latches
  // ------------------------------------------------------------------------

  (* dont_touch = "true" *) sg13g2_tiehi   tie   (.L_HI(tie_hi));
  (* dont_touch = "true" *) sg13g2_mux2_1  mux1h (.X(m1hi), .A0(c1hi), .A1(f1hi), .S(force1));
  (* dont_touch = "true" *) sg13g2_mux2_1  mux1l (.X(m1lo), .A0(c1lo), .A1(f1lo), .S(force1));
  (* dont_touch = "true" *) sg13g2_dllrq_1 lat1h (.Q(d1hi), .D(m1hi), .GATE_N(s1_dac), .RESET_B(tie_hi));
  (* dont_touch = "true" *) sg13g2_dllrq_1 lat1l (.Q(d1lo), .D(m1lo), .GATE_N(s1_dac), .RESET_B(tie_hi));
  (* dont_touch = "true" *) sg13g2_mux2_1  mux2h (.X(m2hi), .A0(c2hi), .A1(f2hi), .S(force2));
  (* dont_touch = "true" *) sg13g2_mux2_1  mux2l (.X(m2lo), .A0(c2lo), .A1(f2lo), .S(force2));
  (* dont_touch = "true" *) sg13g2_dllrq_1 lat2h (.Q(d2hi), .D(m2hi), .GATE_N(s2_dac), .RESET_B(tie_hi));
  (* dont_touch = "true" *) sg13g2_dllrq_1 lat2l (.Q(d2lo), .D(m2lo), .GATE_N(s2_dac), .RESET_B(tie_hi));

endmodule

`default_nettype wire
