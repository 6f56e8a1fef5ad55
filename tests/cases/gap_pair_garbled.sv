// ==========================================================================
// gap_pair_garbled.sv  Fixture with a behavioural assignment
// ==========================================================================

`default_nettype none

module gap_pair (
  input  wire seq,
  input  wire code,
  output wire rst,
  output wire trk,
  output wire hold,
  output wire decision
);

  wire tap1, tap2, tie_hi;

  assign decision = code;

  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly1 (.X(tap1), .A(seq));
  (* dont_touch = "true" *) sg13g2_dlygate4sd3_1 dly2 (.X(tap2), .A(tap1));
  (* dont_touch = "true" *) sg13g2_and2_1        rst0 (.X(rst), .A(seq), .B(tap2));
  (* dont_touch = "true" *) sg13g2_and2_1        trk0 (.X(trk), .A(tap1), .B(tap2));
  (* dont_touch = "true" *) sg13g2_nor2_1        hold0 (.Y(hold), .A(tap1), .B(tap2));
  (* dont_touch = "true" *) sg13g2_tiehi         tie (.L_HI(tie_hi));
  (* dont_touch = "true" *) sg13g2_dllrq_1       latch (.Q(decision), .D(code), .GATE_N(hold),
                                                        .RESET_B(tie_hi));

endmodule
