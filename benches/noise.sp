camber-tune noise: output noise current of the top source at 100 kHz, DAC code 31
* Two copies of the bias chain. Copy A is the whole macro oscillating at code 31:
* a short transient gives the top source's drain voltage in operation. Copy B is
* vco_idac and vco_core with that drain held at that voltage through a 0 V
* sensor; both pairs are cut off (outp = outn = tail = VDD), so the sensor
* carries the top source's current alone. A CCCS copies it into a noiseless
* 1 ohm resistor: v(nout) in V/rtHz reads as A/rtHz. The noise of the DAC,
* fold and vbp diode reaches the output through the mirror, as in operation.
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

* The drawn core and DAC carry Magic's device names, so only the bench's own
* reference resistor is named; the device groups' shares are printed by the
* noise_shares bench on the schematic.
let share_ref_resistor_pa = abs(onoise_rrefb)*1e12
let share_blocks_pa = sqrt(onoise_spectrum^2 - onoise_rrefb^2)*1e12
echo "share_ref_resistor_pa = $&share_ref_resistor_pa"
echo "share_blocks_pa = $&share_blocks_pa"
.endc
