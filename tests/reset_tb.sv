// ==========================================================================
// reset_tb.sv  Reset test of millrace_ctrl for RTL and netlist
// ==========================================================================

`timescale 1ns/1ps

module reset_tb;

  // ------------------------------------------------------------------------
  // Device under test and model
  // ------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [1:0]  wsel = 2'd0;
  logic        sar_cmp, d1hi, d1lo, d2hi, d2lo;
  logic        seq1, seq2, seq3, sar_en;
  logic        force1, f1hi, f1lo, force2, f2hi, f2lo;
  logic [4:0]  mux;
  logic [9:0]  q, dout;
  logic        dvalid, cal_done;
  logic [11:0] wdata;
  real         vin = 0.0;
  logic        upset1 = 1'b0, upset2 = 1'b0;

  millrace_ctrl  dut (.*);
  millrace_model model (.*);

  always #5 clk = ~clk;

  // ------------------------------------------------------------------------
  // Output sampling
  // ------------------------------------------------------------------------

  // Every output bit is sampled 1 ns after each rising edge from the third
  // one on, since the unreset cycle counter is known from the second.
  int    checks = 0, unknown_outputs = 0, calibrations = 0, edges = 0, shown = 0;
  string prefix = "";
  logic  last_cal_done = 1'b0;

  always @(posedge clk) begin
    logic [48:0] all;
    #1;
    edges++;
    if (edges >= 3) begin
      all = {seq1, seq2, seq3, sar_en, force1, f1hi, f1lo, force2, f2hi, f2lo,
             mux, q, dout, dvalid, cal_done, wdata};
      checks++;
      if ($isunknown(all) && shown < 3) begin
        shown++;
        $display("unknown output bits %b at %0.1f ns", all, $realtime);
      end
      for (int i = 0; i < 49; i++)
        if (all[i] !== 1'b0 && all[i] !== 1'b1) unknown_outputs++;
    end
    if (cal_done === 1'b1 && last_cal_done !== 1'b1) calibrations++;
    last_cal_done = cal_done;
    wsel = wsel + 2'd1;
    vin = -0.62 + 1.24 * real'(edges % 233) / 232.0;
  end

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------

  // Reset at power-up, during conversion and during calibration, each
  // released off the clock edge. The lengths are cycle counts.
  initial begin
    void'($value$plusargs("prefix=%s", prefix));

    // A netlist flop without reset holds X until it loads a known value,
    // and the cycle counter never does. +powerup gives it a count at the
    // first edge, as a powered-up flop has.
    if ($test$plusargs("powerup")) begin
      force dut.cycle = 4'd0;
      @(posedge clk);
      #1 release dut.cycle;
    end

    repeat (20) @(posedge clk);
    #3.7 rst_n = 1'b1;
    repeat (600) @(posedge clk);

    #3.3 rst_n = 1'b0;
    repeat (25) @(posedge clk);
    #2.9 rst_n = 1'b1;
    repeat (120) @(posedge clk);

    #3.3 rst_n = 1'b0;
    repeat (30) @(posedge clk);
    #4.1 rst_n = 1'b1;
    repeat (600) @(posedge clk);

    #2;
    $display("%sunknown_outputs = %0d", prefix, unknown_outputs);
    $display("%schecks = %0d", prefix, checks);
    $display("%scalibrations = %0d", prefix, calibrations);
    $finish;
  end

endmodule
