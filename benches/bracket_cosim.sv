// bracket_cosim: the cal_bracket bench's d_cosim wrapper (bench logic, not
// product). sar_cal runs its search as in the cal bench; when done rises the
// bench's hold takes the DAC code: the final code for HOLD_CYCLES, then the
// next code up for HOLD_CYCLES, sampling cmp at the end of each. A search
// that brackets its threshold reads 0 at its code and 1 above it.
// vlnggen may reorder separate ports, so there is one vector each way; the
// first node of each list in the deck is the vector's most significant bit.

module bracket_cosim (
    input  logic [4:0]  din,   // {clk, rst_n, en, start, cmp}
    output logic [9:0]  dout   // {d[4:0], done, sat, cmp_final, cmp_next, finished}
);

  logic       clk, rst_n, en, start, cmp;
  logic [4:0] d_search, d;
  logic       done, sat, cmp_final, cmp_next, finished;

  assign {clk, rst_n, en, start, cmp} = din;
  assign dout = {d, done, sat, cmp_final, cmp_next, finished};

  sar_cal u_sar (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .start(start),
      .cmp  (cmp),
      .d    (d_search),
      .done (done),
      .sat  (sat)
  );

  bracket_hold u_hold (
      .clk      (clk),
      .rst_n    (rst_n),
      .done     (done),
      .cmp      (cmp),
      .d_in     (d_search),
      .d        (d),
      .cmp_final(cmp_final),
      .cmp_next (cmp_next),
      .finished (finished)
  );

endmodule

module bracket_hold #(
    parameter int HOLD_CYCLES = 9   // three trials of three cycles
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       done,
    input  logic       cmp,
    input  logic [4:0] d_in,
    output logic [4:0] d,
    output logic       cmp_final,
    output logic       cmp_next,
    output logic       finished
);

  typedef enum logic [1:0] {PASS, HOLD_FINAL, HOLD_NEXT, FINISHED} phase_t;
  phase_t     phase;
  logic [7:0] count;
  logic [4:0] d_held;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase     <= PASS;
      count     <= '0;
      d_held    <= 5'd16;
      cmp_final <= 1'b0;
      cmp_next  <= 1'b0;
    end else begin
      case (phase)
        PASS: if (done) begin
          phase  <= HOLD_FINAL;
          d_held <= d_in;
          count  <= 8'(HOLD_CYCLES - 1);
        end
        HOLD_FINAL: if (count != 0) count <= count - 1'b1;
        else begin
          cmp_final <= cmp;
          // code 31 has no next code: it is held, and the bracket fails
          d_held    <= (d_held == 5'd31) ? d_held : d_held + 1'b1;
          phase     <= HOLD_NEXT;
          count     <= 8'(HOLD_CYCLES - 1);
        end
        HOLD_NEXT: if (count != 0) count <= count - 1'b1;
        else begin
          cmp_next <= cmp;
          phase    <= FINISHED;
        end
        default: ;
      endcase
    end
  end

  assign d        = (phase == PASS) ? d_in : d_held;
  assign finished = (phase == FINISHED);

endmodule
