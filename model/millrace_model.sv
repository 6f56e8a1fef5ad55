// ==========================================================================
// millrace_model.sv  Real-number model of the analog path
// ==========================================================================

`timescale 1ns/1ps

// --------------------------------------------------------------------------
// 1.5-bit stage
// --------------------------------------------------------------------------

// The stage samples vin as track falls, decides, and holds its residue
// until the next fall:
//   x       = vin + noise * n,  n ~ N(0, 1)
//   hi, lo  = x > th_hi, x > th_lo, unless forced
//   residue = gain * x + cubic * x^3 + offset - dac(code)
module millrace_stage #(
  parameter real GAIN     = 2.0,
  parameter real OFFSET   = 0.0,
  parameter real DAC_POS  = 0.6,
  parameter real DAC_ZERO = 0.0,
  parameter real DAC_NEG  = -0.6,
  parameter real TH_HI    = 0.15,
  parameter real TH_LO    = -0.15,
  parameter real CUBIC    = 0.0,
  parameter real NOISE    = 0.0,
  parameter int  SEED     = 1
) (
  input  real  vin,
  input  logic track,
  input  logic force_code,
  input  logic force_hi,
  input  logic force_lo,
  input  logic upset,
  output real  residue,
  output logic hi,
  output logic lo
);

  real gain     = GAIN;
  real offset   = OFFSET;
  real dac_pos  = DAC_POS;
  real dac_zero = DAC_ZERO;
  real dac_neg  = DAC_NEG;
  real th_hi    = TH_HI;
  real th_lo    = TH_LO;
  real cubic    = CUBIC;
  real noise    = NOISE;
  int  seed     = SEED;

  real x = 0.0;

  initial begin
    residue = 0.0;
    hi      = 1'b0;
    lo      = 1'b0;
  end

  function automatic real dac(input logic code_hi, input logic code_lo);
    if (code_hi && code_lo)   return dac_pos;
    if (!code_hi && !code_lo) return dac_neg;
    return dac_zero;
  endfunction

  // An upset gives the inconsistent pair (1, 0), which the sub-DAC takes
  // as code 0. A forced code overrides both.
  always @(negedge track) begin
    logic h, l;
    x = vin + noise * real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6;
    h = x > th_hi;
    l = x > th_lo;
    if (upset) {h, l} = 2'b10;
    if (force_code) {h, l} = {force_hi, force_lo};
    residue = gain * x + cubic * x * x * x + offset - dac(h, l);
    hi = h;
    lo = l;
  end

endmodule

// --------------------------------------------------------------------------
// SAR back end
// --------------------------------------------------------------------------

// The SAR samples vin as track falls. While enabled it compares, on every
// falling clock edge, the held sample with the level of the trial code q:
//   sar_cmp = held + noise * n > (q - 512) * lsb + offset
// where lsb is the weight of q[0].
module millrace_sar #(
  parameter real LSB    = 1.2 / 1024.0,
  parameter real OFFSET = 0.0,
  parameter real NOISE  = 0.0,
  parameter int  SEED   = 1
) (
  input  logic       clk,
  input  real        vin,
  input  logic       track,
  input  logic       sar_en,
  input  logic [9:0] q,
  output logic       sar_cmp
);

  real lsb    = LSB;
  real offset = OFFSET;
  real noise  = NOISE;
  int  seed   = SEED;

  real held = 0.0;

  initial sar_cmp = 1'b0;

  function automatic real level(input logic [9:0] code);
    return real'(int'(code) - 512) * lsb + offset;
  endfunction

  always @(negedge track)
    held = vin;

  always @(negedge clk)
    if (sar_en === 1'b1)
      sar_cmp <= held + noise * real'($dist_normal(seed, 0, 1_000_000)) / 1.0e6 > level(q);

endmodule

// --------------------------------------------------------------------------
// Analog path
// --------------------------------------------------------------------------

// Stage 1 tracks on seq1, stage 2 on seq2 and the SAR on seq3. The mux
// picks the input or one of the four calibration levels.
module millrace_model #(
  parameter real STAGE1_GAIN     = 1.985,
  parameter real STAGE1_OFFSET   = 0.0011,
  parameter real STAGE1_DAC_POS  = 0.5960,
  parameter real STAGE1_DAC_ZERO = 0.0,
  parameter real STAGE1_DAC_NEG  = -0.6035,
  parameter real STAGE1_TH_HI    = 0.171,
  parameter real STAGE1_TH_LO    = -0.163,
  parameter real STAGE2_GAIN     = 2.021,
  parameter real STAGE2_OFFSET   = -0.0023,
  parameter real STAGE2_DAC_POS  = 0.6170,
  parameter real STAGE2_DAC_ZERO = 0.0,
  parameter real STAGE2_DAC_NEG  = -0.6215,
  parameter real STAGE2_TH_HI    = 0.159,
  parameter real STAGE2_TH_LO    = -0.167,
  parameter real SAR_LSB         = 1.2 / 1024.0,
  parameter real SAR_OFFSET      = 0.0004,
  parameter real LEVEL_P75       = 0.0752,
  parameter real LEVEL_N75       = -0.0747,
  parameter real LEVEL_P150      = 0.1503,
  parameter real LEVEL_N150      = -0.1496
) (
  input  logic       clk,
  input  real        vin,
  input  logic       upset1,
  input  logic       upset2,
  input  logic       seq1,
  input  logic       seq2,
  input  logic       seq3,
  input  logic       sar_en,
  input  logic       force1,
  input  logic       f1hi,
  input  logic       f1lo,
  input  logic       force2,
  input  logic       f2hi,
  input  logic       f2lo,
  input  logic [4:0] mux,
  input  logic [9:0] q,
  output logic       sar_cmp,
  output logic       d1hi,
  output logic       d1lo,
  output logic       d2hi,
  output logic       d2lo
);

  real level_p75  = LEVEL_P75;
  real level_n75  = LEVEL_N75;
  real level_p150 = LEVEL_P150;
  real level_n150 = LEVEL_N150;

  real x1, residue1, residue2;

  // ------------------------------------------------------------------------
  // Calibration mux
  // ------------------------------------------------------------------------

  always @*
    case (mux)
      5'b00010: x1 = level_p75;
      5'b00100: x1 = level_n75;
      5'b01000: x1 = level_p150;
      5'b10000: x1 = level_n150;
      default:  x1 = vin;
    endcase

  // ------------------------------------------------------------------------
  // Stages and back end
  // ------------------------------------------------------------------------

  millrace_stage #(
    .GAIN    (STAGE1_GAIN),
    .OFFSET  (STAGE1_OFFSET),
    .DAC_POS (STAGE1_DAC_POS),
    .DAC_ZERO(STAGE1_DAC_ZERO),
    .DAC_NEG (STAGE1_DAC_NEG),
    .TH_HI   (STAGE1_TH_HI),
    .TH_LO   (STAGE1_TH_LO),
    .SEED    (101)
  ) stage1 (
    .vin       (x1),
    .track     (seq1),
    .force_code(force1),
    .force_hi  (f1hi),
    .force_lo  (f1lo),
    .upset     (upset1),
    .residue   (residue1),
    .hi        (d1hi),
    .lo        (d1lo)
  );

  millrace_stage #(
    .GAIN    (STAGE2_GAIN),
    .OFFSET  (STAGE2_OFFSET),
    .DAC_POS (STAGE2_DAC_POS),
    .DAC_ZERO(STAGE2_DAC_ZERO),
    .DAC_NEG (STAGE2_DAC_NEG),
    .TH_HI   (STAGE2_TH_HI),
    .TH_LO   (STAGE2_TH_LO),
    .SEED    (202)
  ) stage2 (
    .vin       (residue1),
    .track     (seq2),
    .force_code(force2),
    .force_hi  (f2hi),
    .force_lo  (f2lo),
    .upset     (upset2),
    .residue   (residue2),
    .hi        (d2hi),
    .lo        (d2lo)
  );

  millrace_sar #(
    .LSB   (SAR_LSB),
    .OFFSET(SAR_OFFSET),
    .SEED  (303)
  ) sar (
    .clk    (clk),
    .vin    (residue2),
    .track  (seq3),
    .sar_en (sar_en),
    .q      (q),
    .sar_cmp(sar_cmp)
  );

  // ------------------------------------------------------------------------
  // Parameter file
  // ------------------------------------------------------------------------

  // +params=FILE holds "name value" lines, with # comments and blank lines.
  // An unreadable file, a line without a number and an unknown name stop
  // the run.
  task automatic set_parameter(input string name, input real value);
    if      (name == "stage1.gain"    ) stage1.gain     = value;
    else if (name == "stage1.offset"  ) stage1.offset   = value;
    else if (name == "stage1.dac_pos" ) stage1.dac_pos  = value;
    else if (name == "stage1.dac_zero") stage1.dac_zero = value;
    else if (name == "stage1.dac_neg" ) stage1.dac_neg  = value;
    else if (name == "stage1.th_hi"   ) stage1.th_hi    = value;
    else if (name == "stage1.th_lo"   ) stage1.th_lo    = value;
    else if (name == "stage1.cubic"   ) stage1.cubic    = value;
    else if (name == "stage1.noise"   ) stage1.noise    = value;
    else if (name == "stage1.seed"    ) stage1.seed     = int'(value);
    else if (name == "stage2.gain"    ) stage2.gain     = value;
    else if (name == "stage2.offset"  ) stage2.offset   = value;
    else if (name == "stage2.dac_pos" ) stage2.dac_pos  = value;
    else if (name == "stage2.dac_zero") stage2.dac_zero = value;
    else if (name == "stage2.dac_neg" ) stage2.dac_neg  = value;
    else if (name == "stage2.th_hi"   ) stage2.th_hi    = value;
    else if (name == "stage2.th_lo"   ) stage2.th_lo    = value;
    else if (name == "stage2.cubic"   ) stage2.cubic    = value;
    else if (name == "stage2.noise"   ) stage2.noise    = value;
    else if (name == "stage2.seed"    ) stage2.seed     = int'(value);
    else if (name == "sar.lsb"        ) sar.lsb         = value;
    else if (name == "sar.offset"     ) sar.offset      = value;
    else if (name == "sar.noise"      ) sar.noise       = value;
    else if (name == "sar.seed"       ) sar.seed        = int'(value);
    else if (name == "level.p75"      ) level_p75       = value;
    else if (name == "level.n75"      ) level_n75       = value;
    else if (name == "level.p150"     ) level_p150      = value;
    else if (name == "level.n150"     ) level_n150      = value;
    else $fatal(1, "millrace_model: unknown parameter %s", name);
  endtask

  initial begin
    string file, line, name, extra;
    real   value;
    int    fd, count, number;

    if ($value$plusargs("params=%s", file)) begin
      fd = $fopen(file, "r");
      if (fd == 0) $fatal(1, "millrace_model: cannot read %s", file);
      number = 0;
      while ($fgets(line, fd) > 0) begin
        number++;
        count = $sscanf(line, "%s %f %s", name, value, extra);
        if (count <= 0 || name.substr(0, 0) == "#") continue;
        if (count != 2)
          $fatal(1, "millrace_model: %s line %0d is not a name and a number", file, number);
        set_parameter(name, value);
      end
      $fclose(fd);
    end
  end

endmodule
