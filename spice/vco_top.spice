* camber-tune: vco_top, the hard macro (hand-written). Six leaf blocks (xschem
* schematics), both lumped coils, estimated wire loads, and kit cells at every
* digital pin, so that each analog pin sees a real gate's edge and load.
* Ports: supplies; tuning (vtune, band, trim0-2); enable and DAC code from the
* calibration logic; cmp to it; bench references iref (20 uA into the pin)
* and ithr (10 uA); the LO to the mixer input.
.include coils.spice
.include wireloads.spice

.subckt vco_top VDD VSS vtune band trim0 trim1 trim2 en d0 d1 d2 d3 d4 cmp iref ithr lop lon
* Logic in: one sg13g2_buf_1 per pin (X A VDD VSS)
XBBAND band_i band VDD VSS sg13g2_buf_1
XBT0 trim0_i trim0 VDD VSS sg13g2_buf_1
XBT1 trim1_i trim1 VDD VSS sg13g2_buf_1
XBT2 trim2_i trim2 VDD VSS sg13g2_buf_1
XBEN en_i en VDD VSS sg13g2_buf_1
XBD0 d0_i d0 VDD VSS sg13g2_buf_1
XBD1 d1_i d1 VDD VSS sg13g2_buf_1
XBD2 d2_i d2 VDD VSS sg13g2_buf_1
XBD3 d3_i d3 VDD VSS sg13g2_buf_1
XBD4 d4_i d4 VDD VSS sg13g2_buf_1
* Logic out: the comparator's decision through a kit inverter (Y A VDD VSS):
* cmpo falls when the amplitude exceeds the threshold, so cmp = 1 then.
XICMP cmp cmpo VDD VSS sg13g2_inv_1

* Bias and DAC; the oscillator; its tank
XIDAC VDD VSS iref en_i d0_i d1_i d2_i d3_i d4_i vbp vbn band_i vco_idac
XCORE VDD VSS outp outn vbp tail vco_core
XTANK VDD VSS outp outn vtune band_i trim0_i trim1_i trim2_i vco_tank
XLT outp outn coil_tank
XLTAIL tail VSS coil_tail

* Amplitude detector and comparator (inp = threshold, inn = detected level).
* The detector is biased from the iref diode itself, which stays on while en
* is low, so that its threshold has settled when a search starts (from vbn,
* which en switches, it took some 500 ns at ss_hot). It draws about 70 uA in
* standby for this.
XPK VDD VSS outp outn iref ithr vdet vthr vco_pkdet
XCMP VDD VSS vthr vdet vbn cmpo vco_cmp

* LO buffer to the mixer input
XBUF VDD VSS outp outn vbn lop lon vco_buf

* Estimated wire loads of the blocks not drawn yet, and the routes between
* the drawn core, tank and DAC and the other blocks
XWROUTE VSS outp outn vbp tail wl_core_routes
XWMACRO VSS iref vbn vtune en_i band_i trim0_i trim1_i trim2_i d0_i d1_i d2_i d3_i d4_i wl_macro_routes
XWPK VSS outp outn ithr vdet vthr wl_vco_pkdet
XWCMP VSS cmpo wl_vco_cmp
XWBUF VSS outp outn lop lon wl_vco_buf
.ends vco_top
