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

* Routes of the macro level between the drawn tank and DAC and the other
* blocks: vbn 500 um to three blocks, iref 100 um from its pin, vtune 100 um,
* each logic line 50 um from its kit buffer.
.subckt wl_macro_routes VSS iref vbn vtune en band trim0 trim1 trim2 d0 d1 d2 d3 d4
XCI iref VSS cparasitic c=10f
XCN vbn VSS cparasitic c=50f
XCV vtune VSS cparasitic c=10f
XCE en VSS cparasitic c=5f
XCB band VSS cparasitic c=5f
XT0 trim0 VSS cparasitic c=5f
XT1 trim1 VSS cparasitic c=5f
XT2 trim2 VSS cparasitic c=5f
XD0 d0 VSS cparasitic c=5f
XD1 d1 VSS cparasitic c=5f
XD2 d2 VSS cparasitic c=5f
XD3 d3 VSS cparasitic c=5f
XD4 d4 VSS cparasitic c=5f
.ends wl_macro_routes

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
