// ==========================================================================
// millrace_ctrl.sv  Sequencer, SAR, calibration and correction
// ==========================================================================

`timescale 1ns/1ps

module millrace_ctrl (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        sar_cmp,
  input  logic        d1hi,
  input  logic        d1lo,
  input  logic        d2hi,
  input  logic        d2lo,
  input  logic [1:0]  wsel,
  output logic        seq1,
  output logic        seq2,
  output logic        seq3,
  output logic        sar_en,
  output logic        force1,
  output logic        f1hi,
  output logic        f1lo,
  output logic        force2,
  output logic        f2hi,
  output logic        f2lo,
  output logic [4:0]  mux,
  output logic [9:0]  q,
  output logic [9:0]  dout,
  output logic        dvalid,
  output logic        cal_done,
  output logic [11:0] wdata
);

  // ------------------------------------------------------------------------
  // Constants
  // ------------------------------------------------------------------------

  localparam logic [9:0]  MIDSCALE   = 10'b10_0000_0000;
  localparam logic [11:0] W1_NOMINAL = 12'd1040;
  localparam logic [11:0] W2_NOMINAL = 12'd528;
  localparam logic [3:0]  LAST_STEP  = 4'd8;

  localparam logic [4:0]  MUX_INPUT  = 5'b00001;
  localparam logic [4:0]  MUX_P75    = 5'b00010;
  localparam logic [4:0]  MUX_N75    = 5'b00100;
  localparam logic [4:0]  MUX_P150   = 5'b01000;
  localparam logic [4:0]  MUX_N150   = 5'b10000;

  // ------------------------------------------------------------------------
  // Reset synchronizer
  // ------------------------------------------------------------------------

  logic reset_meta, reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) {reset_n, reset_meta} <= 2'b00;
    else        {reset_n, reset_meta} <= {reset_meta, 1'b1};

  // ------------------------------------------------------------------------
  // Frame plan
  // ------------------------------------------------------------------------

  // The current, next and previous registers describe the running frame,
  // the one after it and the one before it. A calibration frame carries its
  // step, 0 to 8.
  logic       current_cal, next_cal, previous_cal, cal_begun;
  logic [3:0] current_step, next_step, previous_step;
  logic [6:0] wait_count;
  logic [3:0] cycle;
  logic       wrap;

  assign wrap = !(cycle < (current_cal ? 4'd13 : 4'd9));

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      current_cal   <= 1'b0;
      current_step  <= '0;
      next_cal      <= 1'b0;
      next_step     <= '0;
      previous_cal  <= 1'b0;
      previous_step <= '0;
      cal_begun     <= 1'b0;
      wait_count    <= '0;
    end else begin
      if (!wait_count[6])
        wait_count <= wait_count + 7'd1;

      if (wrap) begin
        previous_cal  <= current_cal;
        previous_step <= current_step;
        current_cal   <= next_cal;
        current_step  <= next_step;
        if (next_cal && next_step != LAST_STEP) begin
          next_step <= next_step + 4'd1;
        end else if (next_cal) begin
          next_cal  <= 1'b0;
        end else if (!cal_begun && wait_count[6]) begin
          next_cal  <= 1'b1;
          next_step <= '0;
          cal_begun <= 1'b1;
        end
      end
    end

  // ------------------------------------------------------------------------
  // Cycle counter and sequence outputs
  // ------------------------------------------------------------------------

  // These registers have no reset, so that the phases keep running while
  // rst_n is low. Any power-up count past the frame end wraps to 0 at the
  // next edge. In simulation the if form also loads 0 from an unknown count,
  // so the outputs are known from the second clock edge.
  logic [3:0] cycle_next;
  logic       cal_next, long_next, sar_en_next;

  assign cycle_next  = wrap ? 4'd0 : cycle + 4'd1;
  assign cal_next    = wrap ? next_cal : current_cal;
  assign long_next   = wrap ? (current_cal  && current_step  != LAST_STEP)
                            : (previous_cal && previous_step != LAST_STEP);
  assign sar_en_next = cycle_next >= 4'd2 && cycle_next < (long_next ? 4'd12 : 4'd10);

  always_ff @(posedge clk) begin
    if (cycle < (current_cal ? 4'd13 : 4'd9)) cycle <= cycle + 4'd1;
    else                                      cycle <= 4'd0;

    seq1   <= cycle_next < (cal_next ? 4'd4 : 4'd2);
    seq2   <= cycle_next >= 4'd2;
    seq3   <= cycle_next < 4'd2;
    sar_en <= sar_en_next;
  end

  // ------------------------------------------------------------------------
  // Forced codes and calibration mux
  // ------------------------------------------------------------------------

  // Forced code D as (hi, lo): +1 = (1,1), 0 = (0,1), -1 = (0,0)
  logic [4:0] mux_plan;

  always_comb
    if (!next_cal)
      mux_plan = MUX_INPUT;
    else
      case (next_step)
        4'd0, 4'd1: mux_plan = MUX_P75;
        4'd2, 4'd3: mux_plan = MUX_N75;
        4'd4, 4'd5: mux_plan = MUX_P150;
        4'd6, 4'd7: mux_plan = MUX_N150;
        default:    mux_plan = MUX_INPUT;
      endcase

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      {force1, f1hi, f1lo} <= 3'b000;
      {force2, f2hi, f2lo} <= 3'b000;
      mux                  <= MUX_INPUT;
    end else begin
      if (wrap) begin
        if (next_cal && next_step != LAST_STEP)
          {force1, f1hi, f1lo} <= {1'b1, next_step == 4'd5, next_step != 4'd6};
        else
          {force1, f1hi, f1lo} <= 3'b000;
      end

      if (cycle_next == 4'd5) begin
        if (current_cal && current_step < 4'd4)
          {force2, f2hi, f2lo} <= {1'b1, current_step == 4'd1, current_step != 4'd2};
        else
          {force2, f2hi, f2lo} <= 3'b000;
      end

      if (cycle_next == (current_cal ? 4'd12 : 4'd8))
        mux <= mux_plan;
    end

  // ------------------------------------------------------------------------
  // Successive approximation
  // ------------------------------------------------------------------------

  // The decision of cycle c sets bit 11 - c. The last one goes to sar_result
  // and returns q to midscale.
  logic [9:0] trial, decided, sar_result;

  assign trial   = 10'd1 << (4'd11 - cycle);
  assign decided = sar_cmp ? q : (q & ~trial);

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      q          <= MIDSCALE;
      sar_result <= '0;
    end else if (sar_en) begin
      if (sar_en_next) begin
        q <= decided | (trial >> 1);
      end else begin
        q          <= MIDSCALE;
        sar_result <= decided;
      end
    end

  // ------------------------------------------------------------------------
  // Decision capture
  // ------------------------------------------------------------------------

  // Stage-1 decisions are read at edge T+1. At edge 1 the sample of the
  // previous frame collects its stage-2 decisions, and the sample before it
  // is corrected.
  logic [1:0] d1_frame, d1_sample, d2_sample;
  logic       sample_cal;
  logic [3:0] sample_step;
  logic       correct;

  assign correct = cycle_next == 4'd1;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      d1_frame    <= '0;
      d1_sample   <= '0;
      d2_sample   <= '0;
      sample_cal  <= 1'b0;
      sample_step <= '0;
    end else begin
      if (cycle_next == (current_cal ? 4'd5 : 4'd3))
        d1_frame <= {d1hi, d1lo};

      if (correct) begin
        d1_sample   <= d1_frame;
        d2_sample   <= {d2hi, d2lo};
        sample_cal  <= previous_cal;
        sample_step <= previous_step;
      end
    end

  // ------------------------------------------------------------------------
  // Correction
  // ------------------------------------------------------------------------

  logic [11:0] w1_hi, w1_lo, w2_hi, w2_lo;
  logic signed [13:0] term2, term1, partial, cal_ref;
  logic signed [14:0] sum, difference;
  logic signed [12:0] rounded;
  logic [11:0] weight_new;
  logic [9:0]  dout_new;
  logic        live, use_w2;

  function automatic logic signed [13:0] weight_term(input logic [1:0] code,
                                                      input logic [11:0] hi,
                                                      input logic [11:0] lo);
    case (code)
      2'b11:   return  $signed({2'b00, hi});
      2'b00:   return -$signed({2'b00, lo});
      default: return '0;
    endcase
  endfunction

  assign live    = !sample_cal || sample_step == LAST_STEP;
  assign use_w2  = live || sample_step >= 4'd4;
  assign term2   = use_w2 ? weight_term(d2_sample, w2_hi, w2_lo) : 14'sd0;
  assign term1   = weight_term(d1_sample, w1_hi, w1_lo);
  assign partial = $signed({4'b0000, sar_result}) + term2;

  // dout = round((2048 + S - 512 + W2 + W1) / 4), half up
  assign sum     = partial + term1 + 15'sd1538;
  assign rounded = 13'(sum >>> 2);

  assign dout_new   = rounded < 0      ? 10'd0
                    : rounded > 1023   ? 10'd1023
                    :                    rounded[9:0];

  // Weights saturate at 0 and 4095
  assign difference = cal_ref - partial;
  assign weight_new = difference < 0    ? 12'd0
                    : difference > 4095 ? 12'd4095
                    :                     difference[11:0];

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      dout     <= '0;
      dvalid   <= 1'b0;
      cal_done <= 1'b0;
      cal_ref  <= '0;
      w1_hi    <= W1_NOMINAL;
      w1_lo    <= W1_NOMINAL;
      w2_hi    <= W2_NOMINAL;
      w2_lo    <= W2_NOMINAL;
    end else begin
      dvalid <= 1'b0;
      if (correct) begin
        if (live) begin
          dout   <= dout_new;
          dvalid <= cal_done;
        end else begin
          case (sample_step)
            4'd1:    w2_hi <= weight_new;
            4'd3:    w2_lo <= weight_new;
            4'd5:    w1_hi <= weight_new;
            4'd7:    begin
                       w1_lo    <= weight_new;
                       cal_done <= 1'b1;
                     end
            default: cal_ref <= partial;
          endcase
        end
      end
    end

  // ------------------------------------------------------------------------
  // Weight read-out
  // ------------------------------------------------------------------------

  always_comb
    case (wsel)
      2'd0:    wdata = w1_hi;
      2'd1:    wdata = w1_lo;
      2'd2:    wdata = w2_hi;
      default: wdata = w2_lo;
    endcase

endmodule
