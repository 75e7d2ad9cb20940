camber-tune startup_core: time from enable to 100 mV of differential swing, DAC at mid-scale, vco_core extracted
* The macro as in benches/startup.sp. signoff supplies only vco_core (drawn and
* extracted), so the other five leaves are read here as schematics. xschem
* comments out the .subckt line of a netlisted top cell, so each is wrapped in
* its own .subckt with the schematic's port order.
.subckt vco_tank VDD VSS outp outn vtune band trim0 trim1 trim2
.include ../build/xschem/vco_tank.spice
.ends vco_tank
.subckt vco_idac VDD VSS iref en d0 d1 d2 d3 d4 vbp vbn band
.include ../build/xschem/vco_idac.spice
.ends vco_idac
.subckt vco_pkdet VDD VSS outp outn vbn ithr vdet vthr
.include ../build/xschem/vco_pkdet.spice
.ends vco_pkdet
.subckt vco_cmp VDD VSS inp inn vbn out
.include ../build/xschem/vco_cmp.spice
.ends vco_cmp
.subckt vco_buf VDD VSS inp inn vbn lop lon
.include ../build/xschem/vco_buf.spice
.ends vco_buf
.include ../spice/vco_top.spice
.include ../benches/refs.spice

* ---- Sources -----------------------------------------------------------------
Vdd VDD 0 {vdd}
* iref and the V/R ithr, on from the start
XREF VDD iref ithr bench_refs
* Tuning: Vtune mid-range through 1 kohm; band 0, coarse trim 3 (mid-band at tt).
Vtune vt_s 0 0.6
Rtune vt_s vtune 1k
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}
Rband lo_s band 100
Rt0 hi_s trim0 100
Rt1 hi_s trim1 100
Rt2 lo_s trim2 100
* DAC at code 16 (d4 high), each pin through 100 ohm.
Rd0 lo_s d0 100
Rd1 lo_s d1 100
Rd2 lo_s d2 100
Rd3 lo_s d3 100
Rd4 hi_s d4 100
* Enable: a 100 ps step at 5 ns, through a kit buffer as the radio's logic drives it.
Ven en_s 0 pwl(0 0 5n 0 5.1n {vdd})
XBEN en en_s VDD 0 sg13g2_buf_1

* ---- Device under test and its loads --------------------------------------------
XDUT VDD 0 vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon vco_top
* cmp drives the logic's input (a kit buffer's gate).
XLCMP cmp_l cmp VDD 0 sg13g2_buf_1
* Mixer input: two sg13_lv NMOS gates a side (W 10u L 0.13u) and 20 fF of wire.
XMLP1 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLP2 0 lop 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN1 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMLN2 0 lon 0 0 sg13_lv_nmos w=10u l=0.13u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
XCWP lop 0 cparasitic c=20f
XCWN lon 0 cparasitic c=20f

* Tank thermal noise: the tank's own losses give 9.46 pA/rtHz across outp-outn
* at 1.2 GHz (`signoff sim signoff/vco.toml tank_noise --corner tt`, 2026-12-24),
* drawn every 20 ps (2.5 GHz of bandwidth, twice the carrier):
* sigma = 9.46 pA/rtHz / sqrt(2 x 20 ps) = 1.50 uA. Sized at 27 C; at 125 C the
* noise is some 15 % larger, so the start there is, if anything, estimated late.
Inz xdut.outp xdut.outn dc 0 trrandom(2 20p 0 1.50u 0)

* ---- Analysis -------------------------------------------------------------------
* KLU, and reltol 1e-3 over the header's 1e-4, as the macro's startup bench
.option klu reltol=1e-3
.control
save en xdut.outp xdut.outn
tran 20p 150n 0 20p
* enable at the macro's en pin crossing 0.5 V (mid-swing at every corner supply)
* a failed meas keeps the old value: start both below zero, print only a real time
let t_en = -1
let t_100 = -1
meas tran t_en when v(en)=0.5 rise=1
let vdiff = v(xdut.outp) - v(xdut.outn)
meas tran t_100 when vdiff=0.1 rise=1
if t_en > 0
  if t_100 > t_en
    let t100_ns = (t_100 - t_en)*1e9
    echo "t100_ns = $&t100_ns"
  end
end
.endc
