* camber-tune: estimated wire loads, one subcircuit a block, on its port nets,
* as the kit's cparasitic (scaled by the corner's cap_cpara). Estimates for a
* floorplan of about 300 x 250 um with the tank nets on TopMetal1; an
* instance is removed from vco_top when its block is drawn and extracted.
* Each load is to VSS; numbers are 0.1 fF/um of wire.

* Routes of the macro level outside the drawn core: tank nets about 100 um
* each from the core's pins to the tank and coil, vbp 200 um from the DAC,
* tail 100 um to the coil terminal.
.subckt wl_core_routes VSS outp outn vbp tail
XCP outp VSS cparasitic c=10f
XCN outn VSS cparasitic c=10f
XCB vbp VSS cparasitic c=20f
XCT tail VSS cparasitic c=10f
.ends wl_core_routes

* Tank: its own run along the capacitor array, vtune and the four controls.
.subckt wl_vco_tank VSS outp outn vtune band trim0 trim1 trim2
XCP outp VSS cparasitic c=25f
XCN outn VSS cparasitic c=25f
XCV vtune VSS cparasitic c=10f
XCB band VSS cparasitic c=5f
XC0 trim0 VSS cparasitic c=5f
XC1 trim1 VSS cparasitic c=5f
XC2 trim2 VSS cparasitic c=5f
.ends wl_vco_tank

* DAC: vbn runs to three blocks (500 um), vbp 200 um, logic 50 um each.
.subckt wl_vco_idac VSS iref en d0 d1 d2 d3 d4 vbp vbn
XCI iref VSS cparasitic c=10f
XCE en VSS cparasitic c=5f
XC0 d0 VSS cparasitic c=5f
XC1 d1 VSS cparasitic c=5f
XC2 d2 VSS cparasitic c=5f
XC3 d3 VSS cparasitic c=5f
XC4 d4 VSS cparasitic c=5f
XCB vbp VSS cparasitic c=20f
XCN vbn VSS cparasitic c=50f
.ends wl_vco_idac

* Detector: taps on the tank nets (100 um), short outputs to the comparator.
.subckt wl_vco_pkdet VSS outp outn ithr vdet vthr
XCP outp VSS cparasitic c=10f
XCN outn VSS cparasitic c=10f
XCI ithr VSS cparasitic c=10f
XCD vdet VSS cparasitic c=5f
XCT vthr VSS cparasitic c=5f
.ends wl_vco_pkdet

* Comparator: output to the kit inverter.
.subckt wl_vco_cmp VSS out
XCO out VSS cparasitic c=5f
.ends wl_vco_cmp

* Buffer: taps on the tank nets (100 um); the 20 fF a side to the mixer is
* the bench's load.
.subckt wl_vco_buf VSS inp inn lop lon
XCP inp VSS cparasitic c=10f
XCN inn VSS cparasitic c=10f
XLP lop VSS cparasitic c=10f
XLN lon VSS cparasitic c=10f
.ends wl_vco_buf
