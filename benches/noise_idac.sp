camber-tune noise_idac: output noise current of the top source at 100 kHz, DAC code 31, vco_idac extracted
* The two copies of benches/noise.sp. signoff supplies only vco_idac (drawn and
* extracted), so the other five leaves are read here as schematics, each
* wrapped in its own .subckt as in benches/startup_core.sp.
* The extracted DAC's devices carry Magic's names, so only the shares of the
* schematic devices are printed: the top source, iref's source resistor, and
* the rest, nearly all of it the DAC, its mirror and the reference path.
.subckt vco_tank VDD VSS outp outn vtune band trim0 trim1 trim2
.include ../build/xschem/vco_tank.spice
.ends vco_tank
.subckt vco_core VDD VSS outp outn vbp tail
.include ../build/xschem/vco_core.spice
.ends vco_core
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

Vdd VDD 0 {vdd}
Vlo lo_s 0 0
Vhi hi_s 0 {vdd}

* ---- Copy A: the macro at code 31, band 0, Vtune 0.6 V, trim 3 ------------------
IrefA VDD irefa 20u
RrefA VDD irefa 1meg
IthrA 0 ithra 10u
RthrA ithra 0 1meg
VtuneA vta_s 0 0.6
RtuneA vta_s vtunea 1k
RbandA lo_s banda 100
Rt0A hi_s t0a 100
Rt1A hi_s t1a 100
Rt2A lo_s t2a 100
RenA hi_s ena 100
Rd0A hi_s d0a 100
Rd1A hi_s d1a 100
Rd2A hi_s d2a 100
Rd3A hi_s d3a 100
Rd4A hi_s d4a 100
XA VDD 0 vtunea banda t0a t1a t2a ena d0a d1a d2a d3a d4a cmpa irefa ithra lopa lona vco_top
XCLPA lopa 0 cparasitic c=40f
XCLNA lona 0 cparasitic c=40f
XCLCA cmpa 0 cparasitic c=5f
* start-up kick (copy A only serves for the operating point of the top node)
Ikick xa.outp xa.outn pulse(0 100u 0.2n 0.1n 0.1n 0.2n)

* ---- Copy B: bias chain and top source under .noise -------------------------------
IrefB VDD irefb dc 20u ac 1
RrefB VDD irefb 1meg
RenB hi_s enb 100
Rd0B hi_s d0b 100
Rd1B hi_s d1b 100
Rd2B hi_s d2b 100
Rd3B hi_s d3b 100
Rd4B hi_s d4b 100
* the band pin low: band 0, where the DAC carries its larger current
XIDACB VDD 0 irefb enb d0b d1b d2b d3b d4b vbpb vbnb 0 vco_idac
XCOREB VDD 0 hib hib vbpb hib vco_core
Vhib hib 0 {vdd}
Vsense xcoreb.top tophold 0
Vhold tophold 0 1.0
F1 0 nout Vsense 1
Rout nout 0 1 noisy=0

.control
tran 10p 40n 0 20p
meas tran vtop_v avg v(xa.xcore.top) from=30n to=40n
alter vhold dc = vtop_v
op
let itop_ma = i(vsense)*1e3
echo "itop_ma = $&itop_ma"
* one point at 100 kHz, with each device's share (onoise_<device>, in A/rtHz)
noise v(nout) IrefB lin 1 100k 100k 1
setplot noise1
print all
let in_pa = onoise_spectrum*1e12
echo "in_pa = $&in_pa"

* shares at the output (pA/rtHz)
let top2 = onoise_n.xcoreb.xmt1.nsg13_lv_pmos^2 + onoise_n.xcoreb.xmt2.nsg13_lv_pmos^2
let ref2 = onoise_rrefb^2
let share_top_pa = sqrt(top2)*1e12
let share_iref_pa = sqrt(ref2)*1e12
let share_idac_pa = sqrt(onoise_spectrum^2 - top2 - ref2)*1e12
echo "share_top_pa = $&share_top_pa"
echo "share_iref_pa = $&share_iref_pa"
echo "share_idac_pa = $&share_idac_pa"
.endc
