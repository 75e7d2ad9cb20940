camber-tune noise_shares: the top source's output noise at 100 kHz, code 31, with each device group's share
* Two copies of the bias chain. Copy A is the whole macro oscillating at code 31:
* a short transient gives the top source's drain voltage in operation. Copy B is
* vco_idac and vco_core with that drain held at that voltage through a 0 V
* sensor; both pairs are cut off (outp = outn = tail = VDD), so the sensor
* carries the top source's current alone. A CCCS copies it into a noiseless
* 1 ohm resistor: v(nout) in V/rtHz reads as A/rtHz. The noise of the DAC,
* fold and vbp diode reaches the output through the mirror, as in operation.
* Run on the schematic (signoff sim --schematic), whose device names the
* shares use. Each device group's share is printed after the total: top source, vbp
* diode, fold, DAC (units, their rppd and switches) and the reference path
* (iref's source resistor, the 20 uA leg and the bias filter).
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

* shares at the output by device group (pA/rtHz), root sum square within each
let diode2 = onoise_n.xidacb.xmvp1.nsg13_lv_pmos^2 + onoise_n.xidacb.xmvp2.nsg13_lv_pmos^2
let fold2 = onoise_n.xidacb.xmf1.nsg13_lv_nmos^2 + onoise_n.xidacb.xmf2.nsg13_lv_nmos^2
let unit2 = onoise_n.xidacb.xmub.nsg13_lv_pmos^2 + onoise_n.xidacb.xmu0.nsg13_lv_pmos^2 + onoise_n.xidacb.xmu1.nsg13_lv_pmos^2 + onoise_n.xidacb.xmu2.nsg13_lv_pmos^2 + onoise_n.xidacb.xmu3.nsg13_lv_pmos^2 + onoise_n.xidacb.xmu4.nsg13_lv_pmos^2
let res2 = onoise_n.xidacb.xrub.nr1^2 + onoise_n.xidacb.xru0.nr1^2 + onoise_n.xidacb.xru1.nr1^2 + onoise_n.xidacb.xru2.nr1^2 + onoise_n.xidacb.xru3.nr1^2 + onoise_n.xidacb.xru4.nr1^2
let switch2 = onoise_n.xidacb.xmsb.nsg13_lv_pmos^2 + onoise_n.xidacb.xms0.nsg13_lv_pmos^2 + onoise_n.xidacb.xms1.nsg13_lv_pmos^2 + onoise_n.xidacb.xms2.nsg13_lv_pmos^2 + onoise_n.xidacb.xms3.nsg13_lv_pmos^2 + onoise_n.xidacb.xms4.nsg13_lv_pmos^2 + onoise_n.xidacb.xmdb.nsg13_lv_nmos^2 + onoise_n.xidacb.xmd0.nsg13_lv_nmos^2 + onoise_n.xidacb.xmd1.nsg13_lv_nmos^2 + onoise_n.xidacb.xmd2.nsg13_lv_nmos^2 + onoise_n.xidacb.xmd3.nsg13_lv_nmos^2 + onoise_n.xidacb.xmd4.nsg13_lv_nmos^2
let leg2 = onoise_rrefb^2 + onoise_n.xidacb.xmref.nsg13_lv_nmos^2 + onoise_n.xidacb.xmbs.nsg13_lv_nmos^2 + onoise_n.xidacb.xmbq.nsg13_lv_pmos^2 + onoise_n.xidacb.xmbr.nsg13_lv_pmos^2 + onoise_n.xidacb.xmbt.nsg13_lv_nmos^2 + onoise_n.xidacb.xmbu.nsg13_lv_nmos^2 + onoise_n.xidacb.xmbp.nsg13_lv_pmos^2 + onoise_n.xidacb.xmsr.nsg13_lv_pmos^2 + onoise_n.xidacb.xrbp1.nr1^2 + onoise_n.xidacb.xrbp2.nr1^2 + onoise_n.xidacb.xrbp3.nr1^2
let filter2 = onoise_n.xidacb.xrf1.nr1^2
* the core's share is the rest: its device names differ once it is extracted
let idac2 = diode2 + fold2 + unit2 + res2 + switch2 + leg2 + filter2
let share_top_pa = sqrt(onoise_spectrum^2 - idac2)*1e12
let share_vbp_diode_pa = sqrt(diode2)*1e12
let share_fold_pa = sqrt(fold2)*1e12
let share_dac_pa = sqrt(unit2 + res2 + switch2)*1e12
let share_dac_mos_pa = sqrt(unit2)*1e12
let share_dac_rppd_pa = sqrt(res2)*1e12
let share_dac_switch_pa = sqrt(switch2)*1e12
let share_ref_pa = sqrt(leg2 + filter2)*1e12
let share_ref_filter_pa = sqrt(filter2)*1e12
echo "share_top_pa = $&share_top_pa"
echo "share_vbp_diode_pa = $&share_vbp_diode_pa"
echo "share_fold_pa = $&share_fold_pa"
echo "share_dac_pa = $&share_dac_pa"
echo "share_dac_mos_pa = $&share_dac_mos_pa"
echo "share_dac_rppd_pa = $&share_dac_rppd_pa"
echo "share_dac_switch_pa = $&share_dac_switch_pa"
echo "share_ref_pa = $&share_ref_pa"
echo "share_ref_filter_pa = $&share_ref_filter_pa"
.endc
