// ==========================================================================
// ctrl_tb.sv  Self-checking testbench of millrace_ctrl
// ==========================================================================

`timescale 1ns/1ps

module ctrl_tb;

  // ------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------

  localparam int  MIDSCALE   = 512;
  localparam int  W1_NOMINAL = 1040;
  localparam int  W2_NOMINAL = 528;

  // ------------------------------------------------------------------------
  // Device under test
  // ------------------------------------------------------------------------

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        sar_cmp, d1hi, d1lo, d2hi, d2lo;
  logic [1:0]  wsel = 2'd0;
  logic        seq1, seq2, seq3, sar_en;
  logic        force1, f1hi, f1lo, force2, f2hi, f2lo;
  logic [4:0]  mux;
  logic [9:0]  q, dout;
  logic        dvalid, cal_done;
  logic [11:0] wdata;

  real         vin = 0.0;
  logic        upset1 = 1'b0, upset2 = 1'b0;

  millrace_ctrl dut (.*);

  // The model's default parameters give stage gains and sub-DAC steps that
  // differ between hi and lo, so a swapped weight or sign shows up in the
  // checks.
  millrace_model model (.*);

  always #5 clk = ~clk;

  // ------------------------------------------------------------------------
  // Bookkeeping
  // ------------------------------------------------------------------------

  int checks = 0, failures = 0;
  int reset_checks = 0, unknown_outputs = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (failures <= 40) $display("FAIL at %0.1f ns: %s", $realtime, what);
    end
  endtask

  // Sample records, indexed by frame: input (V), calibration frame and step
  // (8 for the first normal sample), sub-DAC codes, residues (V), SAR
  // decisions and result (quarter LSB), and no reset since it was taken
  real rec_x [0:4095], rec_r1 [0:4095], rec_r2 [0:4095];
  bit  rec_cal [0:4095], rec_clean [0:4095];
  int  rec_step [0:4095], rec_d1 [0:4095], rec_d2 [0:4095];
  int  rec_n [0:4095], rec_s [0:4095];

  int  frame = -1, cycle = 0, frame_t = 2, frame_cal_step = -1;
  bit  synced = 0, in_reset = 1;
  int  cycles_since_release = 0, cal_seen = 0, first_cal_wait = -1;
  int  released_frame = 0;
  int  ref_w1_hi = W1_NOMINAL, ref_w1_lo = W1_NOMINAL;
  int  ref_w2_hi = W2_NOMINAL, ref_w2_lo = W2_NOMINAL;
  int  ref_cal = 0;
  bit  ref_cal_done = 0;
  int  valid_count = 0, cal_done_count = 0;
  real worst_code_error = 0.0;
  int  expected_q = MIDSCALE, sar_n = 8, sar_index = 0, sar_tick = 0;
  bit  sar_active = 0;
  logic last_seq1 = 1'b0, last_seq2 = 1'b0, last_seq3 = 1'b0;
  logic [4:0] last_mux = 5'b00001;
  logic [2:0] last_f1 = 3'b000, last_f2 = 3'b000;
  int  mux_change_cycle = -1;
  int  lcg = 12345;
  bit  correct_sample_pending = 0, cal_done_seen = 0, broken = 1;

  function automatic int code_of(input bit hi, input bit lo);
    if (hi && lo)        return 1;
    else if (!hi && !lo) return -1;
    else                 return 0;
  endfunction

  function automatic int weight_term(input int d, input int hi, input int lo);
    if (d == 1)       return hi;
    else if (d == -1) return -lo;
    else              return 0;
  endfunction

  function automatic int clamp(input int v, input int low, input int high);
    if (v < low)  return low;
    if (v > high) return high;
    return v;
  endfunction

  function automatic real next_random();
    lcg = (lcg * 1103515245 + 12345) & 32'h7fffffff;
    return real'(lcg) / 2147483648.0;
  endfunction

  // Expected calibration plan per step: mux bit, forced stage-1 and stage-2 codes
  function automatic int plan_mux(input int step);
    case (step)
      0, 1:    return 1;
      2, 3:    return 2;
      4, 5:    return 3;
      6, 7:    return 4;
      default: return 0;
    endcase
  endfunction

  function automatic int plan_d1(input int step);
    if (step == 5) return 1;
    if (step == 6) return -1;
    return 0;
  endfunction

  function automatic int plan_d2(input int step);
    if (step == 1) return 1;
    if (step == 2) return -1;
    return 0;
  endfunction

  // Normal inputs: a ramp past both ends with dither, plus threshold hits
  function automatic real input_level(input int index);
    real base;
    base = -0.66 + 1.32 * real'(index % 97) / 96.0;
    if (index % 13 == 5) base = model.stage1.th_hi + 0.0002 * (next_random() - 0.5);
    if (index % 13 == 9) base = model.stage1.th_lo + 0.0002 * (next_random() - 0.5);
    return base + 0.004 * (next_random() - 0.5);
  endfunction

  // ------------------------------------------------------------------------
  // Stage 1 samples
  // ------------------------------------------------------------------------

  task automatic stage1_sample();
    int index, expected_mux, step;

    index = frame % 4096;
    step = frame_cal_step;
    rec_cal[index] = frame_t == 4;
    rec_step[index] = rec_cal[index] ? step : 8;
    rec_clean[index] = !in_reset && synced;

    if (rec_clean[index] && rec_cal[index]) begin
      expected_mux = plan_mux(step);
      check(mux == (5'b1 << expected_mux), $sformatf("mux %b at step %0d", mux, step));
      if (step < 8)
        check(force1 && f1hi == (plan_d1(step) == 1) && f1lo == (plan_d1(step) != -1),
              $sformatf("stage-1 forced code at step %0d", step));
      else
        check(!force1, "stage 1 live in step 8");
    end else if (rec_clean[index]) begin
      check(mux == 5'b00001, $sformatf("mux %b in a normal frame", mux));
      check(!force1, "stage 1 forced in a normal frame");
    end

    rec_x[index]  = model.stage1.x;
    rec_d1[index] = code_of(d1hi, d1lo);
    rec_r1[index] = model.residue1;
    rec_n[index]  = (rec_cal[index] && rec_step[index] < 8) ? 10 : 8;

    // Inconsistent stage-2 pair now and then where the residue stays in range
    upset2 = frame % 41 == 17 && rec_r1[index] > -0.28 && rec_r1[index] < 0.28;
  endtask

  // ------------------------------------------------------------------------
  // Stage 2 samples
  // ------------------------------------------------------------------------

  task automatic stage2_sample();
    int index, step;
    index = frame % 4096;
    step = rec_step[index];

    if (rec_clean[index] && !in_reset) begin
      if (rec_cal[index] && step < 4)
        check(force2 && f2hi == (plan_d2(step) == 1) && f2lo == (plan_d2(step) != -1),
              $sformatf("stage-2 forced code at step %0d", step));
      else
        check(!force2, "stage 2 forced outside steps 0 to 3");
    end

    rec_d2[index] = code_of(d2hi, d2lo);
    rec_r2[index] = model.residue2;
    if (in_reset) rec_clean[index] = 0;
  endtask

  // ------------------------------------------------------------------------
  // Correction reference
  // ------------------------------------------------------------------------

  task automatic correct_sample();
    int index, partial, expected, step;
    bit live;
    real ideal;
    index = (frame - 2) % 4096;
    step = rec_step[index];
    live = !rec_cal[index] || step == 8;
    partial = rec_s[index];
    if (live || step >= 4)
      partial += weight_term(rec_d2[index], ref_w2_hi, ref_w2_lo);

    if (live) begin
      expected = clamp((partial + weight_term(rec_d1[index], ref_w1_hi, ref_w1_lo) + 1538) >>> 2, 0, 1023);
      check(dout === expected[9:0], $sformatf("dout %0d, expected %0d (x = %.4f V)", dout, expected, rec_x[index]));
      check(dvalid === ref_cal_done, "dvalid on a normal sample");
      if (ref_cal_done) begin
        valid_count++;

        // Calibrated code against the model's own transfer. The SAR
        // truncates, which moves every code down by half an LSB on average
        ideal = 512.0 + (model.stage1.gain * model.stage2.gain * rec_x[index]
                         + model.stage2.gain * model.stage1.offset + model.stage2.offset
                         - model.sar.offset) / (4.0 * model.sar.lsb) - 0.5;
        if (ideal > 1.0 && ideal < 1022.0) begin
          check(expected - ideal < 1.5 && ideal - expected < 1.5,
                $sformatf("code %0d against %.2f", expected, ideal));
          if (expected - ideal > worst_code_error) worst_code_error = expected - ideal;
          if (ideal - expected > worst_code_error) worst_code_error = ideal - expected;
        end
      end
    end else begin
      check(!dvalid, "dvalid on a calibration sample");
      case (step)
        1: ref_w2_hi = clamp(ref_cal - partial, 0, 4095);
        3: ref_w2_lo = clamp(ref_cal - partial, 0, 4095);
        5: ref_w1_hi = clamp(ref_cal - partial, 0, 4095);
        7: begin
             ref_w1_lo = clamp(ref_cal - partial, 0, 4095);
             ref_cal_done = 1;
           end
        default: ref_cal = partial;
      endcase
    end
  endtask

  // ------------------------------------------------------------------------
  // Weight read-out
  // ------------------------------------------------------------------------

  task automatic check_weights();
    int got [0:3];
    int expected [0:3];
    real truth [0:3];
    expected = '{ref_w1_hi, ref_w1_lo, ref_w2_hi, ref_w2_lo};
    truth = '{model.stage2.gain * model.stage1.dac_pos / model.sar.lsb,
              -model.stage2.gain * model.stage1.dac_neg / model.sar.lsb,
              model.stage2.dac_pos / model.sar.lsb,
              -model.stage2.dac_neg / model.sar.lsb};
    for (int i = 0; i < 4; i++) begin
      wsel = i[1:0];
      #0.1;
      got[i] = wdata;
      check(got[i] == expected[i], $sformatf("weight %0d reads %0d, expected %0d", i, got[i], expected[i]));
      check(got[i] - truth[i] < 3.0 && truth[i] - got[i] < 3.0,
            $sformatf("weight %0d reads %0d against the model's %.2f", i, got[i], truth[i]));
    end
    $display("weights w1_hi = %0d  w1_lo = %0d  w2_hi = %0d  w2_lo = %0d (quarter LSB)",
             got[0], got[1], got[2], got[3]);
    $display("model         %.2f  %.2f  %.2f  %.2f", truth[0], truth[1], truth[2], truth[3]);
    wsel = 2'd0;
  endtask

  // ------------------------------------------------------------------------
  // Cycle checks, 1 ns after each rising edge
  // ------------------------------------------------------------------------

  always @(posedge clk) begin
    #1;

    // No unknown output once the reset has been seen for two cycles
    if ($time > 25) begin
      logic [48:0] all;
      all = {seq1, seq2, seq3, sar_en, force1, f1hi, f1lo, force2, f2hi, f2lo,
             mux, q, dout, dvalid, cal_done, wdata};
      reset_checks++;
      for (int i = 0; i < 49; i++)
        if (all[i] !== 1'b0 && all[i] !== 1'b1) unknown_outputs++;
    end

    if (!in_reset) cycles_since_release++;

    // Frame boundary
    if (seq2 === 1'b0 && last_seq2 === 1'b1 && synced)
      stage2_sample();

    if (seq1 === 1'b1 && last_seq1 === 1'b0) begin
      if (synced && !broken) begin
        check(cycle + 1 == (frame_t == 4 ? 14 : 10),
              $sformatf("frame of %0d cycles with T = %0d", cycle + 1, frame_t));
        if (!in_reset && mux_change_cycle >= 0)
          check(mux_change_cycle == cycle - 1,
                $sformatf("mux changed in cycle %0d of %0d", mux_change_cycle, cycle + 1));
      end
      frame++;
      cycle = 0;
      synced = 1;
      broken = 0;
      mux_change_cycle = -1;
      frame_t = 2;
      if (frame >= 2) correct_sample_pending = 1;
      vin = input_level(frame);
      upset1 = 1'b0;
    end else begin
      cycle++;
    end

    if (synced) begin

      // Sequence shape, which holds during reset too
      if (!broken) begin
        check(seq2 === (cycle >= 2), $sformatf("seq2 = %b in cycle %0d", seq2, cycle));
        check(seq3 === (cycle < 2), $sformatf("seq3 = %b in cycle %0d", seq3, cycle));
        if (cycle < 2)
          check(seq1 === 1'b1, $sformatf("seq1 low in cycle %0d", cycle));
        else if (cycle == 2)
          frame_t = seq1 ? 4 : 2;
        else if (cycle < 4)
          check(seq1 === (frame_t == 4), $sformatf("seq1 = %b in cycle %0d", seq1, cycle));
        else
          check(seq1 === 1'b0, $sformatf("seq1 high in cycle %0d", cycle));
        if (in_reset && cycle == 2)
          check(frame_t == 2, "calibration frame during reset");
      end else if (cycle == 2) begin
        frame_t = seq1 ? 4 : 2;
      end

      // Calibration plan
      if (cycle == 2 && !in_reset) begin
        if (frame_t == 4) begin
          if (cal_seen == 0) begin
            first_cal_wait = cycles_since_release;
            check(cycles_since_release >= 64 + 2,
                  $sformatf("calibration began %0d cycles after release", cycles_since_release));
            check(cycles_since_release <= 64 + 2 + 30,
                  $sformatf("calibration began %0d cycles after release", cycles_since_release));
          end
          check(cal_seen < 9, "a tenth calibration frame");
          frame_cal_step = cal_seen;
          cal_seen++;
        end else begin
          check(cal_seen == 0 || cal_seen == 9,
                $sformatf("normal frame after %0d calibration frames", cal_seen));
          frame_cal_step = -1;
        end
      end

      // Inconsistent stage-1 pair now and then where the residue stays in range
      if (cycle == 1)
        upset1 = frame % 37 == 11 && model.x1 > -0.25 && model.x1 < 0.25;

      if (cycle == frame_t)
        stage1_sample();

      // SAR enable and trial codes
      if (frame >= 1 && !broken)
        check(sar_en === (cycle >= 2 && cycle < 2 + rec_n[(frame - 1) % 4096]),
              $sformatf("sar_en = %b in cycle %0d, N = %0d", sar_en, cycle, rec_n[(frame - 1) % 4096]));

      if (seq3 === 1'b0 && last_seq3 === 1'b1 && frame >= 1) begin
        sar_index  = (frame - 1) % 4096;
        sar_n      = rec_n[sar_index];
        sar_tick   = 0;
        sar_active = 1;
        expected_q = MIDSCALE;
      end else if (sar_active) begin
        int b;
        sar_tick++;
        b = 10 - sar_tick;
        if (!sar_cmp) expected_q = expected_q & ~(1 << b);
        if (sar_tick == sar_n) begin
          rec_s[sar_index] = expected_q;
          expected_q = MIDSCALE;
          sar_active = 0;
        end else begin
          expected_q = expected_q | (1 << (b - 1));
        end
      end

      if (!in_reset && !broken) begin
        check(q === expected_q[9:0],
              $sformatf("q = %b, expected %b in cycle %0d", q, expected_q[9:0], cycle));
        if (sar_n == 8)
          check(q[1:0] === 2'b00, "half and quarter units used in a normal conversion");
      end

      // Correction, two frames after the sample
      if (cycle == 1 && correct_sample_pending) begin
        correct_sample_pending = 0;
        if (frame - 2 >= released_frame && rec_clean[(frame - 2) % 4096] && !in_reset)
          correct_sample();
      end

      // Registers that may change only at set cycles
      if (!in_reset && !broken) begin
        if ({force1, f1hi, f1lo} !== last_f1)
          check(cycle == 0, $sformatf("stage-1 forcing changed in cycle %0d", cycle));
        if ({force2, f2hi, f2lo} !== last_f2)
          check(cycle == 5, $sformatf("stage-2 forcing changed in cycle %0d", cycle));
        if (mux !== last_mux) begin
          check(cycle == 8 || cycle == 12, $sformatf("mux changed in cycle %0d", cycle));
          mux_change_cycle = cycle;
        end
        check($onehot(mux), $sformatf("mux %b not one-hot", mux));
        if (dvalid === 1'b1)
          check(cycle == 1 && cal_done === 1'b1, $sformatf("dvalid in cycle %0d", cycle));
        check(cal_done === ref_cal_done, $sformatf("cal_done = %b, expected %b", cal_done, ref_cal_done));
      end
    end

    if (cal_done === 1'b1 && !cal_done_seen) begin
      cal_done_seen = 1;
      cal_done_count++;
      check_weights();
    end

    last_seq1 = seq1;
    last_seq2 = seq2;
    last_seq3 = seq3;
    last_mux  = mux;
    last_f1   = {force1, f1hi, f1lo};
    last_f2   = {force2, f2hi, f2lo};
  end

  // ------------------------------------------------------------------------
  // Reset handling
  // ------------------------------------------------------------------------

  task automatic assert_reset();
    in_reset = 1;
    broken = 1;
    for (int i = 0; i < 4096; i++) begin
      rec_clean[i] = 0;
      rec_n[i] = 8;
    end
    rst_n = 1'b0;
    ref_w1_hi = W1_NOMINAL;
    ref_w1_lo = W1_NOMINAL;
    ref_w2_hi = W2_NOMINAL;
    ref_w2_lo = W2_NOMINAL;
    ref_cal_done = 0;
    cal_done_seen = 0;
    cal_seen = 0;
    #0.5;
    check(cal_done === 1'b0 && dvalid === 1'b0, "cal_done or dvalid survives reset");
    check(mux === 5'b00001 && q === 10'b10_0000_0000, "mux or q not at reset value");
    for (int i = 0; i < 4; i++) begin
      wsel = i[1:0];
      #0.1;
      check(wdata == (i < 2 ? W1_NOMINAL : W2_NOMINAL), $sformatf("weight %0d not nominal in reset", i));
    end
    wsel = 2'd0;
  endtask

  task automatic release_reset();
    rst_n = 1'b1;
    in_reset = 0;
    broken = 1;
    cycles_since_release = 0;
    released_frame = frame + 1;
  endtask

  // ------------------------------------------------------------------------
  // Run
  // ------------------------------------------------------------------------

  int toggles_in_reset = 0;
  always @(posedge seq1) if (!rst_n) toggles_in_reset++;

  initial begin
    #203.7;
    check(toggles_in_reset >= 1, "sequence stalled during reset");
    release_reset();

    // First calibration and conversions
    wait (cal_done === 1'b1);
    repeat (2000) @(posedge clk);

    // Reset during conversion, then again in the middle of calibration
    toggles_in_reset = 0;
    #3.3;
    assert_reset();
    repeat (25) @(posedge clk);
    #2.9;
    release_reset();
    repeat (120) @(posedge clk);
    check(cal_seen >= 1 && cal_done === 1'b0, "calibration restarted after reset");
    #3.3;
    assert_reset();
    repeat (30) @(posedge clk);
    check(toggles_in_reset >= 2, "sequence stalled during the second reset");
    #4.1;
    release_reset();
    wait (cal_done === 1'b1);
    repeat (3000) @(posedge clk);

    check(cal_done_count == 2, $sformatf("calibration completed %0d times", cal_done_count));
    check(valid_count > 400, $sformatf("only %0d valid codes", valid_count));

    $display("valid_codes = %0d", valid_count);
    $display("worst_code_error_lsb = %.3f", worst_code_error);
    $display("calibration_start_cycles = %0d", first_cal_wait);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_checks = %0d", reset_checks);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    if (unknown_outputs == 0) $display("PASS reset: no unknown output in %0d samples", reset_checks);
    else                      $display("FAIL reset: %0d unknown output bits", unknown_outputs);
    if (failures == 0 && unknown_outputs == 0) begin
      $display("PASS ctrl_tb: %0d checks", checks);
      $finish;
    end else begin
      $display("FAIL ctrl_tb: %0d of %0d checks failed", failures, checks);
      $fatal(1);
    end
  end

  initial begin
    #2_000_000;
    $display("FAIL ctrl_tb: time-out");
    $fatal(1);
  end

endmodule
