// ==========================================================================
// model_tb.sv  Controller with the model: sine and code density
// ==========================================================================

`timescale 1ns/1ps

module model_tb;

  // ------------------------------------------------------------------------
  // Records
  // ------------------------------------------------------------------------

  // The sine is coherent at -1 dBFS near Nyquist. The code-density sine
  // overdrives both ends by 2 % and visits 2^17 distinct phases.
  localparam real FULL_SCALE      = 0.6;
  localparam real PI              = 3.14159265358979323846;
  localparam int  SINE_SAMPLES    = 2048;
  localparam int  SINE_CYCLES     = 1021;
  localparam real SINE_AMPLITUDE  = 0.6 * 0.891250938;
  localparam int  DENSITY_SAMPLES = 131072;
  localparam int  DENSITY_CYCLES  = 40961;
  localparam real DENSITY_AMPLITUDE = 0.6 * 1.02;
  localparam int  SETTLE_FRAMES   = 8;
  localparam int  CAL_CYCLES      = 600;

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
  // Stimulus and capture
  // ------------------------------------------------------------------------

  real samples[$];
  int  next_sample = 0;
  int  codes[$];
  int  code_count = 0;

  // a new sample each frame, set as stage 1 starts to track
  always @(posedge seq1)
    if (next_sample < samples.size()) begin
      vin = samples[next_sample];
      next_sample++;
    end

  always @(negedge clk)
    if (dvalid === 1'b1) begin
      codes.push_back(int'(dout));
      code_count++;
    end

  task record(input string file, input int count, input int cycles,
                        input real amplitude);
    int fd, first;

    samples.delete();
    for (int n = 0; n < count + SETTLE_FRAMES; n++)
      samples.push_back(amplitude * $sin(2.0 * PI * cycles * n / count));
    next_sample = 0;
    @(posedge seq1);
    codes.delete();
    code_count = 0;
    wait (code_count >= count + SETTLE_FRAMES);

    // The first codes come from frames sampled before the record began.
    fd = $fopen(file, "w");
    if (fd == 0) $fatal(1, "model_tb: cannot write %s", file);
    $fdisplay(fd, "# %0d codes, %0d cycles, amplitude %.6f V", count, cycles, amplitude);
    first = codes.size() - count;
    for (int n = first; n < codes.size(); n++)
      $fdisplay(fd, "%0d", codes[n]);
    $fclose(fd);
  endtask

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  initial begin
    #(10.0 * CAL_CYCLES);
    if (cal_done !== 1'b1)
      $fatal(1, "model_tb: calibration did not finish in %0d cycles", CAL_CYCLES);
  end

  initial begin
    string sine_file, density_file;

    // +weights_only stops after the weights, for the converter bench,
    // which compares them with the transistors' and needs no records.
    if (!$test$plusargs("weights_only") &&
        (!$value$plusargs("sine=%s", sine_file) || !$value$plusargs("density=%s", density_file)))
      $fatal(1, "model_tb: +sine=FILE and +density=FILE are needed");

    repeat (20) @(posedge clk);
    rst_n = 1'b1;
    wait (cal_done === 1'b1);

    for (int select = 0; select < 4; select++) begin
      wsel = select[1:0];
      #1;
      case (select)
        0: $display("w1_hi_lsb = %.2f", wdata / 4.0);
        1: $display("w1_lo_lsb = %.2f", wdata / 4.0);
        2: $display("w2_hi_lsb = %.2f", wdata / 4.0);
        3: $display("w2_lo_lsb = %.2f", wdata / 4.0);
      endcase
    end

    if ($test$plusargs("weights_only")) begin
      $display("model_tb: weights written");
      $finish;
    end

    record(sine_file, SINE_SAMPLES, SINE_CYCLES, SINE_AMPLITUDE);
    record(density_file, DENSITY_SAMPLES, DENSITY_CYCLES, DENSITY_AMPLITUDE);
    $display("model_tb: records written");
    $finish;
  end

endmodule
