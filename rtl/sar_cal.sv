// sar_cal: start-up amplitude calibration of camber-tune.
//
// A 5-bit successive-approximation search of the tail-current DAC code d
// against the peak detector's comparator: cmp = 1 means the oscillation
// amplitude is above the threshold, so the bit under trial is cleared.
//
// Timing, in cycles of clk (20 MHz, 50 ns):
//   en rises (asynchronous)  -> two synchroniser flops        2 edges
//   the search sees en_sync  -> starts, code 16               1 edge   (s)
//   code 16 held three cycles for the oscillator's start-up;
//   bit 4 (already set at 16) is decided at s+3
//   bits 3..0 are trial-set one edge and decided the next     s+4..s+7
//   done and sat are raised at the edge that decides bit 0    s+7
// so done follows a rising en within 10 edges (0.45 to 0.5 us), and a start
// pulse within 8 (0.35 to 0.4 us). While the synchronised en is low the search
// idles at code 16 (mid-scale, so the oscillator starts there when enabled),
// with done = sat = 0.
//
// cmp is sampled once, at the edge that ends each trial cycle: the comparator's
// decision is ready 45 ns after each DAC step (the architecture's budget), and
// the step follows the previous edge, so cmp has settled by the sampling edge.
// No second sample or vote is taken. cmp acts only on the bit under trial, so
// a near-tie costs at most one LSB.
//
// sat is raised with done when the search ends at a rail against the
// comparator: code 31 (cmp never 1: amplitude never reached the threshold) or
// code 0 (cmp always 1). Those are the only ways to end at 31 or 0.

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       en,      // macro enable, asynchronous to clk
    input  logic       start,   // one-cycle pulse, synchronous to clk
    input  logic       cmp,     // 1: amplitude above threshold
    output logic [4:0] d,       // tail-current DAC code
    output logic       done,
    output logic       sat
);

  localparam logic [4:0] MID = 5'd16;

  // Two-flop synchroniser for the asynchronous enable.
  logic en_meta, en_sync;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_meta <= 1'b0;
      en_sync <= 1'b0;
    end else begin
      en_meta <= en;
      en_sync <= en_meta;
    end
  end

  // busy: a search is running. step counts its cycles: 0 and 1 hold code 16,
  // 2..6 decide bits 4..0. trial is the one-hot bit under trial (zero while
  // holding: the shift by 6 or 7 empties it).
  logic       busy;
  logic [2:0] step;
  logic [4:0] trial;
  logic [4:0] d_next;

  assign trial = 5'b10000 >> (step - 3'd2);

  // The decision at this edge: clear the bit under trial when cmp = 1, and
  // set the next lower bit as the next trial.
  assign d_next = (cmp ? (d & ~trial) : d) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      step <= 3'd0;
      d    <= MID;
      done <= 1'b0;
      sat  <= 1'b0;
    end else if (!en_sync) begin
      // Idle: mid-scale, ready for a quick start.
      busy <= 1'b0;
      step <= 3'd0;
      d    <= MID;
      done <= 1'b0;
      sat  <= 1'b0;
    end else if ((!busy && !done) || start) begin
      // A rising en_sync (first cycle out of idle) or a start pulse.
      busy <= 1'b1;
      step <= 3'd0;
      d    <= MID;
      done <= 1'b0;
      sat  <= 1'b0;
    end else if (busy) begin
      step <= step + 3'd1;
      if (trial != 5'd0) begin
        d <= d_next;
        if (trial[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
          sat  <= (d_next == 5'd31) || (d_next == 5'd0);
        end
      end
    end
    // else: done, hold the code until the next search.
  end

endmodule
