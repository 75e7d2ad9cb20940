camber-tune idac_step: top current settling after a DAC step, and the bias filter's charge at iref on
* Copy A is vco_idac and the core's top source with the code stepped 16 to 8 at
* 100 ns, back to 16 at 400 ns and 16 to 24 at 600 ns (100 ps edges, each bit
* through a kit buffer as in vco_top). Copies B and C hold codes 8 and 24, so
* their operating points give the final currents that A must reach. Copy D
* holds code 16 with en high and gets its 20 uA reference at 10 us, for the
* time from iref on to 1% of the final top current. Copy E holds code 16 and
* steps its band pin from 0 to 1 at 1 ms, for the ratio of the two bands'
* currents and the time the filtered gate takes to follow. Each top source drain is
* held at VDD - 0.4 V (its operating point at tt) through a 0 V sensor, with
* both pairs cut off.
.include ../spice/vco_top.spice

Vdd VDD 0 {vdd}
Vddl VDDL 0 {vdd}
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Vtop tophold 0 {vdd-0.4}

* code program of copy A: d3 and d4 step, d0 to d2 stay low
Vd3 d3_s 0 pwl(0 0 100n 0 100.1n {vdd} 400n {vdd} 400.1n 0 600n 0 600.1n {vdd})
Vd4 d4_s 0 pwl(0 {vdd} 100n {vdd} 100.1n 0 400n 0 400.1n {vdd})

* logic in through kit buffers (X A VDD VSS) on their own supply
.subckt codes d0_s d1_s d2_s d3_s d4_s en_s d0 d1 d2 d3 d4 en VDDL VSS
Rd0 d0_s d0_r 100
Rd1 d1_s d1_r 100
Rd2 d2_s d2_r 100
Rd3 d3_s d3_r 100
Rd4 d4_s d4_r 100
Ren en_s en_r 100
XB0 d0 d0_r VDDL VSS sg13g2_buf_1
XB1 d1 d1_r VDDL VSS sg13g2_buf_1
XB2 d2 d2_r VDDL VSS sg13g2_buf_1
XB3 d3 d3_r VDDL VSS sg13g2_buf_1
XB4 d4 d4_r VDDL VSS sg13g2_buf_1
XBE en en_r VDDL VSS sg13g2_buf_1
.ends codes

* copies A to D: reference, DAC, the core with its pairs cut off, routes
XCA lo_s lo_s lo_s d3_s d4_s hi_s a0 a1 a2 a3 a4 aen VDDL 0 codes
IrefA VDD irefa 20u
RrefA VDD irefa 1meg
* the band pin low: band 0, where the DAC carries its larger current
XIDACA VDD 0 irefa aen a0 a1 a2 a3 a4 vbpa vbna 0 vco_idac
XCOREA VDD 0 VDD VDD vbpa VDD vco_core
XWROUTEA 0 VDD VDD vbpa VDD wl_core_routes
Vsa xcorea.top tophold 0

XCB lo_s lo_s lo_s hi_s lo_s hi_s b0 b1 b2 b3 b4 ben VDDL 0 codes
IrefB VDD irefb 20u
RrefB VDD irefb 1meg
XIDACB VDD 0 irefb ben b0 b1 b2 b3 b4 vbpb vbnb 0 vco_idac
XCOREB VDD 0 VDD VDD vbpb VDD vco_core
XWROUTEB 0 VDD VDD vbpb VDD wl_core_routes
Vsb xcoreb.top tophold 0

XCC lo_s lo_s lo_s hi_s hi_s hi_s c0 c1 c2 c3 c4 cen VDDL 0 codes
IrefC VDD irefc 20u
RrefC VDD irefc 1meg
XIDACC VDD 0 irefc cen c0 c1 c2 c3 c4 vbpc vbnc 0 vco_idac
XCOREC VDD 0 VDD VDD vbpc VDD vco_core
XWROUTEC 0 VDD VDD vbpc VDD wl_core_routes
Vsc xcorec.top tophold 0

* copy D: its reference switched on at 10 us
XCD lo_s lo_s lo_s lo_s hi_s hi_s e0 e1 e2 e3 e4 een VDDL 0 codes
IrefD VDD irefd pwl(0 0 10u 0 10.1u 20u)
RrefD VDD irefd 1meg
XIDACD VDD 0 irefd een e0 e1 e2 e3 e4 vbpd vbnd 0 vco_idac
XCORED VDD 0 VDD VDD vbpd VDD vco_core
XWROUTED 0 VDD VDD vbpd VDD wl_core_routes
Vsd xcored.top tophold 0

* copy E: band 0 to band 1 at 1 ms, through a kit buffer as in vco_top
XCE lo_s lo_s lo_s lo_s hi_s hi_s g0 g1 g2 g3 g4 gen VDDL 0 codes
IrefE VDD irefe 20u
Vbande bande_s 0 pwl(0 0 1m 0 1.0001m {vdd})
Rbande bande_s bande_r 100
XBBE bande bande_r VDDL 0 sg13g2_buf_1
XIDACE VDD 0 irefe gen g0 g1 g2 g3 g4 vbpe vbne bande vco_idac
XCOREE VDD 0 VDD VDD vbpe VDD vco_core
XWROUTEE 0 VDD VDD vbpe VDD wl_core_routes
Vse xcoree.top tophold 0

* KLU: the default solver's figures in less time (it breaks .noise, not .tran)
.option klu
.control
* top currents flow into the held node, so the sensors read them positive
save i(vsa) i(vsb) i(vsc) i(vsd) i(vse)
tran 20p 900n 0 0.5n
let ia = i(vsa)
let i8 = i(vsb)
let i24 = i(vsc)
let f8 = i8[0]
let f24 = i24[0]
let f16 = ia[0]

* last exit from the 1% band around the final value; a failed meas keeps its old value
let lo8 = 0.99*f8
let hi8 = 1.01*f8
let lo24 = 0.99*f24
let hi24 = 1.01*f24
let td1 = -1
let td2 = -1
let tu1 = -1
let tu2 = -1
meas tran td1 when ia=$&lo8 cross=LAST from=100n to=400n
meas tran td2 when ia=$&hi8 cross=LAST from=100n to=400n
meas tran tu1 when ia=$&lo24 cross=LAST from=600n to=900n
meas tran tu2 when ia=$&hi24 cross=LAST from=600n to=900n
meas tran iend8 find ia at=399n
meas tran iend24 find ia at=899n
let err8_pct = (iend8/f8 - 1)*100
let err24_pct = (iend24/f24 - 1)*100
let itop_ma_c8 = f8*1e3
let itop_ma_c16 = f16*1e3
let itop_ma_c24 = f24*1e3
echo "itop_ma_c8 = $&itop_ma_c8"
echo "itop_ma_c16 = $&itop_ma_c16"
echo "itop_ma_c24 = $&itop_ma_c24"
echo "err_end_pct_c8 = $&err8_pct"
echo "err_end_pct_c24 = $&err24_pct"
if abs(err8_pct) < 1
  let tdown = td1
  if td2 > td1
    let tdown = td2
  end
  let t_down_ns = (tdown - 100.05n)*1e9
  if tdown < 0
    let t_down_ns = 0
  end
  echo "t_down_ns = $&t_down_ns"
end
if abs(err24_pct) < 1
  let tup = tu1
  if tu2 > tu1
    let tup = tu2
  end
  let t_up_ns = (tup - 600.05n)*1e9
  if tup < 0
    let t_up_ns = 0
  end
  echo "t_up_ns = $&t_up_ns"
end

* copy D: iref on at 10 us, top current to within 1% of its value at 3 ms
tran 1u 3m 0 2u
let idd16 = i(vsd)
meas tran ifinal find idd16 at=3m
let lod = 0.99*ifinal
let tb = -1
meas tran tb when idd16=$&lod cross=LAST from=10u to=3m
if tb > 0
  let t_bias_us = (tb - 10.05u)*1e6
  echo "t_bias_us = $&t_bias_us"
end

* copy E: band 1's current over band 0's, and the time to 1% of band 1's
let ie = i(vse)
meas tran ie0 find ie at=0.999m
meas tran ie1 find ie at=3m
let band_ratio = ie1/ie0
echo "band_ratio = $&band_ratio"
let hie = 1.01*ie1
let tbe = -1
meas tran tbe when ie=$&hie cross=LAST from=1m to=3m
if tbe > 0
  let t_band_us = (tbe - 1.00005m)*1e6
  echo "t_band_us = $&t_band_us"
end
.endc
.end
