// sar_tb: self-checking bench of sar_cal around the real-number model.
//
// The comparator lives in the bench: cmp is 1 when the model's amplitude,
// delayed by a settling time shorter than a trial, exceeds the threshold.
// Every failed check is counted and described on stderr, and the count is
// printed as "failures = N". The exit is non-zero only when the simulation
// itself cannot run (the model's parameter file missing or unreadable).

`timescale 1ns / 1ps

module sar_tb #(
    parameter string PARAMS = "model/params_tt.txt"
);

  localparam int STDERR = 32'h8000_0002;

  // 20 MHz clock, and cmp settled 40 ns after a code change, inside one trial
  localparam real PERIOD = 50.0;
  localparam real SETTLE = 40.0;
  localparam int TRIAL_CYCLES = 3;
  localparam int START_CYCLES = 6;
  localparam int SEARCH_CYCLES = START_CYCLES + 4 * TRIAL_CYCLES;
  localparam int TIMEOUT_CYCLES = 200;
  localparam real VTUNE = 0.6;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       cmp;
  logic [4:0] d;
  logic       done, sat;

  logic       band = 1'b0;
  logic [2:0] trim = 3'd0;
  real        amp_v, f_hz;
  logic [4:0] table_code = 5'd0;
  real        table_amp, table_f;

  sar_cal #(
      .TRIAL_CYCLES(TRIAL_CYCLES),
      .START_CYCLES(START_CYCLES)
  ) dut (
      .clk  (clk),
      .rst_n(rst_n),
      .en   (en),
      .start(start),
      .cmp  (cmp),
      .d    (d),
      .done (done),
      .sat  (sat)
  );

  vco_model #(.PARAMS(PARAMS)) tank (
      .vtune(VTUNE),
      .band (band),
      .trim (trim),
      .code (d),
      .en   (en),
      .f_hz (f_hz),
      .amp_v(amp_v)
  );

  // The reference copy is swept over every code to tabulate the amplitude.
  vco_model #(.PARAMS(PARAMS)) reference (
      .vtune(VTUNE),
      .band (band),
      .trim (trim),
      .code (table_code),
      .en   (1'b1),
      .f_hz (table_f),
      .amp_v(table_amp)
  );

  always #(PERIOD / 2) clk = ~clk;

  // comparator
  typedef enum {
    FOLLOWS,
    STUCK_LOW,
    STUCK_HIGH
  } cmp_mode_t;

  cmp_mode_t   mode = FOLLOWS;
  real         threshold = 0.0;
  real         tie_low = 1.0, tie_high = 0.0;
  real         amp_settled = 0.0;
  logic        draw = 1'b0;
  int unsigned seed = 1;
  int unsigned draw_count = 0;

  always @(amp_v) amp_settled <= #(SETTLE) amp_v;

  // Draws change on the falling edge only, so sar_cal never samples one as it
  // changes. Each is a hash of the seed and a count: a plain LCG's top bit
  // drawn at the same step after different small seeds came out alike.
  function automatic logic [31:0] mix(input logic [31:0] value);
    logic [31:0] h;
    h = value;
    h = h ^ (h >> 16);
    h = h * 32'h85eb_ca6b;
    h = h ^ (h >> 13);
    h = h * 32'hc2b2_ae35;
    return h ^ (h >> 16);
  endfunction

  always @(negedge clk) begin
    logic [31:0] hash;
    draw_count++;
    hash = mix(seed ^ mix(draw_count));
    draw = hash[31];
  end

  always_comb begin
    case (mode)
      STUCK_LOW:  cmp = 1'b0;
      STUCK_HIGH: cmp = 1'b1;
      default:
      if (amp_settled >= tie_low && amp_settled <= tie_high) cmp = draw;
      else cmp = amp_settled > threshold;
    endcase
  end

  // bookkeeping
  real amp_table[32];
  int  failures = 0;
  int  cases = 0;
  int  checks = 0;
  int  off_ideal = 0;

  function automatic void check(input bit ok, input string name, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $fdisplay(STDERR, "sar_tb: %s: %s", name, what);
    end
  endfunction

  // The highest code whose amplitude does not exceed the threshold.
  function automatic int ideal_code(input real level);
    int code;
    code = 0;
    for (int k = 0; k < 32; k++) if (amp_table[k] <= level) code = k;
    return code;
  endfunction

  // The random band is the one LSB step that holds the threshold. A wider band
  // would let two codes on one side draw wrongly, and then no search could
  // promise one LSB.
  task automatic set_threshold(input real level, input int unsigned draw_seed);
    int ideal;
    ideal = ideal_code(level);
    threshold = level;
    tie_low = amp_table[ideal];
    tie_high = amp_table[ideal < 31 ? ideal + 1 : 31];
    seed = draw_seed;
    draw_count = 0;
    mode = FOLLOWS;
  endtask

  task automatic reset_with(input bit en_level);
    @(negedge clk);
    rst_n = 1'b0;
    en = en_level;
    start = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
  endtask

  // Counts rising edges until done, from the caller's edge.
  task automatic wait_done(input string name, output int cycles);
    cycles = 0;
    while (!done && cycles < TIMEOUT_CYCLES) begin
      @(posedge clk);
      #1;
      cycles++;
    end
    check(done, name, $sformatf("done still low %0d cycles on", cycles));
  endtask

  // The final code within one LSB of the ideal one, sat only at a rail, and
  // the result held.
  task automatic check_result(input string name);
    int ideal;
    logic [4:0] final_code;
    ideal = ideal_code(threshold);
    final_code = d;
    if (int'(d) != ideal) off_ideal++;
    check(done, name, "done low at the end");
    check(int'(d) >= ideal - 1 && int'(d) <= ideal + 1, name,
          $sformatf("code %0d, ideal %0d (threshold %.4f V)", d, ideal, threshold));
    check(sat == (d == 5'd0 || d == 5'd31), name, $sformatf("sat = %0b at code %0d", sat, d));
    repeat (5) @(posedge clk);
    #1;
    check(d == final_code && done, name,
          $sformatf("code moved from %0d to %0d after done", final_code, d));
  endtask

  task automatic check_mid(input string name, input string when);
    check(d == 5'd16 && !done && !sat, name,
          $sformatf("%s: d = %0d, done = %0b, sat = %0b, not 16, 0, 0", when, d, done, sat));
  endtask

  // cases
  initial begin : run
    real levels[$];
    int unsigned draw_seeds[$];
    int cycles;
    bit found;
    string name;

    // amplitude table, band 0 at the first trim that the file holds
    found = 1'b0;
    for (int t = 0; t < 8 && !found; t++) begin
      trim = t[2:0];
      table_code = 5'd31;
      #1;
      if (table_amp > 0.0) found = 1'b1;
    end
    for (int k = 0; k < 32; k++) begin
      table_code = k[4:0];
      #1;
      amp_table[k] = table_amp;
    end
    if (!found || !(amp_table[31] > amp_table[0]))
      $fatal(1, "sar_tb: %s gives no rising amplitude for band %0d trim %0d", PARAMS, band, trim);
    $display("amp_code0_v = %.4f", amp_table[0]);
    $display("amp_code31_v = %.4f", amp_table[31]);

    // random near-tie
    levels = '{0.01, 0.1, 0.25, 0.4, 0.5, 0.6, 0.75, 0.9, 0.99};
    foreach (levels[i]) levels[i] = amp_table[0] + levels[i] * (amp_table[31] - amp_table[0]);
    levels.push_back(amp_table[10]);
    levels.push_back(amp_table[21]);
    if (0.5 > amp_table[0] && 0.5 < amp_table[31]) levels.push_back(0.5);
    draw_seeds = '{32'd1, 32'd7, 32'd1234, 32'd99991};
    foreach (levels[i]) begin
      foreach (draw_seeds[j]) begin
        name = $sformatf("near-tie %.4f V seed %0d", levels[i], draw_seeds[j]);
        cases++;
        set_threshold(levels[i], draw_seeds[j]);
        reset_with(1'b1);
        wait_done(name, cycles);
        check_result(name);
      end
    end

    // cmp stuck at 0
    name = "cmp stuck 0";
    cases++;
    set_threshold(0.5, 1);
    mode = STUCK_LOW;
    reset_with(1'b1);
    wait_done(name, cycles);
    check(done && d == 5'd31 && sat, name, $sformatf("code %0d, sat %0b, not 31 and 1", d, sat));

    // cmp stuck at 1
    name = "cmp stuck 1";
    cases++;
    mode = STUCK_HIGH;
    reset_with(1'b1);
    wait_done(name, cycles);
    check(done && d == 5'd0 && sat, name, $sformatf("code %0d, sat %0b, not 0 and 1", d, sat));

    // reset released before enable
    name = "enable after reset";
    cases++;
    set_threshold(levels[5], 11);
    reset_with(1'b0);
    repeat (10) begin
      @(posedge clk);
      #1;
      check_mid(name, "en low after reset");
    end
    #7;
    en = 1'b1;
    wait_done(name, cycles);
    check(cycles >= SEARCH_CYCLES, name, $sformatf("done %0d cycles after en", cycles));
    check_result(name);

    // en falling mid-search and rising again
    name = "en dropped mid-search";
    cases++;
    set_threshold(levels[3], 12);
    reset_with(1'b0);
    repeat (3) @(negedge clk);
    en = 1'b1;
    repeat (10) @(negedge clk);
    check(d != 5'd16 && !done, name, $sformatf("no search under way when en falls (d = %0d)", d));
    en = 1'b0;
    repeat (4) @(negedge clk);
    repeat (6) begin
      @(posedge clk);
      #1;
      check_mid(name, "en low");
    end
    @(negedge clk);
    en = 1'b1;
    wait_done(name, cycles);
    check(cycles >= SEARCH_CYCLES, name, $sformatf("done %0d cycles after en rose again", cycles));
    check_result(name);

    // start pulse mid-search
    name = "start mid-search";
    cases++;
    set_threshold(levels[6], 13);
    reset_with(1'b1);
    repeat (9) @(negedge clk);
    check(d != 5'd16 && !done, name, $sformatf("no search under way at the start pulse (d = %0d)", d));
    start = 1'b1;
    @(posedge clk);
    #1;
    check_mid(name, "after the start pulse");
    @(negedge clk);
    start = 1'b0;
    wait_done(name, cycles);
    check(cycles >= SEARCH_CYCLES, name, $sformatf("done %0d cycles after the start pulse", cycles));
    check_result(name);

    $display("cases = %0d", cases);
    $display("checks = %0d", checks);
    $display("ends_off_ideal = %0d", off_ideal);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
