# camber-tune

camber-tune is a 1.2 GHz two-band LC VCO hard macro on IHP SG13G2 (sg13_lv
devices, 1.08 to 1.32 V, -40 to 125 C): the local oscillator of a
direct-conversion radio. A complementary cross-coupled core, fed from the top
by a PMOS current source, with a cap_cmim filter capacitor on the PMOS pair's
common source and a 1 nH tail coil resonated at twice the carrier, drives a
3.26 nH tank tuned by inversion-mode PMOS varactors, a band capacitor and a
three-bit coarse trim. At start-up a successive-approximation search sets a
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
                             PMOS varactors, band and       ▲ en (synchronised), start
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
| iref before the first enable | at least 2 ms: the DAC's bias filter brings the top current to 1 % of its final value 0.54 ms after iref starts at tt, 0.58 ms at ss_hot, 0.86 ms at ss_cold, 0.42 ms at ff_cold (`S idac_step --corner C`, extracted DAC) |
| standby (en low) | the DAC's bias legs draw 50.6 uA at tt (`S idac_dc --corner tt`), so that its filter stays charged; the detector draws about 70 uA (`S pkdet_level --corner tt`: 71.5 uA), since it is biased from iref's diode and its threshold is then settled before the search |
| clk | 20 MHz; the code is held at 16 for six cycles (300 ns) after en, then a trial takes three cycles (150 ns) |
| calibration | starts on each rise of en (or a start pulse); done rises 1040 ns after en |

## Results

Every figure below is from one clean-clone CI run of 2026-12-25 (`bash
.ci/run`, commit 00b173a), where vco_core, vco_tank and vco_idac are drawn
and simulated extracted (C only) and vco_pkdet, vco_cmp and vco_buf are
schematics with junction areas and estimated wire loads. Limits are the
specification's (`signoff/vco.limits.toml`, an exact copy of the locked
file). `S` stands for `signoff sim signoff/vco.toml` and C for each corner
named; the same figures come from that command run alone. The margin is to
the nearer limit at the worst corner. The datasheet (`docs/datasheet.md`)
gives the same figures with their conditions. In that run
`signoff run signoff/vco.toml` and the three drawn blocks' configurations
each ended SIGNOFF PASS, and signoff/pending holds no open item.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | margin | kind | run |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | LO swing at the mixer input after calibration (mV) | >= 300 | 499.5 | | | | +199.5 | extracted core, tank, DAC | `S cal --corner tt --samples 0` |
| function | the same at every corner (mV) | >= 300 | 499.5 | 508.0 | 527.6 | 469.5 | +169.5 | extracted core, tank, DAC | `S cal --corner C --samples 0` |
| cal_amp | tank amplitude after calibration (mV), final code | 400 to 600 | 467.2 (14) | 458.0 (22) | 441.3 (22) | 458.8 (7) | +41.3 | extracted core, tank, DAC | `S cal --corner C --samples 0` |
| cal_amp_mismatch | the same, 20 fixed-seed mismatch samples at tt (mV) | 400 to 600 | 437.5 to 470.9 | | | | +37.5 | extracted core, tank, DAC | `S cal --corner tt --samples 20` |
| power | supply power at the calibrated code (mW) | <= 9 | 7.97 | | | | +1.03 | extracted core, tank, DAC | `S cal --corner tt --samples 0` |
| startup | enable to 100 mV differential, code 16 (ns) | <= 100 | 46.0 | 61.1 | 71.1 | 34.5 | +28.9 | extracted core, tank, DAC | `S startup --corner C` |
| noise | top source output noise at 100 kHz, code 31 (pA/rtHz) | <= 80 | 69.9 | 61.6 | 58.1 | 76.4 | +3.6 | extracted core, tank, DAC | `S noise --corner C` |
| band0_low | lowest band-0 frequency, Vtune 0.1-1.1 V (GHz) | <= 1.13 | 1.0993 | 1.1039 | 1.1141 | 1.0952 | +0.0159 | extracted core, tank, DAC | `S tune --corner C` |
| band0_high | highest band-0 frequency (GHz) | >= 1.20 | 1.2271 | 1.2194 | 1.2128 | 1.2372 | +0.0128 | extracted core, tank, DAC | `S tune --corner C` |
| band1_low | lowest band-1 frequency (GHz) | <= 1.19 | 1.1535 | 1.1641 | 1.1738 | 1.1533 | +0.0162 | extracted core, tank, DAC | `S tune --corner C` |
| band1_high | highest band-1 frequency (GHz) | >= 1.27 | 1.2971 | 1.2918 | 1.2854 | 1.3177 | +0.0154 | extracted core, tank, DAC | `S tune --corner C` |
| model_freq | largest frequency error of the model against the extracted VCO, both bands, five Vtune points each (%) | <= 1 | 0.61 | 0.77 | 0.44 | 0.77 | +0.23 | model against extracted core, tank, DAC | `S model --corner C` |
| phase_noise (stretch) | Leeson estimate at 1 MHz, code 16 (dBc/Hz) | <= -120 | -123.9 | -120.95 | -123.1 | -125.7 | +0.95 | estimate from extracted tank Q, swing and .noise | `S leeson --corner C` |
| sar_bench | failures of the logic's Verilator bench around the model (53 cases) | 0 | 0 | | | | met | RTL and model at tt | `S sar_tb` |
| sar_reset | outputs unknown after reset (Icarus) | 0 | 0 | | | | met | RTL | `S sar_reset` |
| sar_setup | worst setup slack, routed, slow and fast Liberty, 5 % derate (ns) | >= 0 | 8.683 | | | | +8.683 | routed layout | `S sar_flow` |
| sar_hold | worst hold slack, as above (ns) | >= 0 | 0.136 | | | | +0.136 | routed layout | `S sar_flow` |
| sar_route | routing and antenna violations | 0 | 0 | | | | met | routed layout | `S sar_flow` |

The tune bench holds, for each band and corner, the DAC code that gives 600
mV (band 0 at 24, 31, 31, 16 and band 1 at 19, 28, 27, 12 at tt, ss_hot,
ss_cold, ff_cold), which bounds the calibrated code's coverage from below.
Once at tt against the searched code (14): `TUNE_CODE=14 S tune --corner tt`
gave 32.7 / 31.3 MHz of margin in band 0 and 38.0 / 30.9 in band 1 (run of
2026-12-25 at b9958f6), against 30.7 / 27.1 and 36.5 / 27.1 at the 600 mV
codes in the CI run. The trim codes chosen: band 0 at 2, 0, 1, 4 and band 1
at 2, 0, 1, 3.

The project's own rows, from the same run:

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | margin |
|---|---|---|---|---|---|---|---|
| loop_settle | DAC step to a settled cmp (ns) | <= 90 | 14.2 | 56.7 | 61.1 | 50.0 | +28.9 |
| loop_crossed | steps that moved cmp within 200 ns | >= 1 | 1 | 2 | 2 | 1 | met |
| cal_settled | cmp at the end of the search | 0 | 0 | 0 | 0 | 0 | met |
| cal_settled_mismatch | the same, 20 samples at tt | 0 | 0 in every sample | | | | met |
| cal_bracketed | 0 at the final code, 1 at the next | 1 | 1 | 1 | 1 | 1 | met |
| varactor_swing | tank C swing over Vtune at 600 mV (pF) | >= 1.05 | 1.161 | 1.087 | 1.103 | 1.248 | +0.037 |
| case_enable_after_reset_code, _done | search after reset, then en (logic in d_cosim) | 20, 1 | 20, 1 | | | | met |

The DAC's range brackets the target: the search ends at least 7 codes from
each rail, and from the tune bench's runs at codes 16 and 31 (band 0, trim 3,
Vtune 0.6 V) the amplitude at code 31 is 564.8 mV at ss_hot and 568.1 at
ss_cold, 107 and 127 mV over the amplitudes found there, and at code 0 at
ff_cold about 401 mV (extrapolated along 13.3 mV a code), 57 mV under the
458.8 mV found there.

Each drawn block's own configuration (`signoff run signoff/BLOCK.toml`):
zero DRC errors in the kit's deck, an LVS match, and its row on the
extracted block:

| block | area (um2) | wiring (fF) | its row, extracted | tt | ss_hot | ss_cold | ff_cold | latch-up tie margin (um) | wide-metal margin (um) | verdict |
|---|---|---|---|---|---|---|---|---|---|---|
| vco_core | 35867 | 3795 | startup (ns, <= 100) | 43.9 | 58.1 | 62.9 | 31.8 | 13.12 | 0.26 | SIGNOFF PASS |
| vco_tank | 20102 | 968 | startup (ns, <= 100) | 42.1 | 57.9 | 59.3 | 30.8 | 10.37 | 0.08 | SIGNOFF PASS |
| vco_idac | 339743 | 7679 | noise (pA/rtHz, <= 80) | 69.9 | 61.7 | 58.3 | 76.3 | 9.07 | 0.15 | SIGNOFF PASS |

In each block's own startup or noise bench the other blocks are
schematics. The DAC's layout is a first cut: its bounding box holds much
empty space beside the device rows. The planted layout faults (a substrate
tie moved out of reach in the core and in the tank) are caught by the
project's latch-up script (rows lu_tie). In signoff/vco.toml, the planted
circuit faults are the detector's hold capacitor ten times too large (caught
by loop_crossed) and one half of the tank coil typed 1.36 nH for 1.63 nH
(caught by model_freq, since the model takes the coil as specified), and the
logic fault is the comparator's sense inverted in the search (caught by
sar_bench).

Run times. The whole of CI (`bash .ci/run` in a clean clone, with an empty
HOME, 8 cores, nothing else running) took 1546 s (25.8 minutes) at commit
00b173a, within the 30 minutes asked. The macro's sign-off took 1119 s for
its benches and 412 s for its planted faults; the drawn blocks'
configurations and the design review's benches ran beside the faults. The
longest bench was tune, 306 to 324 s a corner; a cal run took 133 to 159 s
(24 of them, with the 20 samples), cal_bracket 253 to 286 s, model 195 to
232 s, sar_flow 195 s, loop_step 142 to 160 s, startup 72 to 78 s, noise 35
to 56 s, leeson 18 to 40 s and sar_tb 21 s. The log of `make test` ends with
each run's time. The transient benches run on KLU with reltol 1e-3, which
gave the same figures at tt in about a third of the time (docs/failures.md,
the note on CI's time).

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
`make extracted` extracts them and merges their parallel fingers into
build/extracted; `make cosim` builds the search for d_cosim with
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
  `merge_fingers.tcl`, and `rules.py`, the KLayout script that measures the
  latch-up tie distance (LU.a, LU.b) and the wide-metal spaces.
- `spice/`: hand-written levels above: `vco_top.spice` (the macro),
  `coils.spice`, `wireloads.spice`, `sar_cal_dig.spice` (the d_cosim bridges).
- `rtl/`: `sar_cal.sv` (the search) and `sar_cosim.sv` (its d_cosim wrapper).
- `model/`: `vco_model.sv`, the real-number model, and `params_tt.txt`, its
  parameters at tt, generated by the model bench (`make model-params`). The
  committed file was written by the bench of commit 00b173a, with the DAC's
  one-resistor bias filter.
- `flow/`: the OpenROAD flow of sar_cal (`config.mk`, `constraint.sdc`, the
  kit's track, routing and fill settings) and `sar_flow.tcl`, which runs it
  and times the routed block at the slow and fast corners.
- `benches/`: plain ngspice decks, the Tcl command benches (the trim search
  `tune.tcl`, `model.tcl`, `leeson.tcl`, and `sar_tb.tcl` and
  `sar_reset.tcl`, which build the logic's bench and reset test), the bracket
  bench's own d_cosim wrapper, and `refs.spice` (the bench references).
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
