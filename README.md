# camber-tune

camber-tune is a 1.2 GHz two-band LC VCO hard macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -40 to 125 C): the local oscillator of a
direct-conversion radio. A complementary cross-coupled core, fed from the top
by a PMOS current source, with a cap_cmim filter capacitor on the PMOS pair's
common source and a 1 nH tail coil resonated at twice the carrier, drives a
3.26 nH tank tuned by three slices of MOS varactors a side, each AC-coupled
to the tank and biased apart from a resistor ladder so that Kvco stays flat
over Vtune, a band capacitor and a three-bit coarse trim. At start-up a successive-approximation search sets a
five-bit current DAC so that the tank swings 400 to 600 mV peak differential,
read by an on-chip peak detector and comparator; a CML buffer delivers the LO
to the mixer. The design follows the low-power complementary LC VCO of
Sankararaju and Dharmar, "Design of low power CMOS LC VCO for direct
conversion transceiver" (Turkish Journal of Electrical Engineering and
Computer Sciences 24(4), 2016), Sections 2.1 to 2.3.

The core, the tank and the DAC are drawn in Magic and every bench simulates
them extracted (C only); the detector, comparator and buffer are schematics
with junction areas and estimated wire loads, and the search is
SystemVerilog in ngspice's d_cosim. A real-number SystemVerilog model
(`model/vco_model.sv`) gives frequency and amplitude from block runs, and
the search has its own Verilator bench around that model, an Icarus reset
test and a routed layout from the kit's stock OpenROAD flow. The datasheet
is `docs/datasheet.md`. What is still open is listed in `signoff/pending`,
which CI prints.

## Block diagram

```
  iref ──► vco_idac ──vbp──► vco_core ◄── VDD               en, d[4:0] ─► vco_top
 (bench)   5-bit DAC, fold   top PMOS source (1:1 with the  ▲  (kit buffers)
  (drawn)  vbp diode, en     vbp diode) + filter C (drawn)  │
           ──vbn──► (bias)   PMOS pair ═╗                    │ d[4:0], done, sat
                                        ║ outp/outn ══ coil 3.26 nH (lumped, Q 7.7)
  vtune, band, trim[2:0] ──► vco_tank ══╣                  sar_cal (SV, d_cosim)
                             varactor slices (AC-coupled),  ▲ en (synchronised), start
                             trim cap_cmim (drawn)          │
                             NMOS pair ═╝──tail── coil 1 nH ∥ cap_cmim (2f0)
                                        ║                   │ cmp (kit inverter)
  ithr ──► vco_pkdet: AC-coupled followers ──vdet─┐          │
 (bench)   replica + ithr·R_T (bias from iref) ─vthr─┴─► vco_cmp (two-stage OTA) ─┘
                                        ║
                             vco_buf (CML, AC-coupled) ══ lop/lon ══► mixer input (bench load)
```

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| iref | 20 uA into the iref pin, on whenever VDD is (the benches give it 1 Mohm of source resistance) |
| ithr | of the V/R kind: 0.5 V across an rppd 0.5 um wide (R_T's width), 96 um long, copied into the pin (benches/refs.spice) |
| iref before the first enable | at least 2 ms: the DAC's bias filter brings the top current to 1 % of its final value 1.08 ms after iref starts at tt, 1.17 ms at ss_hot, 1.72 ms at ss_cold, 0.84 ms at ff_cold (`S idac_step --corner C`, extracted DAC) |
| standby (en low) | the DAC's bias legs draw 48.9 uA at tt (`S idac_dc --corner tt`), so that its filter stays charged; the detector draws about 70 uA (`S pkdet_level --corner tt`: 71.5 uA), since it is biased from iref's diode and its threshold is then settled before the search; the tank's common-mode hold draws about 170 uA (10 kohm from each side to VDD, the tank held at 0.345 V at tt), so that the varactors' coupled nodes see no large step at enable |
| clk | 20 MHz; the code is held at 16 for six cycles (300 ns) after en, then a trial takes three cycles (150 ns) |
| calibration | starts on each rise of en (or a start pulse); done rises 1040 ns after en |

## Results

Every figure below is from the clean-clone CI run of 2026-12-26 (`bash
.ci/run`, commit 7f4153c), where vco_core, vco_tank and vco_idac are drawn
and simulated extracted (C only) and vco_pkdet, vco_cmp and vco_buf are
schematics with junction areas and estimated wire loads. Limits are the
specification's (`signoff/vco.limits.toml`, an exact copy of the locked
file). `S` stands for `signoff sim signoff/vco.toml` and C for each corner
named; the same figures come from that command run alone. The margin is to
the nearer limit at the worst corner. The datasheet (`docs/datasheet.md`)
gives the same figures with their conditions. In that run
`signoff run signoff/vco.toml` ended SIGNOFF PASS: every row of the
specification and every row of the project's own is met. The three drawn
blocks' configurations each ended SIGNOFF PASS.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | margin | kind | run |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | LO swing at the mixer input after calibration (mV) | >= 300 | 443.4 | | | | +143.4 | extracted core, tank, DAC | `S cal --corner tt --samples 0` |
| function | the same at every corner (mV) | >= 300 | 443.4 | 469.3 | 464.5 | 415.1 | +115.1 | extracted core, tank, DAC | `S cal --corner C --samples 0` |
| cal_amp | tank amplitude after calibration (mV), final code | 400 to 600 | 520.7 (14) | 518.5 (24) | 496.7 (25) | 526.7 (6) | +73.3 | extracted core, tank, DAC | `S cal --corner C --samples 0` |
| cal_amp_mismatch | the same, 20 fixed-seed mismatch samples at tt (mV) | 400 to 600 | 501.6 to 528.6 | | | | +71.4 | extracted core, tank, DAC | `S cal --corner tt --samples 20` |
| power | supply power at the calibrated code (mW) | <= 9 | 8.40 | | | | +0.60 | extracted core, tank, DAC | `S cal --corner tt --samples 0` |
| startup | enable to 100 mV differential, code 16 (ns) | <= 100 | 46.6 | 64.0 | 74.6 | 34.4 | +25.4 | extracted core, tank, DAC | `S startup --corner C` |
| noise | top source output noise at 100 kHz, code 31 (pA/rtHz) | <= 80 | 59.8 | 55.6 | 50.5 | 63.0 | +17.0 | extracted core, tank, DAC | `S noise --corner C` |
| noise, worst crossing | the same with fast devices at 1.32 V and 125 C (best-case passives), the worst of the twelve pairings of 1.08 and 1.32 V with -40 and 125 C (row noise_hot_1v32) | <= 80 | | | | 74.70 | +5.30 | extracted core, tank, DAC | `S noise --corner ff_cold --at vdd=1.32 --at temp=125` |
| band0_low | lowest band-0 frequency, Vtune 0.1-1.1 V (GHz) | <= 1.13 | 1.1050 | 1.1061 | 1.0989 | 1.0984 | +0.0239 | extracted core, tank, DAC | `S tune --corner C` |
| band0_high | highest band-0 frequency (GHz) | >= 1.20 | 1.2287 | 1.2231 | 1.2342 | 1.2216 | +0.0216 | extracted core, tank, DAC | `S tune --corner C` |
| band1_low | lowest band-1 frequency (GHz) | <= 1.19 | 1.1597 | 1.1649 | 1.1567 | 1.1570 | +0.0251 | extracted core, tank, DAC | `S tune --corner C` |
| band1_high | highest band-1 frequency (GHz) | >= 1.27 | 1.2981 | 1.2962 | 1.3082 | 1.2972 | +0.0262 | extracted core, tank, DAC | `S tune --corner C` |
| model_freq | largest frequency error of the model against the extracted VCO, both bands, five Vtune points each (%) | <= 1 | 0.62 | 0.48 | 0.58 | 0.69 | +0.31 | model against extracted core, tank, DAC | `S model --corner C` |
| phase_noise (stretch) | Leeson estimate at 1 MHz at the 500 mV code, with the tuning-node term (dBc/Hz) | <= -120 | -122.92 | -121.65 | -125.11 | -123.52 | +1.65 | estimate from extracted tank Q, swing and .noise | `S leeson --corner C` |
| sar_bench | failures of the logic's Verilator bench around the model (53 cases) | 0 | 0 | | | | met | RTL and model at tt | `S sar_tb` |
| sar_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | | met | RTL | `S sar_reset` |
| sar_setup | worst setup slack, routed, slow and fast Liberty, 5 % derate (ns) | >= 0 | 8.683 | | | | +8.683 | routed layout | `S sar_flow` |
| sar_hold | worst hold slack, as above (ns) | >= 0 | 0.136 | | | | +0.136 | routed layout | `S sar_flow` |
| sar_route | routing and antenna violations | 0 | 0 | | | | met | routed layout | `S sar_flow` |

The tune bench holds, for each band and corner, the DAC code that gives 600
mV (band 0 at 22, 31, 31, 12 and band 1 at 21, 31, 31, 12 at tt, ss_hot,
ss_cold, ff_cold), which bounds the calibrated code's coverage from below.
The trim codes chosen: band 0 at 2, 0, 1, 5 and band 1 at 2, 0, 1, 4. These
static runs start from the operating point with en high and see the
varactors' AC-coupled nodes about 66 mV under their bias, which the 2 Mohm
bias restores only after some 15 us. The settled curve sits about 12.6 MHz
higher at band 0's low end at tt (a run by hand with the nodes held at their
taps), so the least low-edge margin, 23.9 MHz at ss_hot, is about 11 MHz once
settled. No bench measures the settled curve yet (signoff/pending). The same
start moves the detector: the band-end runs read vdet - vthr at 100 ns while
vb and vthr are still recovering, so the DAC's margins below carry an error of
a few mV (6.3 to 6.6 mV on the trips at ff_cold in a run by hand with vb and
vthr held through the start; signoff/pending, tune-detector-settled).

The project's own rows, from the same run:

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | margin |
|---|---|---|---|---|---|---|---|
| kvco_ratio | largest over smallest Kvco of the four quarters of Vtune, code 16, the worse band | <= 4 | 1.30 | 1.74 | 1.15 | 1.18 | +2.26 |
| cal_centred | calibrated amplitude (mV) | 460 to 540 | 520.7 | 518.5 | 496.7 | 526.7 | +13.3 |
| cal_centred_mismatch | the same, 20 samples at tt (mV) | 460 to 540 | 501.6 to 528.6 | | | | +11.4 |
| dac_top_margin_mv | code 31 over the trip at each band's lowest specified frequency (mV) | >= 30 | 150.1 | 59.4 | 48.6 | 229.6 | +18.6 |
| dac_bottom_margin_mv | trip over code 0 at each band's highest specified frequency (mV) | >= 30 | 141.6 | 210.0 | 224.3 | 62.7 | +32.7 |
| dac_lsb | one DAC code's swing step at the band ends (mV) | <= 17 | 14.20 | 13.14 | 13.20 | 14.89 | +2.11 |
| power_band_edge | power at band 0's 1.13 GHz, Vtune 0.9494 V, trim 2, tt (mW) | <= 9 | 8.73 | | | | +0.27 |
| cal_amp_band_edge | calibrated amplitude there (mV) | 400 to 600 | 510.0 | | | | +90.0 |
| tune_node_noise | FM term of the noisiest varactor control node (dBc/Hz) | <= -126 | -134.09 | -132.00 | -137.46 | -134.76 | +6.00 |
| loop_settle | DAC step to a settled cmp (ns) | <= 90 | 14.5 | 66.1 | 30.8 | 11.2 | +23.9 |
| loop_crossed | steps that moved cmp within 200 ns | >= 1 | 1 | 2 | 2 | 1 | met |
| cal_settled | cmp at the end of the search | 0 | 0 | 0 | 0 | 0 | met |
| cal_settled_mismatch | the same, 20 samples at tt | 0 | 0 in every sample | | | | met |
| cal_bracketed | 0 at the final code, 1 at the next | 1 | 1 | 1 | 1 | 1 | met |
| varactor_swing | tank C swing over Vtune at 600 mV (pF) | >= 1.05 | 1.168 | 1.157 | 1.281 | 1.132 | +0.082 |
| case_enable_after_reset_code, _done | search after reset, then en (logic in d_cosim) | 20, 1 | 20, 1 | | | | met |
| noise_hot_1v32 | top source noise at 100 kHz, code 31, at 1.32 V and 125 C; fast devices with best-case passives (pA/rtHz) | <= 80 | 66.45 | | | 74.70 | +5.30 |

The Leeson bench finds the code that gives 500 mV (12, 22, 25, 3) and prints
the carrier's push for one DAC step there: 319, 224, 97 and 425 kHz, from
the varactors' AM-to-FM conversion, against the plan's aim of 100 kHz
(signoff/pending). At band 0's lowest specified frequency the cal bench runs
at 1.1297 GHz and the search ends at code 16; the power there, 8.73 mW, is
0.23 mW over the plan's aim of 8.5. The budget at that point, from one static
run (`S power_budget --corner tt --at vtune=0.9494 --at trim_code=2 --at
code=16`): the DAC's chain 5.01 mW, the core 2.51, the buffer 1.01, the
tank's common-mode hold 0.20, the detector 0.09, the comparator 0.07 and the
kit's buffers under 0.01, 8.89 mW in all, at 509 mV of swing. The static
run reads 0.16 mW more than the cal run after its search; the difference
was not traced.

The band pin also scales the DAC: band 1 runs it at 0.90 of band 0's
current (band_ratio 0.902, 0.908, 0.903 and 0.900 at tt, ss_hot, ss_cold and
ff_cold), since band 1's tank gives more swing for the same current. After
a band change the bias filter brings the top current to 1 % of its new value
in 0.55, 0.59, 0.86 and 0.44 ms (`S idac_step --corner C`, copy E, in the
design review's runs of the same CI), so a search should start at least 1 ms
after a band change.

Each drawn block's own configuration (`signoff run signoff/BLOCK.toml`):
zero DRC errors in the kit's deck, an LVS match, and its row on the
extracted block:

| block | area (um2) | wiring (fF) | its row, extracted | tt | ss_hot | ss_cold | ff_cold | latch-up tie margin (um) | wide-metal margin (um) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| vco_core | 41115 | 4220 | startup (ns, <= 100) | 43.8 | 59.3 | 67.0 | 32.5 | 13.12 | 0.26 | SIGNOFF PASS |
| vco_tank | 62557 | 2306 | startup (ns, <= 100) | 42.1 | 58.3 | 63.4 | 31.7 | 11.37 | 0.06 | SIGNOFF PASS |
| vco_idac | 496064 | 10772 | noise (pA/rtHz, <= 80) | 59.8 | 55.6 | 50.8 | 63.0 | 9.07 | 0.15 | SIGNOFF PASS |

In each block's own startup or noise bench the other blocks are
schematics. The tank grew from 20102 um2 with its coupling capacitors (4.1
to 6.9 pF a side for each slice) and gate resistors. The DAC's layout is
still a first cut: its bounding box holds much empty space beside the
device rows. Its row of units now holds 57 places (24 base units and the
bits' 31 in mirrored pairs about bit 0, a dummy at each end), and the
replica's sink is 14 fingers with the two band-0 fingers between its halves.
The bias filter's 28 cmim units of 70 um (206 pF) stand in a grid of six by
five, and the fold's units of twelve 10u/6u fingers set the block's width.
The planted layout faults (a substrate tie moved out of reach
in the core and in the tank) are caught by the project's latch-up script
(rows lu_tie). In signoff/vco.toml, the planted circuit faults are the
detector's hold capacitor ten times too large (caught by loop_settle: 144.4
ns at ss_cold, and cmp does not settle in the window at tt, where the clean
macro settles within 66.1 ns at every corner),
one half of the tank coil typed 1.36 nH for 1.63 nH (caught by model_freq,
since the model takes the coil as specified), and varactor slice 1's bias
resistors tied to VDD in place of VSS, in the schematic and the layout
alike (caught by varactor_swing: 0.52 to 0.57 pF); the logic fault is the
comparator's sense inverted in the search (caught by sar_bench).

Run times. The whole of CI (`bash .ci/run` in a clean clone, with an empty
HOME, 8 cores, nothing else running) took 3412 s (57 minutes) at 7f4153c,
over the 30 minutes asked (signoff/pending, ci-time). The macro's benches
took 2446 s and its planted faults 795 s; the drawn blocks' configurations
and the design review's benches ran beside the faults. The longest bench is
tune, 758 to 825 s a corner. A second clean-clone run at fa35fcb, after
commits that changed only documents and pictures, gave the same figures in
2989 s (50 minutes). The log of `make test` ends with each bench run's time.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind:

- `make sim`: the whole circuit calibrating at typical; prints the amplitude
  (amp_mv), frequency (f_ghz), LO swing (lo_mv), power (p_mw), the final code,
  sat, cmp_end and vthr_minus_vdet_mv, and a line for each clock edge of the
  search (code, cmp and vthr - vdet).
- `make test`: what CI runs: the extractors' and layout script's tests
  (`tclsh tests/all.tcl`), then the whole sign-off of the macro. Once the
  macro's run reaches its planted faults, which use two simulations each,
  the drawn blocks' configurations and the design review's own benches
  (`make review`) start beside them at a lower priority. The log ends with
  each bench run's time.

`make netlists` writes the six leaves' netlists from xschem into
build/xschem; `make layout` draws the three blocks into build/layout;
`make extracted` extracts them and merges their parallel fingers, parallel
resistors and the interior segments of resistor chains into build/extracted; `make cosim` builds the search for d_cosim with
`ngspice vlnggen`. `make crossings` runs the crossings once, outside CI
(docs/crossings.md).

`make logic` runs the search's Verilator bench and Icarus reset test, and
`make flow` its OpenROAD flow (about 75 s). `make model-params` writes the
model's parameters at tt from the model bench's block runs into
`model/params_tt.txt`, which the logic's bench reads, and `make model-records`
makes the model's records that the datasheet quotes. `make datasheet` draws
the datasheet's curves from the run folders of the last `make test`, and
`make layout-png` the layout pictures; both need gnuplot (Debian's
gnuplot-nox), which CI does not install since it draws nothing.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). `signoff run signoff/vco.toml` runs every bench at every
corner and the mismatch samples and holds each figure to the specification;
`signoff run signoff/vco_core.toml` (and vco_tank, vco_idac) checks a drawn
block's DRC, LVS and its own row on the extracted block. The last line of a
run is its verdict: only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list; it
is not a sign-off.

## Files

- `xschem/`: the six leaf blocks, one a file, drawn by hand, except
  `vco_idac.sch`, which `xschem/gen/idac.tcl` types out (its title says so).
- `layout/`: one Magic script a drawn block (`vco_core.tcl`, `vco_tank.tcl`,
  `vco_idac.tcl`), `layout.mk`, `extract.toml` (the extraction run),
  `merge_fingers.tcl` (the merge of parallel devices and resistor chains,
  tested by `tests/merge.test`), and `rules.py`, the KLayout script that measures the
  latch-up tie distance (LU.a, LU.b) and the wide-metal spaces.
- `spice/`: hand-written levels above: `vco_top.spice` (the macro),
  `coils.spice`, `wireloads.spice`, `sar_cal_dig.spice` (the d_cosim bridges).
- `rtl/`: `sar_cal.sv` (the search) and `sar_cosim.sv` (its d_cosim wrapper).
- `model/`: `vco_model.sv`, the real-number model, and `params_tt.txt`, its
  parameters at tt, generated by the model bench (`make model-params`). The
  committed file was written by the bench at commit 26fdd2d, with the
  AC-coupled varactor slices, the DAC's base of 24 units and its current
  per code in each band. It predates the noise change at 1.32 V and 125 C,
  which moved the DAC's current at codes 0 and 31 by under 1 % at tt
  (`S idac_dc --corner tt --schematic`, before and after).
- `flow/`: the OpenROAD flow of sar_cal (`config.mk`, `constraint.sdc`, the
  kit's track, routing and fill settings) and `sar_flow.tcl`, which runs it
  and times the routed block at the slow and fast corners.
- `benches/`: plain ngspice decks, the Tcl command benches (the trim search
  and band-end runs `tune.tcl`, `model.tcl`, `leeson.tcl`, the block-by-block
  supply current `power_budget.tcl`, all on `command.tcl`, the shared
  environment check, failure test and deck runner tested by
  `tests/command.test`; and `sar_tb.tcl` and `sar_reset.tcl`, which build the
  logic's bench and reset test), the bracket bench's own d_cosim wrapper, and
  `refs.spice` (the bench references).
- `extract/`: `freq.tcl` and `amp.tcl`, the frequency and amplitude
  extractors, tested by `tests/extract.test`, and `fund.tcl`, a driven
  waveform's fundamental and mean, tested by `tests/fund.test`.
- `signoff/`: `vco.toml` (the macro's configuration, with the project's own
  rows and planted faults), `vco_first.toml` (the one own row whose bench
  runs longest, included ahead of the others so that signoff starts its
  bench before theirs),
  `vco_benches.toml` (cells and benches, shared
  with `crossings.toml`), `vco_core.toml`, `vco_tank.toml`, `vco_idac.toml`
  (the drawn blocks), the locked limits (`*.limits.toml`, exact copies), and
  `pending` (open items).
- `tests/`: the Tcl tests, the d_cosim smoke deck, the logic's Verilator
  bench `sar_tb.sv` and Icarus reset test `sar_reset.sv`, and `faults/`, the
  planted faults' patches.
- `docs/`: `datasheet.md`, `review.md` (each design-review finding, its test
  and status), `failures.md` (design failures met, cause and fix),
  `crossings.md`, the datasheet's PNGs, and `plots/`, the scripts that draw
  them (gnuplot, and KLayout for the layouts).
