* sar_cal_dig: the calibration search (rtl/sar_cal.sv) in ngspice's d_cosim,
* built by `make cosim` into build/cosim/sar_cosim.so (Verilator, vlnggen).
*
* Ports: clk rst_n en start cmp (analog in), d0..d4 done sat (analog out).
* In vco_top these bridges sit only between kit standard cells (sg13g2_buf_1
* driving the analog pins, sg13g2_inv_1 giving cmp) and the model: the
* bridges carry logic levels, never an analog signal.
*
* Input bridges: one threshold at half the supply (in_low = in_high), so a
* level is never unknown: at or below vdd/2 reads 0, above reads 1. A near-tie
* of the comparator then costs at most one LSB, since cmp reaches only the bit
* under trial (design review L4).
* Delays are all set here (XSPICE defaults are 1 ns): 10 ps through each input
* bridge, 100 ps for the model (a kit flop's clock-to-output), 100 ps edges
* out of the output bridges, which a kit buffer then sharpens or slows.
* d_cosim vectors: the first node of each list is the most significant bit,
*   din  = {clk, rst_n, en, start, cmp}
*   dout = {d4, d3, d2, d1, d0, done, sat}

.subckt sar_cal_dig clk rst_n en start cmp d0 d1 d2 d3 d4 done sat
abin  [clk rst_n en start cmp] [clk_b rst_n_b en_b start_b cmp_b] sar_adc
adut  [clk_b rst_n_b en_b start_b cmp_b]
+     [d4_b d3_b d2_b d1_b d0_b done_b sat_b] null sar_cosim
about [d4_b d3_b d2_b d1_b d0_b done_b sat_b] [d4 d3 d2 d1 d0 done sat] sar_dac

.model sar_adc adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=10p fall_delay=10p
.model sar_cosim d_cosim simulation="$ROOT/build/cosim/sar_cosim.so" delay=100p
.model sar_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p
.ends sar_cal_dig
