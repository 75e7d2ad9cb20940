camber-tune cal: the whole macro enables, calibrates its amplitude and drives the LO into the mixer
* The macro as transistors (six leaves, coils, wire loads, kit cells) with the
* calibration search sar_cal running in d_cosim (Verilator). Band 0, Vtune 0.6 V,
* coarse trim 3 (the tune bench's choice at tt). The search starts on the rise
* of en after reset, as the radio wakes the oscillator.
.include ../spice/vco_top.spice
.include ../spice/sar_cal_dig.spice
.include ../benches/refs.spice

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
* A row's at = {vtune = V, trim_code = T} moves the point (the band-edge rows).
.param vtune=0.6 trim_code=3
Vtune vt_s 0 {vtune}
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Rband lo_s band 100
Vt0 t0_s 0 {vdd*(trim_code - 2*floor(trim_code/2))}
Vt1 t1_s 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
Vt2 t2_s 0 {vdd*floor(trim_code/4)}
Rt0 t0_s trim0 100
Rt1 t1_s trim1 100
Rt2 t2_s trim2 100

* ---- The search and the macro ---------------------------------------------------------
XSAR clk rst_n en start cmp d0 d1 d2 d3 d4 done sat sar_cal_dig
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top

* ---- Mixer input: two sg13_lv NMOS gates a side (W 10u L 0.13u) and 20 fF of wire ------
XMLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCWP lop 0 cparasitic c=20f
XCWN lon 0 cparasitic c=20f

* Start-up: one 20 uA, 0.3 ns kick across the tank at the release of en. The
* start from thermal noise alone is the startup bench's; a noise source here
* would force a breakpoint every 20 ps and triple the run time.
Ikick xdut.outp xdut.outn pulse(0 20u 36n 0.1n 0.1n 0.2n)

* ---- Analysis: 1.25 us; done rises near 1.08 us (six start cycles, three a trial) --
* The figures are taken from 40 ns after done to the end. cmp_end and
* vthr_minus_vdet_mv are the settled loop's state at the final code.
* XSPICE devices make ngspice cut trtol from 7 to 1, which triples the steps of an
* oscillator already held by its own truncation error; keep the analog default.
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
save xdut.outp xdut.outn lop lon done sat d0 d1 d2 d3 d4 cmp clk VDD vdd#branch xdut.vdet xdut.vthr
tran 25p 1250n 0 25p
let t_done = -1
meas tran t_done when v(done)=0.5 rise=1
if t_done < 0
  echo "error: done never rose"
  quit 1
end
let t_from = t_done + 40n
let pwr = -v(VDD)*vdd#branch
meas tran p_w avg pwr from=$&t_from to=1250n
let p_mw = p_w*1e3
echo "p_mw = $&p_mw"
meas tran done_v find v(done) at=1250n
meas tran sat_v find v(sat) at=1250n
meas tran d0_v find v(d0) at=1250n
meas tran d1_v find v(d1) at=1250n
meas tran d2_v find v(d2) at=1250n
meas tran d3_v find v(d3) at=1250n
meas tran d4_v find v(d4) at=1250n
meas tran cmp_v find v(cmp) at=1250n
let half = v(VDD)[0]/2
let code = (d0_v gt half) + 2*(d1_v gt half) + 4*(d2_v gt half) + 8*(d3_v gt half) + 16*(d4_v gt half)
let sat_bit = sat_v gt half
let cmp_end = cmp_v gt half
echo "code = $&code"
echo "sat = $&sat_bit"
echo "cmp_end = $&cmp_end"
* the detector's level against the threshold, averaged over the last 60 ns to
* take out the 2.4 GHz ripple
let vmargin = v(xdut.vthr) - v(xdut.vdet)
meas tran vmargin_v avg vmargin from=1190n to=1250n
let vthr_minus_vdet_mv = vmargin_v*1e3
echo "vthr_minus_vdet_mv = $&vthr_minus_vdet_mv"
* done, from the start of the run (en rises at 35 ns)
let t_done_ns = t_done*1e9
echo "t_done_ns = $&t_done_ns"
set wr_singlescale
set wr_vecnames
wrdata cal.txt v(xdut.outp) v(xdut.outn) v(lop) v(lon) v(done)
wrdata loop.txt v(clk) v(xdut.vdet) v(xdut.vthr) v(cmp) v(d0) v(d1) v(d2) v(d3) v(d4)
.endc
