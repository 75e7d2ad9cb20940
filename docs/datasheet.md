# camber-tune datasheet

camber-tune is a 1.2 GHz two-band LC VCO hard macro on IHP SG13G2, the local
oscillator of a direct-conversion radio. A complementary cross-coupled core,
fed from the top by a PMOS current source, drives a 3.26 nH tank (an external
coil, Q 7.7) tuned by three slices of MOS varactors a side on Vtune, each
AC-coupled to the tank and biased apart from a resistor ladder so that Kvco
stays within 1.2 to 1.8 to 1 over Vtune, a band capacitor and a three-bit
coarse trim. At start-up, and on every `start`
pulse, the calibration logic sar_cal searches a five-bit current DAC until the
on-chip peak detector reads the tank's swing at the threshold set by ithr. A
CML buffer delivers the LO to the mixer input.

The macro (vco_top) holds six analog blocks. vco_core, vco_tank and vco_idac
are drawn; vco_pkdet, vco_cmp and vco_buf are schematics. sar_cal is
synthesisable SystemVerilog, placed and routed on its own by the kit's stock
OpenROAD flow.

## Pins

vco_top:

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| vtune | analog in | fine tuning, 0.1 to 1.1 V |
| band | digital in | 0: band 0 (1.13 to 1.20 GHz), 1: band 1 (1.19 to 1.27 GHz), where the DAC runs at 0.90 of band 0's current |
| trim0, trim1, trim2 | digital in | coarse trim code, more code lowers the band |
| en | digital in | enables the top current and the buffer bias |
| d0 to d4 | digital in | DAC code from sar_cal |
| cmp | digital out | 1 when the tank's swing is above the threshold |
| iref | analog in | 20 uA bias current |
| ithr | analog in | threshold current, of the V/R kind (below) |
| lop, lon | analog out | LO to the mixer input (two sg13_lv gates a side, 10u/0.13u) |

sar_cal:

| port | direction | function |
|---|---|---|
| clk | in | 20 MHz calibration clock |
| rst_n | in | asynchronous reset, active low |
| en | in | macro enable, synchronised inside; a rise starts a search |
| start | in | one-cycle pulse, restarts the search (after a band or trim change; after a band change, once the DAC's bias has settled, below) |
| cmp | in | from vco_top |
| d[4:0] | out | DAC code, 16 while en is low |
| done | out | rises with the decision of the last bit |
| sat | out | the search ended at code 0 or 31 |

## Operating conditions

| condition | value |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| iref | 20 uA into the pin, on whenever VDD is |
| ithr | 0.5 V across an rppd resistor 0.5 um wide and 96 um long (R_T's width), copied into the pin with at least 1 Mohm of output resistance. The threshold is then ithr R_T = 0.5 V R_T / R_ref, so the rppd sheet's spread cancels. An absolute current would move the calibrated swing with the sheet (up to 12 %) |
| iref before the first enable | at least 2 ms: the DAC's bias filter brings the top current to 1 % of its final value 1.08 ms after iref starts at tt, 1.72 ms at ss_cold (`S idac_step --corner C`, extracted DAC) |
| band change before a search | at least 1 ms: the band pin moves the DAC's replica current by 10 % (band 1 at 0.900 to 0.908 of band 0's), and the bias filter brings the top current to 1 % of its new value 0.55, 0.59, 0.86 and 0.44 ms after the change at tt, ss_hot, ss_cold and ff_cold (`S idac_step --corner C`, copy E, extracted DAC) |
| reset | rst_n is released while en is low, when every register already holds its reset value (the flow times rst_n as a bound, not a synchronised release) |
| clk | 20 MHz. The code is held at 16 for six cycles (300 ns) after en, then a trial takes three cycles (150 ns); done rises 1040 ns after en |
| standby (en low) | 48.9 uA in the DAC's bias legs and about 70 uA in the detector, so that the bias filter stays charged and the threshold is settled before a search, and about 170 uA in the tank's common-mode hold (10 kohm from each side to VDD), which keeps the varactors' coupled nodes near their running level so that the tuning curve is right from the first microsecond after enable |

`S` stands for `signoff sim signoff/vco.toml`, and C for each corner named.

## Figures

The corners are tt (1.2 V, 27 C), ss_hot (1.08 V, 125 C, worst-case
passives), ss_cold (1.08 V, -40 C, worst-case passives) and ff_cold (1.32 V,
-40 C, best-case passives). Min and max are over those four corners, or over
the 20 fixed-seed mismatch samples at tt where the row says so. "Extracted"
means vco_core, vco_tank and vco_idac from their layouts (C only), with the
other blocks as schematics with junction areas and estimated wire loads.

All figures are from the clean-clone CI run of 2026-12-26 at commit 7f4153c
(`bash .ci/run`), except where a row names another run. Limits are the
specification's; a row marked "own" is the project's.

| figure | condition | min | tt | max | limit | source | bench |
|---|---|---|---|---|---|---|---|
| band 0, lowest frequency (GHz) | Vtune 0.1 to 1.1 V, the trim found for the band, DAC at the code that gives 600 mV | 1.0984 | 1.1050 | 1.1061 | <= 1.13 | extracted | `S tune --corner C` |
| band 0, highest frequency (GHz) | as above | 1.2216 | 1.2287 | 1.2342 | >= 1.20 | extracted | `S tune --corner C` |
| band 1, lowest frequency (GHz) | as above | 1.1567 | 1.1597 | 1.1649 | <= 1.19 | extracted | `S tune --corner C` |
| band 1, highest frequency (GHz) | as above | 1.2962 | 1.2981 | 1.3082 | >= 1.27 | extracted | `S tune --corner C` |
| Kvco ratio | largest over smallest slope of the four quarters of Vtune 0.1 to 1.1 V, DAC code 16, trim 2, the worse band | 1.15 | 1.30 | 1.74 | <= 4 (own) | extracted | `S model --corner C` |
| Kvco (MHz/V) | the same quarters, both bands | 85.3 (ss_hot) | 111.8 to 161.2 | 170.4 (ss_cold) | | extracted | `S model --corner C` |
| varactor swing (pF) | vco_tank, Vtune 0.1 to 1.1 V, 600 mV swing | 1.132 | 1.168 | 1.281 | >= 1.05 (own) | extracted | `S tank_cv --corner C` |
| start-up time (ns) | en to 100 mV differential, DAC code 16 | 34.4 | 46.6 | 74.6 | <= 100 | extracted | `S startup --corner C` |
| calibrated swing (mV peak differential) | band 0, trim 3, Vtune 0.6 V, after the search | 496.7 | 520.7 | 526.7 | 400 to 600; 460 to 540 (own) | extracted | `S cal --corner C` |
| calibrated swing, mismatch (mV) | 20 fixed-seed samples at tt | 501.6 | | 528.6 | 400 to 600; 460 to 540 (own) | extracted | `S cal --corner tt --samples 20` |
| calibrated DAC code | as the calibrated swing | 6 (ff_cold) | 14 | 25 (ss_cold) | | extracted | `S cal --corner C` |
| calibration time (ns) | en to done, 20 MHz clock | | 1040 | | | extracted | `S cal --corner C` (the same at every corner) |
| LO swing at the mixer input (mV peak differential) | after the search, two sg13_lv gates and 20 fF a side | 415.1 | 443.4 | 469.3 | >= 300 | extracted | `S cal --corner C` |
| supply power (mW) | whole macro at the calibrated code | 7.37 | 8.40 | 8.88 | <= 9 at tt | extracted | `S cal --corner C` |
| supply power at band 0's lowest frequency (mW) | tt, Vtune 0.9494 V, trim 2 (1.1297 GHz), after the search (code 16) | | 8.73 | | <= 9 (own) | extracted | row power_band_edge |
| calibrated swing there (mV) | as above | | 510.0 | | 400 to 600 (own) | extracted | row cal_amp_band_edge |
| DAC range at the band ends (mV) | code 31 over the trip at each band's lowest specified frequency; trip over code 0 at its highest | 48.6 (top, ss_cold); 62.7 (bottom, ff_cold) | 150.1; 141.6 | | >= 30 (own) | extracted | `S tune --corner C` |
| one DAC code's swing step at the band ends (mV) | the steeper segment through a run near the trip, swings carried to the specified frequency | 13.14 | 14.20 | 14.89 | <= 17 (own) | extracted | `S tune --corner C` |
| top source noise (pA/rtHz) | 100 kHz, DAC code 31, band 0 | 50.5 | 59.8 | 63.0 | <= 80 | extracted | `S noise --corner C` |
| top source noise, worst crossing (pA/rtHz) | as above, fast devices with best-case passives at 1.32 V and 125 C, the worst of the twelve pairings of 1.08 and 1.32 V with -40 and 125 C; typical devices there 66.45 | | | 74.70 | <= 80; row noise_hot_1v32 (own) | extracted | `S noise --corner tt,ff_cold --at vdd=1.32 --at temp=125` |
| model against the extracted VCO (%) | largest frequency error, DAC code 16, trim 2, Vtune 0.1 to 1.1 V, both bands | 0.48 | 0.62 | 0.69 | <= 1 | model | `S model --corner C` |
| phase noise at 1 MHz (dBc/Hz) | the code that gives 500 mV, band 0, trim 3, Vtune 0.6 V, with the tuning-node term | -125.11 | -122.92 | -121.65 | <= -120 (stretch) | estimate | `S leeson --corner C` |
| tuning-node FM term, noisiest node (dBc/Hz) | as above, each node's .noise times the whole Kvco | -137.46 | -134.09 | -132.00 | <= -126 (own) | estimate | `S leeson --corner C` |
| push of one DAC step (kHz) | at the 500 mV code | 97 (ss_cold) | 319 | 425 (ff_cold) | aim 100 | extracted | `S leeson --corner C` |
| DAC step to a settled cmp (ns) | steps 16 to 24, 24 to 31, 31 to 24, 24 to 16, 16 to 8, 8 to 0 | 11.2 | 14.5 | 66.1 | <= 90 (own) | extracted | `S loop_step --corner C` |
| settled cmp at the calibrated code | every corner and the 20 samples | 0 | 0 | 0 | 0 (own) | extracted | `S cal --corner C` |
| search bracketed (0 at the code, 1 at the next) | every corner | 1 | 1 | 1 | 1 (own) | extracted | `S cal_bracket --corner C` |
| logic bench failures | 53 cases around the model: near ties, stuck cmp, reset before en, en toggled, start mid-search | | 0 | | 0 | model | `S sar_tb` |
| unknown outputs after reset | Icarus, inputs unknown until reset | | 0 | | 0 | RTL | `S sar_reset` |
| sar_cal setup slack (ns) | routed, 50 ns clock, 5 % derate: slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty | 8.683 (slow) | | 9.442 (fast) | >= 0 | routed layout | `S sar_flow` |
| sar_cal hold slack (ns) | as above | 0.136 (fast) | | 0.396 (slow) | >= 0 | routed layout | `S sar_flow` |
| sar_cal routing and antenna violations | | | 0 | | 0 | routed layout | `S sar_flow` |

Block areas: vco_core 41115 um2, vco_tank 62557 um2, vco_idac 496064 um2
(Magic, `signoff run signoff/BLOCK.toml`), and sar_cal 103.5 um x 103.5 um
with 1731 um2 of cells (ORFS, `S sar_flow`). Standby current with en low:
48.9 uA in the DAC's bias legs (`S idac_dc --corner tt`), 71.5 uA in the
detector (`S pkdet_level --corner tt`), schematic, and about 170 uA in the
tank's common-mode hold (the tank held at 0.345 V at tt through 10 kohm a
side, a run by hand), about 290 uA in all.

The supply power at band 0's lowest specified frequency, tt, code 16 (the
search's code there), block by block from one static run (`S power_budget
--corner tt --at vtune=0.9494 --at trim_code=2 --at code=16`, 509 mV of
swing). It reads 0.16 mW over the cal run's 8.73 mW; the difference was not
traced.

| block | power (mW) |
|---|---|
| vco_idac (units, fold and vbp diode carry the top current twice) | 5.01 |
| vco_core (the oscillator's top current) | 2.51 |
| vco_buf (0.8 mA tail and its bias) | 1.01 |
| vco_tank (the common-mode hold and the ladder) | 0.20 |
| vco_pkdet | 0.09 |
| vco_cmp | 0.07 |
| kit buffers and inverter | under 0.01 |
| total | 8.89 |

The calibrated swing holds at the Vtune and band where the search ran. At a
held code it moves along each band with the coil's parallel resistance: see
the model's records below.

## Curves

![Frequency against Vtune](freq_vtune.png)

Frequency against Vtune at DAC code 16 and trim 2, both bands, at the four
corners: the extracted VCO (points) and the real-number model (lines).

![Kvco against Vtune](kvco_vtune.png)

Kvco against Vtune, the slope of each quarter of 0.1 to 1.1 V between the
extracted VCO's points above (the kvco_ratio row's points).

![Amplitude against DAC code](amp_code.png)

Tank swing against DAC code from the model at each corner's parameters
(band 0, trim 2, Vtune 0.6 V), with the extracted VCO at code 16. The
model's largest amplitude error at its compared points is -3.0, -3.4, +14.0
and +1.7 % at tt, ss_hot, ss_cold and ff_cold (amp_err_pct). At ss_cold it
grows along Vtune in both bands, to +6.1 % in band 0 (at 0.85 V) and +14.0 %
in band 1 (at 1.1 V) (signoff/pending, model-swing). The model holds
its swing inside the grid of its core runs, 0.1 to 0.8 V, so a flat start or
end of a curve marks that grid's edge.

![One calibration at tt](cal_tt.png)

One calibration at tt: the detector's level vdet against the threshold vthr,
the comparator and the DAC code. The code is held at 16 for six clock
cycles, each bit is then tried for three, and the search ends one code under
the threshold's crossing.

![Noise shares](noise_shares.png)

The top source's output noise at 100 kHz and code 31, by device group, on the
schematic at tt, at ff_cold, and with fast devices at 1.32 V and 125 C, the
worst pairing of supply and temperature.

Layouts: ![vco_core](vco_core_layout.png) ![vco_tank](vco_tank_layout.png)
![vco_idac](vco_idac_layout.png) ![sar_cal](sar_cal_layout.png)

The curves are generated by `docs/plots/plots.tcl` with gnuplot
(`docs/plots/datasheet.gp`, `make datasheet`) from the run named in each
plot's footer, here the clean-clone CI run at 7f4153c. The layout pictures
are generated by `make layout-png` (KLayout through
`docs/plots/layout_png.py`, captioned by `docs/plots/layout.gp`) from the
layout scripts' GDS and the flow's routed sar_cal.

## The model's records

Records too long for CI come from the model at tt, each checked against one
run of the extracted VCO. The tables below are generated by
`docs/plots/records.tcl` from the log of `make model-records`, run on
2026-12-25 from the tree of commit 00b173a; the model's parameters come from
that run's own block runs at tt. They describe the earlier tank (PMOS
varactors with their gates on the tank) and the earlier DAC, and have not
been run again with the AC-coupled slices: the held code's swing across a
band is now in the tune bench's band-end runs (the DAC range row above).

Frequency (GHz) against Vtune at every trim code, DAC code 16:

| band | trim | 0.10 V | 0.35 V | 0.60 V | 0.85 V | 1.10 V |
|---|---|---|---|---|---|---|
| 0 | 0 | 1.25560 | 1.25418 | 1.24544 | 1.18428 | 1.12439 |
| 0 | 1 | 1.24140 | 1.24003 | 1.23181 | 1.17212 | 1.11394 |
| 0 | 2 | 1.22739 | 1.22607 | 1.21844 | 1.16027 | 1.10351 |
| 0 | 3 | 1.21410 | 1.21282 | 1.20566 | 1.14900 | 1.09361 |
| 0 | 4 | 1.20079 | 1.19954 | 1.19301 | 1.13767 | 1.08352 |
| 0 | 5 | 1.18832 | 1.18711 | 1.18098 | 1.12703 | 1.07413 |
| 0 | 6 | 1.17589 | 1.17470 | 1.16898 | 1.11651 | 1.06478 |
| 0 | 7 | 1.16398 | 1.16282 | 1.15750 | 1.10644 | 1.05579 |
| 1 | 0 | 1.32744 | 1.32580 | 1.31420 | 1.24707 | 1.17693 |
| 1 | 1 | 1.31100 | 1.30942 | 1.29841 | 1.23281 | 1.16504 |
| 1 | 2 | 1.29492 | 1.29337 | 1.28287 | 1.21856 | 1.15316 |
| 1 | 3 | 1.27939 | 1.27790 | 1.26801 | 1.20519 | 1.14191 |
| 1 | 4 | 1.26379 | 1.26235 | 1.25327 | 1.19143 | 1.13041 |
| 1 | 5 | 1.24932 | 1.24793 | 1.23939 | 1.17887 | 1.11980 |
| 1 | 6 | 1.23510 | 1.23375 | 1.22582 | 1.16680 | 1.10924 |
| 1 | 7 | 1.22157 | 1.22026 | 1.21281 | 1.15533 | 1.09919 |

The calibrated swing's drift (design review L5): the search's code at band 0,
trim 2, Vtune 0.6 V against a 500 mV threshold (code 14), then held while
Vtune sweeps both bands at trim 2:

| Vtune (V) | band 0 (GHz) | band 0 swing (mV) | band 1 (GHz) | band 1 swing (mV) |
|---|---|---|---|---|
| 0.10 | 1.22824 | 506.7 | 1.29581 | 567.4 |
| 0.20 | 1.22769 | 506.3 | 1.29517 | 566.9 |
| 0.30 | 1.22717 | 505.8 | 1.29456 | 566.5 |
| 0.40 | 1.22666 | 505.3 | 1.29393 | 566.0 |
| 0.50 | 1.22557 | 504.3 | 1.29201 | 564.5 |
| 0.60 | 1.22018 | 499.5 | 1.28467 | 558.5 |
| 0.70 | 1.20873 | 490.9 | 1.27193 | 547.9 |
| 0.80 | 1.18265 | 471.5 | 1.24248 | 523.4 |
| 0.90 | 1.13924 | 436.9 | 1.19385 | 484.3 |
| 1.00 | 1.11202 | 413.0 | 1.16311 | 460.7 |
| 1.10 | 1.10360 | 405.2 | 1.15325 | 452.7 |

Calibrated code: 14. Checks against the extracted VCO:
- band 1 trim 5 Vtune 0.60 code 16: extracted 1.24312 GHz 540.3 mV, model 1.23939 GHz 555.0 mV, error -0.301 % (amplitude +2.7 %)
- band 1 trim 2 Vtune 1.10 code 14: extracted 1.15121 GHz 427.2 mV, model 1.15325 GHz 452.7 mV, error +0.177 % (amplitude +6.0 %)

The held code's swing falls from 507 to 405 mV across band 0 and from 567 to
453 mV across band 1, since the coil's parallel resistance rises with
frequency (R_p = (2 pi f L)^2 / R_s). The model reads the swing 6 % high at
the check at band 1, Vtune 1.1 V, so on the transistors the low end of band 0
would sit near 380 mV, under the 400 mV of the calibrated-swing row. A swing
of 400 to 600 mV is therefore kept only near the Vtune where the search ran:
the radio should pulse `start` once the synthesiser has settled on its
channel, and after each band or trim change.

## Phase noise

The phase noise at 1 MHz offset is an estimate, not a simulation: ngspice
has no periodic noise analysis, so the `leeson` bench builds it from
Leeson's formula with the differential oscillator's noise factor
(Sankararaju and Dharmar, Section 2.3, equations 6 and 7):

    L(df) = 10 log10( 2 F k T / P_sig (1 + (f0 / (2 Q df))^2) (1 + f_c / df) )
    F = 2 + 8 gamma R I_T / (pi V0) + (8/9) gamma g_mbias R

Its terms come from its own runs at each corner, at band 0, trim 3, Vtune
0.6 V and the DAC code that gives 500 mV (found by short static runs): f0 and
the swing V0 from a transient of the whole macro; R (and Q = R / (2 pi f0
L_p)) from the extracted tank with its coil; P_sig = V0^2 / (2 R); I_T, the
top source's current, and f_c, its flicker corner, from .noise; gamma from
the pair devices' own .noise at their operating point; and gamma g_mbias from
the top source's noise at 2 f0 times the share that passes the filter
capacitor into the pairs. The tuning-node term is added to it: the .noise
voltage at 1 MHz on each of the varactors' seven control nodes (vc_s, vc_d1p,
vc_d1n, vc_g2p, vc_g2n, vc_g3p, vc_g3n) times the local Kvco (from static runs
at Vtune +-50 mV), (K V_n)^2 / (2 df^2), summed. Counting the whole Kvco on
every node overstates it, since each coupled node moves only its own slice
on one side.

| corner | code | f0 (GHz) | swing (mV) | R (ohm) | Q | P_sig (dBm) | I_T (mA) | F | f_c (kHz) | Leeson (dBc/Hz) | tuning nodes (dBc/Hz) | L(1 MHz) (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 12 | 1.1590 | 497.8 | 172.2 | 7.13 | -1.43 | 1.893 | 4.39 | 76 | -124.44 | -128.20 | -122.92 |
| ss_hot | 22 | 1.1267 | 496.1 | 160.9 | 6.84 | -1.17 | 2.082 | 4.14 | 72 | -123.64 | -125.98 | -121.65 |
| ss_cold | 25 | 1.1401 | 499.6 | 166.3 | 6.99 | -1.25 | 1.919 | 3.80 | 85 | -126.29 | -131.36 | -125.11 |
| ff_cold | 3 | 1.1880 | 488.3 | 181.4 | 7.33 | -1.82 | 1.721 | 4.57 | 75 | -125.00 | -128.92 | -123.52 |

(CI run at 7f4153c, `S leeson --corner C`; extracted core, tank and DAC.)
The stretch row (-120 dBc/Hz or better) is met at every corner by this
estimate, with 1.65 dB to spare at ss_hot. With the varactor slices' loss
the tank's Q is 6.84 to 7.33 over the corners, against 7.47 at tt with the
earlier tank.

The filter capacitor's credit is worth about 6 dB: counted without it, the
top source's term makes F 16 to 21 and the estimate -115 to -120 dBc/Hz. The
pairs' own flicker noise is not counted.
