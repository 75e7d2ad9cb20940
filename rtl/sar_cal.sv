// sar_cal: start-up amplitude calibration of camber-tune.
//
// A five-bit successive-approximation search of the top-current DAC code d
// against the detector's comparator (cmp = 1: amplitude above the threshold,
// so the bit under trial is cleared). On a rise of en, or a start pulse, the
// code is held at 16 for START_CYCLES cycles while the oscillator and the
// detector settle, then each bit from 4 down to 0 is set, left TRIAL_CYCLES
// cycles for the DAC, tank, detector and comparator to settle, and decided on
// the last edge.
// done is raised with the decision of bit 0; sat marks a search that ended
// at 31 or 0, the only ways to reach a rail.

module sar_cal #(
    // Three cycles (150 ns at 20 MHz). Two cover the loop-step bench's
    // 8-code steps (settled cmp within 34 ns), but near a tie the DAC's and
    // the detector's last millivolt takes longer: at ss_hot a two-cycle trial
    // decided 1.4 mV short of the settled level and ended one LSB high.
    parameter int TRIAL_CYCLES = 3,
    // Six cycles (300 ns). The tank settles within 100 ns of en, but the
    // detector's bias node takes the tank's common-mode step with a time
    // constant near 70 ns: after three cycles the first trial decided 1 mV
    // from its settled level, and in one mismatch sample ended one LSB high.
    parameter int START_CYCLES = 6
) (
    input  logic       clk,
    input  logic       rst_n,   // asynchronous, active low
    input  logic       en,      // macro enable, asynchronous to clk
    input  logic       start,   // one-cycle pulse, synchronous to clk
    input  logic       cmp,     // 1: amplitude above threshold
    output logic [4:0] d,       // top-current DAC code
    output logic       done,
    output logic       sat
);

  localparam logic [4:0] MID = 5'd16;
  localparam int WAIT_BITS = $clog2((TRIAL_CYCLES > START_CYCLES ? TRIAL_CYCLES : START_CYCLES) + 1);
  localparam logic [WAIT_BITS-1:0] TRIAL_WAIT = WAIT_BITS'(TRIAL_CYCLES - 1);
  localparam logic [WAIT_BITS-1:0] START_WAIT = WAIT_BITS'(START_CYCLES - 1);

  // en synchroniser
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

  // trial is the one-hot bit under trial; wait counts the cycles left
  // before it is decided.
  logic                 busy;
  logic [4:0]           trial;
  logic [WAIT_BITS-1:0] wait_count;
  logic [4:0]           d_next;

  // cmp acts only on the bit under trial, so a near-tie costs one LSB at most.
  assign d_next = (cmp ? (d & ~trial) : d) | (trial >> 1);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy       <= 1'b0;
      trial      <= 5'd0;
      wait_count <= '0;
      d          <= MID;
      done       <= 1'b0;
      sat        <= 1'b0;
    end else if (!en_sync) begin
      // idle at mid-scale, where the oscillator starts
      busy       <= 1'b0;
      trial      <= 5'd0;
      wait_count <= '0;
      d          <= MID;
      done       <= 1'b0;
      sat        <= 1'b0;
    end else if ((!busy && !done) || start) begin
      busy       <= 1'b1;
      trial      <= 5'b10000;
      wait_count <= START_WAIT;
      d          <= MID;
      done       <= 1'b0;
      sat        <= 1'b0;
    end else if (busy) begin
      if (wait_count != '0) begin
        wait_count <= wait_count - 1'b1;
      end else begin
        d          <= d_next;
        trial      <= trial >> 1;
        wait_count <= TRIAL_WAIT;
        if (trial[0]) begin
          busy <= 1'b0;
          done <= 1'b1;
          sat  <= (d_next == 5'd31) || (d_next == 5'd0);
        end
      end
    end
  end

endmodule
