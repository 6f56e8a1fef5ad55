// ==========================================================================
// ctrl_cosim.sv  Controller behind one vector each way for d_cosim
// ==========================================================================

`timescale 1ns/1ps

// ngspice lists each vector port MSB first, ports in declaration order.
// The Icarus shim of d_cosim holds one 32-bit word per port, so the 49
// outputs are split over two ports; a wider port hangs the simulation.
// The instance line reads
//   actrl [in8 ... in0] [out24 ... out0 out48 ... out25] ctrl
//
//   net    signal       net      signal
//   in0    clk          out0     seq1
//   in1    rst_n        out1     seq2
//   in2    sar_cmp      out2     seq3
//   in3    d1hi         out3     sar_en
//   in4    d1lo         out4     force1
//   in5    d2hi         out5     f1hi
//   in6    d2lo         out6     f1lo
//   in7    wsel[0]      out7     force2
//   in8    wsel[1]      out8     f2hi
//                       out9     f2lo
//                       out10-14 mux[0]-mux[4]
//                       out15-24 q[0]-q[9]
//                       out25-34 dout[0]-dout[9]
//                       out35    dvalid
//                       out36    cal_done
//                       out37-48 wdata[0]-wdata[11]

module ctrl_cosim (
  input  logic [8:0]  in_bus,
  output logic [24:0] sequence_bus,
  output logic [23:0] data_bus
);

  millrace_ctrl ctrl (
    .clk      (in_bus[0]),
    .rst_n    (in_bus[1]),
    .sar_cmp  (in_bus[2]),
    .d1hi     (in_bus[3]),
    .d1lo     (in_bus[4]),
    .d2hi     (in_bus[5]),
    .d2lo     (in_bus[6]),
    .wsel     (in_bus[8:7]),
    .seq1     (sequence_bus[0]),
    .seq2     (sequence_bus[1]),
    .seq3     (sequence_bus[2]),
    .sar_en   (sequence_bus[3]),
    .force1   (sequence_bus[4]),
    .f1hi     (sequence_bus[5]),
    .f1lo     (sequence_bus[6]),
    .force2   (sequence_bus[7]),
    .f2hi     (sequence_bus[8]),
    .f2lo     (sequence_bus[9]),
    .mux      (sequence_bus[14:10]),
    .q        (sequence_bus[24:15]),
    .dout     (data_bus[9:0]),
    .dvalid   (data_bus[10]),
    .cal_done (data_bus[11]),
    .wdata    (data_bus[23:12])
  );

  // Activity of the run, from which OpenSTA takes the controller's power.
  // The file lands in the folder that ngspice runs in.
  initial begin
    $dumpfile("ctrl.vcd");
    $dumpvars(0, ctrl);
  end

endmodule
