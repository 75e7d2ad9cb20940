// sar_cosim: sar_cal for ngspice's d_cosim (Verilator, built by vlnggen).
//
// vlnggen may reorder separate ports, so the wrapper has one input vector and
// one output vector. In the d_cosim instance
//   adut [clk rst_n en start cmp] [d4 d3 d2 d1 d0 done sat] null m
// the first node of each list is the vector's most significant bit.

module sar_cosim (
    input  logic [4:0] din,   // {clk, rst_n, en, start, cmp}
    output logic [6:0] dout   // {d[4:0], done, sat}
);

  sar_cal u_sar (
      .clk  (din[4]),
      .rst_n(din[3]),
      .en   (din[2]),
      .start(din[1]),
      .cmp  (din[0]),
      .d    (dout[6:2]),
      .done (dout[1]),
      .sat  (dout[0])
  );

endmodule
