// ==========================================================================
// logic_tb.sv  Calibrated codes of millrace_ctrl on the model
// ==========================================================================

`timescale 1ns/1ps

module logic_tb;

  // ------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------

  localparam int  LEVELS     = 1500;
  localparam real SWEEP_LOW  = -0.66;
  localparam real SWEEP_HIGH = 0.66;
  localparam int  W1_NOMINAL = 1040;
  localparam int  W2_NOMINAL = 528;
  localparam int  CAL_CYCLES = 600;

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
  // Bookkeeping
  // ------------------------------------------------------------------------

  int checks = 0, failures = 0, code_checks = 0, weight_checks = 0;
  int worst_code_step = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 20) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // ------------------------------------------------------------------------
  // Transfer of the model with its noise off
  // ------------------------------------------------------------------------

  // These repeat the model's equations term by term and in the same order,
  // so the expected decisions match the model's bit for bit.
  function automatic int decide(input real x, input real th_hi, input real th_lo);
    if (x > th_hi) return 1;
    if (x > th_lo) return 0;
    return -1;
  endfunction

  function automatic real residue1(input real x, input int code);
    real dac;
    dac = code == 1 ? model.stage1.dac_pos : code == -1 ? model.stage1.dac_neg : model.stage1.dac_zero;
    return model.stage1.gain * x + model.stage1.cubic * x * x * x + model.stage1.offset - dac;
  endfunction

  function automatic real residue2(input real x, input int code);
    real dac;
    dac = code == 1 ? model.stage2.dac_pos : code == -1 ? model.stage2.dac_neg : model.stage2.dac_zero;
    return model.stage2.gain * x + model.stage2.cubic * x * x * x + model.stage2.offset - dac;
  endfunction

  // Successive approximation as the controller runs it: midscale first,
  // then one bit a cycle, keeping the bit when the held residue lies above
  // the trial level
  function automatic int convert(input real r, input int bits);
    int code;
    code = 512;
    for (int i = 0; i < bits; i++) begin
      if (!(r > real'(code - 512) * model.sar.lsb + model.sar.offset))
        code = code & ~(1 << (9 - i));
      if (i < bits - 1)
        code = code | (1 << (8 - i));
    end
    return code;
  endfunction

  // ------------------------------------------------------------------------
  // Correction as written in the controller
  // ------------------------------------------------------------------------

  int w1_hi, w1_lo, w2_hi, w2_lo;

  function automatic int weight_term(input int code, input int hi, input int lo);
    if (code == 1)  return hi;
    if (code == -1) return -lo;
    return 0;
  endfunction

  function automatic int clamp(input int v, input int low, input int high);
    if (v < low)  return low;
    if (v > high) return high;
    return v;
  endfunction

  // Steps 0 to 7: calibration level, forced stage-1 code, forced stage-2
  // code (2 for live), then a 10-bit conversion
  task automatic expected_weights();
    real levels [0:7];
    int  code1 [0:7];
    int  code2 [0:7];
    int  reference, partial, d2;
    real r1, r2;
    levels = '{model.level_p75, model.level_p75, model.level_n75, model.level_n75,
               model.level_p150, model.level_p150, model.level_n150, model.level_n150};
    code1  = '{0, 0, 0, 0, 0, 1, -1, 0};
    code2  = '{0, 1, -1, 0, 2, 2, 2, 2};
    w1_hi = W1_NOMINAL;
    w1_lo = W1_NOMINAL;
    w2_hi = W2_NOMINAL;
    w2_lo = W2_NOMINAL;
    reference = 0;
    for (int step = 0; step < 8; step++) begin
      r1 = residue1(levels[step], code1[step]);
      d2 = code2[step] == 2 ? decide(r1, model.stage2.th_hi, model.stage2.th_lo) : code2[step];
      r2 = residue2(r1, d2);
      partial = convert(r2, 10);
      if (step >= 4) partial += weight_term(d2, w2_hi, w2_lo);
      case (step)
        1:       w2_hi = clamp(reference - partial, 0, 4095);
        3:       w2_lo = clamp(reference - partial, 0, 4095);
        5:       w1_hi = clamp(reference - partial, 0, 4095);
        7:       w1_lo = clamp(reference - partial, 0, 4095);
        default: reference = partial;
      endcase
    end
  endtask

  // dout = round((2048 + S - 512 + W2 + W1) / 4), half up, clipped
  function automatic int expected_code(input real x);
    int  d1, d2, partial;
    real r1, r2;
    d1 = decide(x, model.stage1.th_hi, model.stage1.th_lo);
    r1 = residue1(x, d1);
    d2 = decide(r1, model.stage2.th_hi, model.stage2.th_lo);
    r2 = residue2(r1, d2);
    partial = convert(r2, 8) + weight_term(d2, w2_hi, w2_lo);
    return clamp((partial + weight_term(d1, w1_hi, w1_lo) + 1538) >>> 2, 0, 1023);
  endfunction

  // ------------------------------------------------------------------------
  // Input sweep
  // ------------------------------------------------------------------------

  // An even sweep past both ends, with every tenth level 10 uV either side
  // of a stage-1 threshold
  function automatic real level(input int index);
    int k;
    k = index % LEVELS;
    case (k % 20)
      3:       return model.stage1.th_hi + 1.0e-5;
      8:       return model.stage1.th_hi - 1.0e-5;
      13:      return model.stage1.th_lo + 1.0e-5;
      18:      return model.stage1.th_lo - 1.0e-5;
      default: return SWEEP_LOW + (SWEEP_HIGH - SWEEP_LOW) * real'(k) / real'(LEVELS - 1);
    endcase
  endfunction

  // ------------------------------------------------------------------------
  // Frame checks, 1 ns after each rising edge
  // ------------------------------------------------------------------------

  // A sample taken in frame F is corrected at the second edge of F + 2.
  real  inputs [0:8191];
  int   frame = -1, sweep_first = -1, codes_due = 0;
  logic last_seq1 = 1'b0, second_edge = 1'b0;

  always @(posedge clk) begin
    int expected;
    #1;

    if (second_edge && sweep_first >= 0 && frame - 2 >= sweep_first)
      codes_due++;
    second_edge = 1'b0;

    if (dvalid === 1'b1 && frame >= 2 && sweep_first >= 0 && frame - 2 >= sweep_first) begin
      expected = expected_code(inputs[(frame - 2) % 8192]);
      code_checks++;
      check(dout === expected[9:0],
            $sformatf("code %0d against %0d at %.6f V", dout, expected, inputs[(frame - 2) % 8192]));
    end

    if (seq1 === 1'b1 && last_seq1 !== 1'b1) begin
      frame++;
      second_edge = 1'b1;
      vin = level(frame);
      inputs[frame % 8192] = vin;

      if (cal_done === 1'b1) begin
        wsel = frame[1:0];
        #0.1;
        weight_checks++;
        case (frame % 4)
          0:       check(wdata === w1_hi[11:0], $sformatf("w1_hi reads %0d against %0d", wdata, w1_hi));
          1:       check(wdata === w1_lo[11:0], $sformatf("w1_lo reads %0d against %0d", wdata, w1_lo));
          2:       check(wdata === w2_hi[11:0], $sformatf("w2_hi reads %0d against %0d", wdata, w2_hi));
          default: check(wdata === w2_lo[11:0], $sformatf("w2_lo reads %0d against %0d", wdata, w2_lo));
        endcase
      end
    end
    last_seq1 = seq1;
  end

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------

  initial begin
    #1;
    expected_weights();

    repeat (20) @(posedge clk);
    #3.7 rst_n = 1'b1;

    // Weights read nominal until calibration writes them
    for (int i = 0; i < 4; i++) begin
      wsel = i[1:0];
      #0.1;
      weight_checks++;
      check(wdata === (i < 2 ? W1_NOMINAL : W2_NOMINAL), $sformatf("weight %0d reads %0d before calibration", i, wdata));
    end

    for (int i = 0; i < CAL_CYCLES && cal_done !== 1'b1; i++)
      @(posedge clk);
    check(cal_done === 1'b1, "calibration did not finish");

    // Sweep every level once, from the first frame that begins after
    // calibration
    @(posedge seq1);
    #2 sweep_first = frame;
    repeat (LEVELS * 10 + 40) @(posedge clk);
    #2;

    check(code_checks >= LEVELS && code_checks == codes_due,
          $sformatf("%0d codes checked against %0d frames", code_checks, codes_due));

    $display("weights expected %0d %0d %0d %0d", w1_hi, w1_lo, w2_hi, w2_lo);
    $display("code_checks = %0d", code_checks);
    $display("weight_checks = %0d", weight_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
