# Design review: findings, the test or run that answers each, and its status

The findings are those of the project's design review of the plan (three
readers: ordinary operation O, limits and mode changes L, budgets B), and the
cases of the second review of the plan. Each row names the bench or test that
answers it and what its last run gave. `S` stands for
`signoff sim signoff/vco.toml`. The first round's figures are from the first
cut's schematic, run on 2026-12-24, unless a row names a run of 2026-12-25;
the second round's are from runs of 2026-12-25 with vco_core, vco_tank and
vco_idac drawn and extracted (C only) and the other blocks as schematics.
"Met" means met by that run; "missed" gives the figure; "later" names the
part that will answer it.

## Ordinary operation

| # | finding (short) | test or run | status |
|---|---|---|---|
| O1 | CML buffer has no headroom on the tank common mode | vco_buf AC-coupled, gates on its own 0.9 V bias; `S bias_op --corner ss_cold`: buffer tail V_DS 0.298 V mean, 0.214 V least over the cycle (>= 0.1 V); `S buf_lo --corner ss_cold`: 273 mV (246 least) | met at ss_cold |
| O2 | noise and power asked for opposite mirror ratios | first cut: 196.0 pA/rtHz at tt with a ratio-2 mirror. Attempt 2 (R3 below): ratio 1, degenerated DAC units; `S noise --corner C`, 2026-12-25: 68.1 pA/rtHz at tt (extracted), power 7.97 mW at tt (`S cal --corner tt --samples 0`) | met: noise at every corner, power within 9 mW |
| O3 | replica at ground, ithr can cut it off | first cut: replica sink carried I_bleed + ithr. Now the replica has its own sink (MSR) and ithr its own diode and mirror; `S pkdet_level --corner C`, 2026-12-25: replica 21.59 uA at tt, 20.86 at ss_cold, moving 4.6 to 10.2 nA for ithr 10 % low | met at every corner |
| O4 | model from small-signal C-V against a large-signal VCO | model/vco_model.sv averages the tank's C-V over the swing at the common mode that the swing leaves, takes the core and loads from runs driven by a full sine, and applies the coil's series-R term; all at DAC code 16. `S model --corner C` against the extracted VCO at five Vtune points a band: largest error 0.61 / 0.77 / 0.44 / 0.77 % at tt / ss_hot / ss_cold / ff_cold in the CI run at 00b173a (row model_freq, at most 1 %) | met at every corner; the aim of 0.5 % is not (docs/failures.md) |
| O5 | 5T comparator fits neither its bias port nor the kit inverter | first cut: 35.6 dB, -12 mV at ss_hot. Now a two-stage OTA (R6 below) whose output balance sits at the kit inverter's trip; `S cmp_sweep --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-25: gain 44.2 / 42.4 / 43.8 / 45.7 dB | met: over 40 dB at every corner |

## Limits, errors and mode changes

| # | finding (short) | test or run | status |
|---|---|---|---|
| L1 | the stack does not fit 1.08 V at ss_cold | `S bias_op --corner ss_cold`: top source V_SD 0.208 V mean, 0.195 V least at code 16; `S startup --corner ss_cold`: 57.3 ns to 100 mV (once the operating point converges, see docs/failures.md); sar_cal raises sat at a rail: the logic bench drives a cmp that never rises (code 31, sat 1) and one always high (code 0, sat 1), `S sar_tb` (row sar_bench: failures 0) | met |
| L2 | amplitude budget cannot close with the kit's rppd | ithr of the V/R kind (R2 below); `S pkdet_level --corner C`, 2026-12-25: trip 501.1 / 487.7 / 485.0 / 514.7 mV at tt / ss_hot / ss_cold / ff_cold; in the macro see R2 | met at every corner |
| L3 | tank common mode leaves no room for the stages hung on it | same fix as O1 and O3; `S bias_op --corner ss_cold` | met at ss_cold |
| L4 | near-tie leaves the inverter mid-rail at the clock edge | the adc_bridge has one threshold (spice/sar_cal_dig.spice); cmp reaches only the bit under trial (rtl/sar_cal.sv); `S cmp_sweep`: hysteresis about 0.9 mV at tt. The logic bench (tests/sar_tb.sv, Verilator, around the model) draws cmp at random whenever the model's swing is within one LSB of the threshold, 48 runs (12 thresholds, 4 seeds): every search ends within one LSB of the ideal code, 35 of them one LSB off, `S sar_tb` (failures 0) | met |
| L5 | the calibration holds at one frequency | cal bench names its condition (band 0, Vtune 0.6 V); `start` restarts the search after a band or trim change (rtl/sar_cal.sv); the swing's drift across both bands at the code found at band 0, Vtune 0.6 V, is a datasheet record from the model (`make model-records`), checked against one transistor run. At code 14 (found at band 0, Vtune 0.6 V, 499.5 mV) the swing runs from 507 to 405 mV across band 0 and from 567 to 453 mV across band 1 (model, `make model-records` from the tree of 00b173a, 2026-12-25); at band 1, Vtune 1.1 V the extracted VCO gives 427.2 mV where the model gives 452.7, so the low end of band 0 would be near 380 mV on the transistors | recorded in the datasheet, with the advice to pulse start once the synthesiser has settled; not a row |

## Budgets

| # | finding (short) | test or run | status |
|---|---|---|---|
| B1 | eta near 1 cannot be reached | replica at about 6 times the followers' mean density (not 1/7: see docs/failures.md); `S pkdet_level --corner tt --at temp=-40,27,125`: trip 549.9 / 550.0 / 559.9 mV, drift +10 / -0.1 mV about 27 C | met for temperature (within +-15 mV) |
| B2 | DAC-and-mirror power broke the noise share | as O2: mirror ratio 1, no RC on vbp; the shares are printed by `S noise_shares --corner tt --schematic` | met, as O2 |
| B3 | a model from small-signal C-V cannot hold 1 % | the model: f = f0 sqrt(1 - 1/Q^2) with the swing-averaged C_eff, as O4 | met, as O4 |
| B4 | the rppd term is +62/-55 mV, not +-55 | ithr of the V/R kind removes the rppd term (R2 below) | met, as L2 |
| B5 | CI did not fit 30 minutes | first cut: 712 s. With three-cycle trials, the bracket and loop-step benches and three drawn blocks it grew to 121 minutes; see R9 for the four attempts that brought it to 25.8 minutes | met, see R9 |

## Second review of the plan (cases)

| case | what held | fix, test or run | status |
|---|---|---|---|
| 1 | the search could run with the oscillator disabled, and nothing restarted it when en rose | sar_cal takes en through two flops, idles at code 16 with done and sat low while en is low, and searches after each rise of en (rtl/sar_cal.sv). Rows case_enable_after_reset_code and _done in signoff/vco.toml run `S sar_smoke --corner tt` (reset released at 60 ns, en at 100 ns): code 20, done 1. The cal bench enables the macro and the search together, after reset | fixed; the logic bench runs the same case around the model (`S sar_tb`, failures 0), and the Icarus reset test finds no unknown output (`S sar_reset`, unknowns 0) |
| 2 | band coverage was measured at code 16, not at the calibrated code | the tune bench holds, for each band and corner, the code that gives 600 mV (found by its own short runs), which bounds the calibrated code's coverage (P4 below) | met: see R4 |

## Second round: the first cut's review (R) and the revised plan's (P)

| # | finding (short) | fix, test or run | status |
|---|---|---|---|
| R1 | the search decided on a stale comparator | sar_cal spends TRIAL_CYCLES = 3 cycles (150 ns) a trial: two were tried first and left a near tie at ss_hot one LSB high (docs/failures.md). It holds code 16 for START_CYCLES = 6 cycles after en, since with three the first trial decided on a detector still settling from the tank's common-mode step, and one mismatch sample ended one LSB high with cmp_end 1 (docs/failures.md). `S loop_step --corner C` (steps 16 to 24, 24 to 16, 16 to 8, 8 to 0): settled cmp after 14.2 ns at tt, 56.7 at ss_hot, 61.1 at ss_cold, 50.0 at ff_cold in the CI run at 00b173a (row loop_settle, at most 90; row loop_crossed, at least one step that moves cmp); at ff_cold the step 16 to 8 now crosses the threshold with a small overdrive, where at b9958f6 only the step 8 to 0 did (6.6 ns). `S cal --corner C --samples 20`: cmp_end 0 at every corner and in every sample (rows cal_settled and cal_settled_mismatch); `S cal_bracket --corner C`: bracketed 1 at every corner (row cal_bracketed) | met at every corner and in the mismatch run |
| R2 | the threshold was an absolute rppd value against a constant ithr | every bench takes ithr from benches/refs.spice: 0.5 V across a bench rppd of R_T's width (0.5 um), copied in by a CCCS through 1 Mohm. The DAC's base went to 13 units so the search ends mid-range: `S cal --corner C --samples 0` ends at code 14 at tt, 22 at ss_hot, 22 at ss_cold, 7 at ff_cold (CI run at b9958f6), at least 7 codes from each rail | met at every corner; the crossings are in docs/crossings.md |
| R3 | top-source noise 2.5 times the limit | attempt 2: mirror ratio 1, fold L 4 um, vbp diode L 2 um, each DAC unit degenerated by about 300 mV of rppd, a rhigh bias filter. The filter is now one rhigh of 1.0 Mohm (its leakage drop 0.96 mV at tt, 3.98 mV at the worst crossing; docs/failures.md), which doubles the reference path's share. `S noise --corner C` with the three blocks extracted (CI run at 00b173a): 69.9 / 61.6 / 58.1 / 76.4 pA/rtHz at tt / ss_hot / ss_cold / ff_cold. `S noise_shares --corner tt --schematic`: top source 35.6, vbp diode 34.9, fold 31.8, DAC 31.7, reference path 18.8 | met at attempt 2; attempt 3 not needed |
| R4 | band margins of 4.2 MHz before extraction | fixed capacitors re-sized for the drawn core (29 x 29 um); the tune bench at the 600 mV code with the core, tank and DAC extracted: `S tune --corner tt`: margins 30.8 / 27.1 MHz (band 0) and 36.5 / 27.2 (band 1); `S tune --corner ss_cold`: 15.9 / 12.8 and 16.1 / 15.4 | met, 10 MHz or more at tt and ss_cold; every corner in CI |
| R5 | four band rows sat in signoff/pending as 'tool:' rows | removed; the band rows are now met on the drawn blocks | done |
| R6 | the comparator had 29 to 36 dB and -12 mV of offset at ss_hot | two-stage OTA, 48u/0.5u PMOS input pair in weak inversion, output balance at the kit inverter's trip. `S cmp_sweep --corner C`: offset -0.51 / -0.27 / +0.01 / -0.81 mV, gain 44.2 / 42.4 / 43.8 / 45.7 dB, delay at one LSB (2.8 mV) of overdrive 15.3 to 20.9 ns at tt / ss_hot / ss_cold / ff_cold | met: under 3 mV and 25 ns at every corner |
| R7 | three open behaviours of the bias | the detector is biased from iref's diode node, which is on in standby, so ithr always has a path (pkdet-ithr-off-state mended). The DAC's standby current (50.6 uA at tt, `S idac_dc --corner tt`) and its filter's charge at power-up (0.54 ms at tt, 0.86 ms at ss_cold to 1 % of the top current, `S idac_step --corner C`) are stated in the README's operating conditions | mended or stated |
| R8 | four of six schematics typed out by Python | vco_pkdet, vco_cmp and vco_buf are drawn by hand in xschem; vco_idac alone is generated, by xschem/gen/idac.tcl (its title says so), and signoff's rebuilt check compares it with a fresh copy | done |
| R9 | CI time | the README gives the clean-clone CI time and each bench's time from the same run. Attempt 1 (trapezoidal integration, three-cycle trials): 78 minutes at 25ac84b, 121 at d6a150f with the model, logic and Leeson benches. Attempt 2 (KLU and reltol 1e-3 on the transient benches, the same figures at tt in a third of the time): 37.5 minutes at efee9c3. Attempt 3 (the bracket row ahead of the project's other rows, the blocks' configurations and review benches at low priority beside the macro's faults, the model's drive runs at a 4 ps step): 32.2 minutes at 112510e. Attempt 4 (the cal and bracket benches at a 25 ps step, the same codes at every corner): 1546 s (25.8 minutes) at 00b173a, against the plan's 30; the longest bench is tune, 306 to 324 s a corner. The third review's benches (the band-end runs, the model's tank table, longer loop steps, the band-edge cal run, a fourth fault) took it to 2521 s (42 minutes) at aaeacce. Attempt 5 (the model's oscillator runs two at a time, parallel and chained resistors merged in the extracted netlists, about 13 % faster a step, the tune bench's runs serving twice, 10 to 12 % fewer simulated ns): 2338 s (39 minutes) at f8f567e, the macro's benches 1721 s and its faults 485 s | met at 00b173a; 39 minutes now, open (pending ci-time) |
| P1 | a longer noise chain slows the loop and the start-up | ratio-1 mirror; three-cycle trials (R1); `S startup --corner ss_cold` with the three blocks extracted: 71.1 ns (limit 100); `S idac_step --corner C` with the DAC extracted (the review benches of the CI run at 00b173a): the top current settles to 1 % in 28.9 / 38.1 / 20.3 / 23.6 ns after a step down at tt / ss_hot / ss_cold / ff_cold | met |
| P2 | the V/R threshold uncovers the comparator's and the replica's drifts | comparator offset under 1 mV (R6); replica on its own sink (O3); followers and replica 24u/0.6u, 14.4 um2 of gate each; 20 mismatch samples at ss_hot and ff_cold in `make crossings` | met; mismatch at the crossings in docs/crossings.md |
| P3 | a search that ends low passes the settled-state check | the cal_bracket bench (its own d_cosim hold of the final code and the next, three trial times each) and row cal_bracketed, met at every corner (R1). The circuit fault planted for this issue is tests/faults/hold_cap_m10.patch (the hold capacitor ten times too large), caught by loop_settle at ss_hot (152.5 ns) and ss_cold (96.1 ns). The first cut's one-cycle trial, applied to a copy (TRIAL_CYCLES = 1 in rtl/sar_cal.sv), run once with `S cal_bracket --corner tt,ss_hot,ss_cold,ff_cold` on 2026-12-25: bracketed 0 at ss_hot (code 25, cmp 1 at the final code), 1 elsewhere; it is not a CI fault, since four more bracket runs would add some 13 minutes | met; the one-cycle case caught once, outside CI |
| P4 | a search inside the tune bench costs 6 minutes a corner | the tune bench finds the 600 mV code by short static runs. At tt the search ends at code 14 and the 600 mV code is 24 (band 0); `TUNE_CODE=14 S tune --corner tt` at the searched code gives 32.7 / 31.3 MHz (band 0) and 38.0 / 30.9 (band 1), against 30.8 / 27.1 and 36.5 / 27.2 at the 600 mV codes, so the bound holds. A tune corner took 306 to 324 s in the CI run at 00b173a, against the plan's 5 minutes | met for coverage; the tune time is 2 to 8 % over its budget |
| P5 | 0.95 pF of varactor swing at 500 mV leaves 6 to 7 MHz | varactors 540u a side; `S tank_cv --corner C`: 1.161 / 1.087 / 1.101 / 1.248 pF at tt / ss_hot / ss_cold / ff_cold at a 600 mV swing (row varactor_swing, at least 1.05). The worst trim alignment, made by moving the bands half a trim step with capacitance across the tank (`signoff sim signoff/crossings.toml tune --corner ss_cold --at coil_c=90f`, and 110f), on 2026-12-25 at 00b173a: band 0 at trim 0 keeps 7.00 / 22.24 MHz (low / high edge) at 90 fF a side, band 1 at trim 1 keeps 21.09 / 9.35 at 90 fF and 22.29 / 8.01 at 110 fF; both bands stay covered with at least 7 MHz. With the AC-coupled slices (1.157 to 1.281 pF of swing) and the trim grid moved across most of a step (90, 130 and 170 fF, at fef8c04, docs/crossings.md) at least 26.4 MHz | met |

## Third review: the signed-off macro (T) and the plan beyond it (Q)

The figures are from the clean-clone CI run at f8f567e (2026-12-26), with
vco_core, vco_tank and vco_idac drawn and extracted, except where a row
names another run.

| # | finding (short) | fix, test or run | status |
|---|---|---|---|
| T1 | Kvco 41 to 80 to 1 over Vtune, the C-V step near Vcm + \|Vth\| | the varactors are three slices a side, AC-coupled through cap_cmim and biased apart from a ladder: an NMOS slice whose channel is held at VSS, PMOS slices with their gates at VDD/3 and VDD/2, source, drain and n-well of the PMOS on vc_s (no body effect), vc_s fed from vtune through 115 ohm. Row kvco_ratio from the model bench's five extracted points a band: `S model --corner C`: 1.30 / 1.75 / 1.16 / 1.17 at tt / ss_hot / ss_cold / ff_cold (at most 4, aim 3). Band margins at least 21.1 MHz (`S tune --corner C`); varactor_swing 1.168 / 1.157 / 1.281 / 1.132 pF (`S tank_cv --corner C`). The worst trim alignment at ss_cold (90, 130 and 170 fF a side, docs/crossings.md): at least 26.4 MHz | met at every corner; the static benches see the coupled nodes before the bias settles (open item tank-settled-curve) |
| T2 | calibrated swing 437 to 471 mV, the trip 30 mV under the detector bench's figure | R_T 40.7 um (21.3 kohm), set from the cal runs. `S cal --corner C --samples 0`: 511.6 / 516.5 / 491.2 / 520.3 mV (codes 13, 24, 25, 5); rows cal_centred and cal_centred_mismatch (460 to 540; the 20 samples at tt 501.1 to 536.3 mV). The loop at each clock edge was read in the CI run's post.log at ss_cold and ff_cold: the last trial decides at +4.4 mV (vthr - vdet, code 25) and +1.0 mV (code 5), the code above at -0.55 and -2.25 mV. At the crossings the mismatch samples at ss_hot and ff_cold give 498.4 to 538.9 mV | met at every corner and in the mismatch run |
| T3 | the DAC's range and the power shown at one tuning point | the tune bench finds each band's specified ends at its chosen trim and runs codes 31 and 0 there with the trip read from vdet and vthr. dac_top_margin_mv 154.0 / 57.9 / 44.4 / 239.3, dac_bottom_margin_mv 136.2 / 207.8 / 226.4 / 53.4 (at least 30). A cal run at band 0's lowest specified frequency (Vtune 0.9494 V, trim 2, tt, 1.1297 GHz): 8.75 mW (power_band_edge, at most 9, aim 8.5) and 512.2 mV (cal_amp_band_edge). The trips are read at 100 ns, before the detector has settled from the start (open item tune-detector-settled) | met |
| T4 | Leeson taken at code 16 | the leeson bench finds the 500 mV code by static runs (11, 22, 25, 3; the search is ::bench::lowest_code_over, shared with the tune bench) and adds the tuning-node term: -122.62 / -121.44 / -124.84 / -123.35 dBc/Hz (`S leeson --corner C`) | met at every corner |
| T5 | the DAC's drawing is mostly empty | belongs to the issue that draws the other blocks; the DAC was 344,370 um2 in that run, with its row of 57 places, and is 496,064 um2 since the noise change (T7) | later (open item blocks-drawn) |
| T6 | about 120 uA with en low | belongs to the issue of the modes (sleep). The tank's common-mode hold adds about 170 uA with en low (open item tank-hold-standby) | later (open item modes) |
| T7 | noise row 93.05 pA/rtHz with fast devices at 1.32 V, 125 C | chain devices lengthened, bias filter doubled; own row noise_hot_1v32; `make crossings-noise` at 46dfae6: 74.70 at the worst of twelve pairings | met |
| Q1 | a wider full scale raises the noise at code 31; one LSB | attempt 3: the band pin switches two of the sixteen fingers of the DAC's replica sink, so band 1 (more swing per current) runs the whole DAC at 0.90 of band 0's current (band_ratio 0.903 / 0.910 / 0.904 / 0.901, `S idac_step --corner C`); band 0's replica current fell by 7 % and the base rose from 18 to 24 units. One LSB at the band ends 14.16 / 13.07 / 13.14 / 15.07 mV (at most 17), the range 44.4 mV over and 53.4 mV under the trip at worst. Code 31 carries 4.6 % more current than before: noise 72.4 / 64.5 / 59.6 / 79.2 pA/rtHz (at most 80, 0.8 to spare at ff_cold), start-up 63.2 ns at ss_cold, loop_settle at most 47.0 ns. A band change settles in 0.22 to 0.44 ms (the datasheet's operating conditions) | met; the noise row's margin is thin (docs/failures.md) |
| Q2 | the centred trip adds current at band 0's low end | the buffer's tail 1.5 to 0.8 mA with 500 ohm loads (LO at 400 mV of drive 370.7 mV at worst, `S buf_lo --corner C` at 54b3e8c; the buffer has not changed since). Budget at band 0's lowest specified frequency, tt, code 16 (`S power_budget --corner tt --at vtune=0.9494 --at trim_code=2 --at code=16`): DAC chain 5.04 mW, core 2.53, buffer 1.01, tank hold 0.20, detector 0.09, comparator 0.07, kit cells under 0.01, 8.94 mW in all (static) | met, 8.75 mW in the cal run; the aim of 8.5 is missed by 0.25 mW |
| Q3 | a sleeping detector leaves the threshold unsettled | belongs to the issue of the modes | later (open item modes) |
| Q4 | a centred Kvco turns each DAC step into a carrier step | the varactors' bias no longer follows the core's common mode once settled; the push of one step at the 500 mV code is 323 / 227 / 98 / 423 kHz (`S leeson --corner C`, push_khz), from the varactors' AM-to-FM, against the aim of 100 kHz; the smaller LSB took it down from 351 / 239 / 105 / 475. Track and the radio holding it low in a packet belong to the modes | push printed, aim missed except at ss_cold (open item push); track later |
| Q5 | the tuning node's resistors make FM noise | RD 115 ohm, gate resistors 2 Mohm of rhigh; each node's .noise voltage times the whole Kvco: the noisiest node -134.1 / -132.0 / -137.5 / -134.8 dBc/Hz (row tune_node_noise, at most -126), the sum -128.3 / -126.0 / -131.4 / -128.9 | met for every node; the sum at ss_hot sits at -126.0 with the whole Kvco on every node |
