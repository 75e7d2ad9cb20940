sar_smoke: sar_cal in d_cosim against a stand-in comparator, 20 MHz clock
* The search in ngspice through its bridges, from reset to done. The
* comparator is a behavioural stand-in that lives in this test only: cmp is
* high when the code on d4..d0 is cmp_code or more (default 21), so the search
* must end at code 20 with sat = 0. With cmp_code = 32 cmp never rises and the
* search must end at 31 with sat = 1.
* Prints: code (final), done, sat, t_done_ns (from en crossing vdd/2 to done
* crossing vdd/2).

.include ../spice/sar_cal_dig.spice

.param cmp_code=21

Vdd VDD 0 {vdd}

* Logic drivers: 1 ns edges through 200 ohm (a kit buffer's output).
* clk 20 MHz, rising edges at 25 + 50k ns; rst_n released at 60 ns; en rises
* at 100 ns, between clock edges; start stays low.
Vclk  clk_s   0 PULSE(0 {vdd} 25n 1n 1n 24n 50n)
Rclk  clk_s   clk 200
Vrst  rst_s   0 PWL(0 0 60n 0 61n {vdd})
Rrst  rst_s   rst_n 200
Ven   en_s    0 PWL(0 0 100n 0 101n {vdd})
Ren   en_s    en 200
Vst   start_s 0 0
Rst   start_s start 200

xsar clk rst_n en start cmp d0 d1 d2 d3 d4 done sat sar_cal_dig

* Stand-in comparator (test only): the code read from the output levels,
* a smooth step at cmp_code - 0.5 so the solver never meets a jump, then
* 200 ohm to the cmp pin.
Bcode code 0 V = (v(d0) + 2*v(d1) + 4*v(d2) + 8*v(d3) + 16*v(d4)) / v(VDD)
Bcmp  cmp_s 0 V = v(VDD) * 0.5 * (1 + tanh(20 * (v(code) - ({cmp_code} - 0.5))))
Rcmp  cmp_s cmp 200

.control
set noaskquit
save clk en done sat d0 d1 d2 d3 d4 code VDD
tran 0.2n 1300n
let n = length(time) - 1
let half = v(VDD)[n] / 2
let code_f = (v(d0)[n] gt half) + 2*(v(d1)[n] gt half) + 4*(v(d2)[n] gt half) + 8*(v(d3)[n] gt half) + 16*(v(d4)[n] gt half)
let done_f = v(done)[n] gt half
let sat_f  = v(sat)[n] gt half
echo "code = $&code_f"
echo "done = $&done_f"
echo "sat = $&sat_f"
* A failed meas keeps an old value: start from a sentinel and print the
* delay only when both crossings were found.
let t_en_s = -1
let t_done_at_s = -1
meas tran t_en_s when v(en) = $&half rise=1
meas tran t_done_at_s when v(done) = $&half rise=1
if t_en_s gt 0 and t_done_at_s gt t_en_s
  let t_done_ns = (t_done_at_s - t_en_s) * 1e9
  echo "t_done_ns = $&t_done_ns"
else
  echo "error: done never rose after en"
end
.endc
.end
