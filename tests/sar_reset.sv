// sar_reset: sar_cal's outputs through reset, with the inputs unknown until
// reset. Prints "unknowns = N", the output bits found X or Z at the checks.

`timescale 1ns / 1ps

module sar_reset;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       en = 1'bx;
  logic       start = 1'bx;
  logic       cmp = 1'bx;
  logic [4:0] d;
  logic       done, sat;
  int         unknowns = 0;
  int         checks = 0;

  sar_cal dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .start(start),
      .cmp  (cmp),
      .d    (d),
      .done (done),
      .sat  (sat)
  );

  always #25 clk = ~clk;

  task automatic check_known(input string when);
    logic [6:0] outputs;
    outputs = {d, done, sat};
    checks++;
    for (int k = 0; k < 7; k++) begin
      if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
        unknowns++;
        $fdisplay(32'h8000_0002, "sar_reset: %s: output bit %0d of {d, done, sat} is %b", when, k, outputs[k]);
      end
    end
  endtask

  initial begin
    // asynchronous reset between clock edges, inputs still unknown
    #60;
    rst_n = 1'b0;
    #2;
    check_known("reset asserted, before any edge");
    repeat (3) @(posedge clk);
    #2;
    check_known("reset held over three edges");

    // release with en low; cmp stays unknown while the search is idle
    @(negedge clk);
    en = 1'b0;
    start = 1'b0;
    #10;
    rst_n = 1'b1;
    repeat (6) @(posedge clk);
    #2;
    check_known("released, en low");

    // en high against a stand-in comparator that trips at code 21
    @(negedge clk);
    en = 1'b1;
    repeat (6) @(posedge clk);
    #2;
    check_known("en high, search under way");
    repeat (30) @(posedge clk);
    #2;
    check_known("en high, search over");

    $display("checks = %0d", checks);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

  always @* if (en === 1'b1) cmp = d >= 5'd21;

endmodule
