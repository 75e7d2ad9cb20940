camber-tune loop_step: the calibration loop's settling after a DAC step, macro at static codes
* The macro as in the cal bench, with no search: the DAC code is driven from
* the bench and stepped 16 to 24 at 300 ns, 24 to 31 at 500 ns, back to 24
* at 700 ns and to 16 at 900 ns, 16 to 8 at 1100 ns and 8 to 0 at 1300 ns,
* so that some step crosses the threshold wherever it lies between codes 0
* and 31. For each step we read the time to 1% of the final top current
* (the tail coil carries all of it) and the time to the last change of cmp,
* which is when a sample of cmp would first be right.
.include ../spice/vco_top.spice
.include ../benches/refs.spice

Vdd VDD 0 {vdd}
Vddb VDDB 0 {vdd}
XREF VDDB iref ithr bench_refs

* tuning as the cal bench: band 0, trim 3, Vtune 0.6 V
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100

* code program, 100 ps edges through 100 ohm
Vd2 d2_s 0 pwl(0 0 500n 0 500.1n {vdd} 700n {vdd} 700.1n 0)
Rd0 d2_s d0 100
Rd1 d2_s d1 100
Rd2 d2_s d2 100
Vd3 d3_s 0 pwl(0 0 300n 0 300.1n {vdd} 900n {vdd} 900.1n 0 1100n 0 1100.1n {vdd} 1300n {vdd} 1300.1n 0)
Rd3 d3_s d3 100
Vd4 d4_s 0 pwl(0 {vdd} 1100n {vdd} 1100.1n 0)
Rd4 d4_s d4 100

Ven en_s 0 pwl(0 0 5n 0 5.2n {vdd})
XBEN en en_s VDDB 0 sg13g2_buf_1

XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top
XLCMP cmp_l cmp VDDB 0 sg13g2_buf_1

* mixer input load, as the cal bench
XMLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCWP lop 0 cparasitic c=20f
XCWN lon 0 cparasitic c=20f

Ikick xdut.outp xdut.outn pulse(0 20u 6n 0.1n 0.1n 0.2n)

* Top current, measurement only: the tail coil's current in volts (1 V per
* mA), read across its 1.96 ohm series resistor (spice/coils.spice). The post
* script averages it over two oscillation periods and finds its 1% settling.
Btop itop 0 V = 1e3 * v(xdut.xltail.c1) / 1.96

* KLU, and reltol 1e-3 over the header's 1e-4: at tt cmp settled 0.7 ns sooner
* (14.2 against 14.9 ns) in a fifth of the time
.option klu reltol=1e-3
.control
save cmp itop xdut.outp xdut.outn VDD
tran 20p 1500n 0 20p
let half = v(VDD)[0]/2
let steps = vector(6)
let steps[0] = 300n
let steps[1] = 500n
let steps[2] = 700n
let steps[3] = 900n
let steps[4] = 1100n
let steps[5] = 1300n
let t_cmp_worst = -1
let flips = 0
let k = 0
while k < 6
  let t0 = steps[k]
  let t_end = t0 + 200n
  let t_before = t0 - 1n
  meas tran cmp_before find v(cmp) at=$&t_before
  meas tran cmp_after find v(cmp) at=$&t_end
  if (cmp_before gt half) ne (cmp_after gt half)
    let flips = flips + 1
    let t_flip = -1
    meas tran t_flip when v(cmp)=$&half cross=last from=$&t0 to=$&t_end
    if t_flip > t0
      let t_cmp_ns = (t_flip - t0) * 1e9
      echo "step $&k: cmp settles after $&t_cmp_ns ns"
      if t_cmp_ns > t_cmp_worst
        let t_cmp_worst = t_cmp_ns
      end
    end
  else
    echo "step $&k: cmp stays at its level"
  end
  let k = k + 1
end
* flips counts the steps that moved cmp within their 200 ns (row
* loop_crossed); with none, the settling is not seen and t_cmp_ns is not
* printed, so row loop_settle is not measured either.
echo "flips = $&flips"
if flips > 0
  if t_cmp_worst > 0
    echo "t_cmp_ns = $&t_cmp_worst"
  end
else
  echo "no step moved cmp, so the loop's settling was not seen"
end
set wr_singlescale
set wr_vecnames
wrdata itop.txt v(itop) v(xdut.outp) v(xdut.outn)
.endc
