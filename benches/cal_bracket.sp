camber-tune cal_bracket: the search of the cal bench, then its final code and the next held
* The cal bench's macro and search. When done rises, the bench's own hold
* (benches/bracket_cosim.sv in d_cosim, not product logic) takes the DAC code:
* the final code for three trial times (450 ns), then the next code up for
* three more, sampling cmp at the end of each. bracketed = 1 when cmp reads 0
* at the final code and 1 at the next, so the loop settled at that code
* brackets the threshold.
.include ../spice/vco_top.spice
.include ../benches/refs.spice

* sar_cal and the hold in d_cosim, bridged as in spice/sar_cal_dig.spice
.subckt bracket_dig clk rst_n en start cmp d4 d3 d2 d1 d0 done sat cmp_final cmp_next finished
abin  [clk rst_n en start cmp] [clk_b rst_n_b en_b start_b cmp_b] br_adc
adut  [clk_b rst_n_b en_b start_b cmp_b]
+     [d4_b d3_b d2_b d1_b d0_b done_b sat_b cf_b cn_b fin_b] null br_cosim
about [d4_b d3_b d2_b d1_b d0_b done_b sat_b cf_b cn_b fin_b]
+     [d4 d3 d2 d1 d0 done sat cmp_final cmp_next finished] br_dac
.model br_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model br_cosim d_cosim simulation="$ROOT/build/cosim/bracket_cosim.so" delay=100p
.model br_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p
.ends bracket_dig

* ---- Supplies -------------------------------------------------------------------
* The macro alone on Vdd (its power is the row); the bench's own gates and
* references on Vddb.
Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}

* ---- Bench logic: 20 MHz clock with 200 ps edges, reset, enable -------------------
* rst_n is held low across the first clock edge (25 ns): Verilator's model takes
* the asynchronous reset on an edge. en rises with the release of reset, at 35 ns.
Vclk clk_s 0 pulse(0 {vdd} 25n 0.2n 0.2n 24.8n 50n)
XBCLK clk clk_s VDDB 0 sg13g2_buf_1
Vrst rst_s 0 pwl(0 0 35n 0 35.2n {vdd})
XBRST rst_n rst_s VDDB 0 sg13g2_buf_1
Ven en_s 0 pwl(0 0 35n 0 35.2n {vdd})
XBEN en en_s VDDB 0 sg13g2_buf_1
Vst st_s 0 0
XBST start st_s VDDB 0 sg13g2_buf_1

* ---- References: iref and the V/R ithr, on from the start -------------------------
XREF VDDB iref ithr bench_refs

* ---- Tuning: Vtune through 1 kohm; band 0, trim 3, each pin through 100 ohm ------------
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100

* ---- The search with the bench's hold of the code, and the macro -----------------
XBR clk rst_n en start cmp d4 d3 d2 d1 d0 done sat cmp_final cmp_next finished bracket_dig
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top

* ---- Mixer input: two sg13_lv NMOS gates a side (W 10u L 0.13u) and 20 fF of wire ------
XMLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCWP lop 0 cparasitic c=20f
XCWN lon 0 cparasitic c=20f

Ikick xdut.outp xdut.outn pulse(0 20u 36n 0.1n 0.1n 0.2n)

* ---- Analysis: done near 1.08 us, both holds over by 2.03 us ------------------------
.option xtrtol=7
* Trapezoidal integration: at tt it gave 1.23067 GHz and +0.44 mV of margin
* where gear gave 1.22885 GHz and +0.93 mV, against 1.23113 GHz and +0.61 mV
* from gear at reltol 2e-5, in 264 s where gear took 476 s.
.option method=trap
* KLU and reltol 1e-3 (the header's 1e-4 is for gear): at tt the cal bench
* gave the same code, amplitude (466.15 mV) and vthr - vdet within 0.02 mV as
* the default solver at 1e-4, in 173 s where that took 441 s.
.option klu reltol=1e-3
* Steps of 25 ps (33 a cycle): against 20 ps the same code at every corner,
* the amplitude 1.0 to 1.2 mV higher and vthr - vdet within 0.15 mV.
.control
save done sat finished cmp_final cmp_next d0 d1 d2 d3 d4 cmp clk VDD xdut.vdet xdut.vthr
tran 25p 2100n 0 25p
let half = v(VDD)[0]/2
meas tran fin_v find v(finished) at=2100n
if fin_v lt half
  echo "error: the hold never finished"
  quit 1
end
meas tran cf_v find v(cmp_final) at=2100n
meas tran cn_v find v(cmp_next) at=2100n
* the searched code: the held code before the next one is tried
meas tran d0_v find v(d0) at=1350n
meas tran d1_v find v(d1) at=1350n
meas tran d2_v find v(d2) at=1350n
meas tran d3_v find v(d3) at=1350n
meas tran d4_v find v(d4) at=1350n
let code = (d0_v gt half) + 2*(d1_v gt half) + 4*(d2_v gt half) + 8*(d3_v gt half) + 16*(d4_v gt half)
let cmp_at_code = cf_v gt half
let cmp_at_next = cn_v gt half
let bracketed = (cmp_at_code eq 0) and (cmp_at_next eq 1)
echo "code = $&code"
echo "cmp_at_code = $&cmp_at_code"
echo "cmp_at_next = $&cmp_at_next"
echo "bracketed = $&bracketed"
set wr_singlescale
set wr_vecnames
wrdata loop.txt v(clk) v(xdut.vdet) v(xdut.vthr) v(cmp) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc
