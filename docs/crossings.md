# Crossings

The sign-off corners pair slow devices with worst-case passives at 1.08 V and
fast devices with best-case passives at 1.32 V and -40 C. The crossings below
take the pairings that those corners leave out. They were run outside CI on
2026-12-25 with vco_core, vco_tank and vco_idac drawn and extracted (C only)
and the other blocks as schematics. The first round ran from commit b9958f6.
After the DAC's bias filter lost one of its two resistors and the search's
start hold went from three cycles to six, the benches that those changes
touch ran again from commit 00b173a:

- `make crossings-extremes`, that is `signoff sim signoff/crossings.toml
  startup tank_noise idac_dc pkdet_level cmp_sweep buf_lo cal --corner
  ss_lowv_cold,ff_lowv_hot,ss_bcs_passives,ff_wcs_passives,tt_highv_hot`
  (each block's shortest bench and the cal bench), at b9958f6; its startup,
  idac_dc and cal runs again at 00b173a (`signoff sim signoff/crossings.toml
  startup idac_dc cal --corner ... -j 4`). tank_noise, pkdet_level,
  cmp_sweep and buf_lo simulate blocks that neither change touches, and
  their figures are from b9958f6;
- `make crossings-coil`, that is `signoff sim signoff/crossings.toml tune
  --corner ss_cold --at coil_c=50f` (50 fF a side of coil capacitance), at
  00b173a;
- `make crossings-mismatch`, the cal bench's 20 mismatch samples at ss_hot
  and at ff_cold (`signoff sim signoff/vco.toml cal --corner ss_hot,ff_cold
  --samples 20 -j 3`), at 00b173a, 35 minutes beside the other
  crossings. At ss_hot: amp_mv 445.1 to 470.1 (45.1 mV of margin to
  cal_amp's 400), cmp_end 0 in every sample, final codes 20 to 24, power
  7.56 to 7.84 mW. At ff_cold: amp_mv 439.4 to 477.3 (39.4 mV of margin),
  cmp_end 0 in every sample, final codes 5 to 9, power 7.88 to 8.45 mW.
  vthr_minus_vdet_mv ran from -2.3 to +8.1 mV: where it is negative the
  sample's comparator offset holds cmp at 0 with vdet over vthr, inside the
  one LSB (about 13 mV) that a near tie may cost.

| crossing | devices | VDD (V) | temperature (C) | passives |
|---|---|---|---|---|
| ss_lowv_cold | ss | 1.08 | -40 | worst case (the same as the ss_cold corner) |
| ff_lowv_hot | ff | 1.08 | 125 | best case |
| ss_bcs_passives | ss | 1.08 | 125 | best case |
| ff_wcs_passives | ff | 1.32 | 125 | worst case |
| tt_highv_hot | tt | 1.32 | 125 | typical |

Each section names the commit of its runs. Those before the noise
row's section predate the noise change at 1.32 V and 125 C (longer bias
chain devices, a bias filter twice as large, the top source at L 2.5 um) and
were not run again after it.

## The calibrated macro (cal bench)

| crossing | final code | amp_mv (400 to 600) | cmp_end (0) | vthr - vdet (mV) | lo_mv (>= 300) | f (GHz) | power (mW) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 22 | 441.3 | 0 | +4.31 | 527.6 | 1.1773 | 7.06 |
| ff_lowv_hot | 18 | 491.1 | 0 | +2.52 | 444.3 | 1.1880 | 8.39 |
| ss_bcs_passives | 17 | 464.3 | 0 | +2.36 | 431.8 | 1.2438 | 7.01 |
| ff_wcs_passives | 16 | 485.3 | 0 | +1.27 | 548.0 | 1.1279 | 10.96 |
| tt_highv_hot | 13 | 470.8 | 0 | +1.42 | 493.9 | 1.1891 | 9.46 |

At ff_lowv_hot the search now ends at code 18 (491.1 mV), where at b9958f6
it ended at code 9 (500.0 mV) on a near tie. At 1.08 V and 125 C the fast
devices' swing barely moves with the DAC code, so every trial there is close
to the threshold, and the longer start hold let the first trial keep bit 4.
The search ends mid-range at every crossing, and the amplitude stays inside
cal_amp's limits with at least 41.3 mV of margin. The power limit of 9 mW
holds at tt only; at 1.32 V and 125 C the macro draws 9.5 to 11.0 mW.

## Blocks

| crossing | startup t100 (ns, <= 100) | tank noise (pA/rtHz) | DAC top current code 0 / 31 (mA) | filter drop (mV) | detector trip (mV) | comparator offset (mV) / gain (dB) / delay, the larger of rise and fall (ns) | LO swing, buffer bench (mV) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 71.1 | 8.37 | 0.62 / 1.97 | 0.40 | 485.0 | +0.01 / 43.8 / 20.9 | 480.9 |
| ff_lowv_hot | 47.1 | 10.91 | 0.88 / 2.68 | 2.45 | 515.3 | -0.74 / 43.0 / 18.0 | 385.4 |
| ss_bcs_passives | 53.2 | 10.92 | 0.73 / 2.23 | 0.30 | 497.3 | -0.27 / 42.4 / 19.7 | 379.7 |
| ff_wcs_passives | 43.5 | 10.94 | 1.00 / 3.03 | 3.98 | 505.5 | -1.27 / 44.4 / 17.7 | 475.5 |
| tt_highv_hot | 45.2 | 10.90 | 0.92 / 2.82 | 1.12 | 498.5 | -1.07 / 44.1 / 18.2 | 430.8 |

The startup, DAC current and filter drop columns are from 00b173a, the
others from b9958f6. Every row that these benches carry is met at every
crossing. The drop that the DAC units' gate leakage makes across the bias
filter is at most 3.98 mV (ff_wcs_passives), under the plan's 5 mV. With
two resistors in the filter it had reached 7.88 mV there (docs/failures.md).

## Coil capacitance (tune bench at ss_cold, 50 fF a side)

| band | trim | lowest (GHz) | highest (GHz) | margin low / high (MHz) |
|---|---|---|---|---|
| 0 | 1 | 1.1125 | 1.2098 | 17.53 / 9.82 |
| 1 | 1 | 1.1713 | 1.2820 | 18.68 / 12.03 |

Both bands still cover their ranges; band 0's upper edge keeps 9.8 MHz,
just under the 10 MHz aimed at, against 12.8 MHz without the coil's
capacitance.

## Worst trim alignment (tune bench at ss_cold)

The same hook moves both bands down by about half a trim step, so that the
trim grid sits as badly against the bands as the process can place it
(design review P5): `signoff sim signoff/crossings.toml tune --corner
ss_cold --at coil_c=90f`, and again with 110f, at 00b173a.

| capacitance a side | band | trim | lowest (GHz) | highest (GHz) | margin low / high (MHz) |
|---|---|---|---|---|---|
| 90 fF | 0 | 0 | 1.1230 | 1.2222 | 7.00 / 22.24 |
| 90 fF | 1 | 1 | 1.1689 | 1.2794 | 21.09 / 9.35 |
| 110 fF | 0 | 0 | 1.1220 | 1.2210 | 7.97 / 21.02 |
| 110 fF | 1 | 1 | 1.1677 | 1.2780 | 22.29 / 8.01 |

At 90 fF band 0's search moves to trim 0 and keeps 7.00 MHz at its low edge;
band 1 keeps 8.01 MHz at 110 fF. Both bands stay covered with about half a
trim step (7 MHz) to spare, as the 1.05 pF of varactor swing was chosen for.

## The centred trip and the cut buffer (2026-12-26)

The threshold resistor R_T went from 37 to 40.7 um and the buffer's tail
from 1.5 to 0.8 mA with 500 ohm loads. The detector's and the buffer's own
benches ran at the five crossings at 54b3e8c (`signoff sim
signoff/crossings.toml pkdet_level buf_lo --corner ss_lowv_cold,ff_lowv_hot,ss_bcs_passives,ff_wcs_passives,tt_highv_hot -j 3`):

| crossing | detector trip, sine-driven (mV) | LO swing, buffer bench (mV, >= 300) |
|---|---|---|
| ss_lowv_cold | 534.9 | 423.7 |
| ff_lowv_hot | 571.6 | 357.6 |
| ss_bcs_passives | 552.5 | 351.8 |
| ff_wcs_passives | 560.8 | 437.3 |
| tt_highv_hot | 553.6 | 396.8 |

In the macro the trip sits some 30 mV under the sine-driven figure, as
before, so the calibrated swing at these crossings should lie near 505 to
540 mV. The redesigned tank (AC-coupled varactor slices, common-mode hold)
and the cal bench at the crossings were not run again for this change, nor
the worst trim alignment; the next section runs them.

## The band-scaled DAC (2026-12-26)

The DAC's replica current now depends on the band pin (band 1 at 0.90 of
band 0's), its base went from 18 to 24 units, and the extracted netlists
merge parallel and chained resistors. Every bench that the tank, the DAC or
the search touches ran again at the five crossings from commit fef8c04, with
vco_core, vco_tank and vco_idac drawn and extracted (`signoff sim
signoff/crossings.toml startup tank_noise idac_dc pkdet_level cmp_sweep
buf_lo cal --corner ss_lowv_cold,ff_lowv_hot,ss_bcs_passives,ff_wcs_passives,tt_highv_hot -j 3`).

| crossing | final code | amp_mv (400 to 600) | cmp_end (0) | vthr - vdet (mV) | lo_mv (>= 300) | f (GHz) | power (mW) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 25 | 491.2 | 0 | +3.86 | 463.9 | 1.1447 | 7.31 |
| ff_lowv_hot | 18 | 555.6 | 0 | +0.55 | 403.0 | 1.1762 | 8.89 |
| ss_bcs_passives | 17 | 517.2 | 0 | +2.80 | 395.8 | 1.2006 | 7.39 |
| ff_wcs_passives | 15 | 547.3 | 0 | +0.07 | 494.7 | 1.1186 | 11.50 |
| tt_highv_hot | 11 | 525.0 | 0 | +2.24 | 448.6 | 1.1599 | 9.85 |

The search ends inside the range at every crossing, and the swing keeps
cal_amp's limits with at least 44.5 mV of margin. At the two fast, hot
crossings the swing lies above the 540 mV that the project's cal_centred
asks at the sign-off corners (555.6 and 547.3 mV): the sine-driven trip is
highest there (571.6 and 560.8 mV below), and the trip, not the DAC's step,
sets where the search ends. At 1.32 V and 125 C the macro draws 9.9 to
11.5 mW, against the 9 mW that holds at tt.

| crossing | startup t100 (ns, <= 100) | tank noise (pA/rtHz) | DAC top current code 0 / 31, band 0 (mA) | filter drop (mV) | detector trip, sine-driven (mV) | comparator offset (mV) / gain (dB) / delay, the larger of rise and fall (ns) | LO swing, buffer bench (mV) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 63.2 | 8.45 | 0.94 / 2.06 | 0.42 | 534.9 | +0.01 / 43.8 / 20.9 | 423.7 |
| ff_lowv_hot | 36.0 | 11.68 | 1.34 / 2.85 | 2.59 | 571.6 | -0.74 / 43.0 / 18.0 | 357.6 |
| ss_bcs_passives | 46.1 | 11.32 | 1.11 / 2.37 | 0.32 | 552.5 | -0.27 / 42.4 / 19.7 | 351.8 |
| ff_wcs_passives | 32.6 | 11.38 | 1.51 / 3.21 | 4.20 | 560.8 | -1.27 / 44.4 / 17.7 | 437.3 |
| tt_highv_hot | 36.4 | 11.17 | 1.39 / 2.98 | 1.18 | 553.6 | -1.07 / 44.1 / 18.2 | 396.8 |

Every row that these benches carry is met at every crossing. The filter's
drop stays under the plan's 5 mV (4.20 mV at ff_wcs_passives). The
comparator and the buffer did not change; their figures equal those above.


The worst trim alignment ran again with the AC-coupled tank (`signoff sim
signoff/crossings.toml tune --corner ss_cold --at coil_c=C`, fef8c04). A trim
step is now about 11 to 13 MHz, and each band spans some 135 MHz at ss_cold
against the 70 or 80 MHz that it must cover, so three capacitances a side
were run to move the trim grid across most of a step:

| capacitance a side | band | trim | lowest (GHz) | highest (GHz) | margin low / high (MHz) |
|---|---|---|---|---|---|
| 90 fF | 0 | 1 | 1.0940 | 1.2297 | 36.02 / 29.75 |
| 90 fF | 1 | 1 | 1.1511 | 1.3029 | 38.86 / 32.90 |
| 130 fF | 0 | 0 | 1.1036 | 1.2420 | 26.38 / 41.98 |
| 130 fF | 1 | 1 | 1.1490 | 1.3002 | 41.04 / 30.23 |
| 170 fF | 0 | 0 | 1.1017 | 1.2396 | 28.27 / 39.59 |
| 170 fF | 1 | 0 | 1.1605 | 1.3141 | 29.54 / 44.15 |

Both bands stay covered with at least 26.4 MHz at every alignment run. The
DAC's range holds there too: code 31 clears the trip by 41.6 to 43.6 mV,
code 0 stays 226.5 mV or more under it, and one code moves the swing by at
most 13.14 mV. A run with 50 fF a side (the coil's own capacitance,
`make crossings-coil`) was not repeated: the runs above carry more
capacitance than it and keep every margin.

The cal bench's 20 mismatch samples at ss_hot and at ff_cold (`signoff sim
signoff/vco.toml cal --corner ss_hot,ff_cold --samples 20 -j 4`, fef8c04):
at ss_hot amp_mv 498.4 to 529.8, final codes 22 to 27, power 7.86 to 8.29
mW; at ff_cold amp_mv 508.3 to 538.9, final codes 3 to 8, power 8.48 to 9.06
mW; cmp_end 0 in every sample at both corners. Every sample lies inside
cal_centred's 460 to 540 mV, with 1.1 mV to spare at ff_cold (sample 18).
vthr - vdet at the end runs from -4.8 to +6.4 mV: where it is negative the
sample's comparator offset holds cmp at 0 with vdet over vthr, inside one
LSB (about 4.4 mV at the detector). The run exits 1 because it also prints
power_band_edge at ff_cold, 9.16 mW, a row whose 9 mW limit the
specification sets at tt only.

## The noise row (2026-12-26)

The noise row peaks at the top of the supply and temperature range, a pairing
that the sign-off corners leave out for fast devices. The noise bench ran at
every pairing of 1.08 and 1.32 V with -40 and 125 C, for typical, slow and
fast devices, each with its corner's passives (`make crossings-noise`, that
is `signoff sim signoff/vco.toml noise --corner tt,ss_cold,ff_cold --at
vdd=1.08,1.32 --at temp=-40,125 -j 4`), with vco_core, vco_tank and vco_idac
extracted at 46dfae6, after the chain's devices were lengthened and the
bias filter doubled. The column before gives the same bench at 9a18944
where it was run.

| devices | passives | VDD (V) | temperature (C) | top current, code 31 (mA) | noise (pA/rtHz, at most 80) | before (9a18944) |
|---|---|---|---|---|---|---|
| tt | typical | 1.08 | -40 | 2.43 | 53.84 | |
| tt | typical | 1.08 | 125 | 2.72 | 59.36 | |
| tt | typical | 1.32 | -40 | 3.05 | 59.81 | |
| tt | typical | 1.32 | 125 | 3.39 | 66.45 | 81.00 |
| ss | worst case | 1.08 | -40 | 2.15 | 50.48 | 59.6 |
| ss | worst case | 1.08 | 125 | 2.45 | 55.57 | 64.5 |
| ss | worst case | 1.32 | -40 | 2.77 | 57.21 | |
| ss | worst case | 1.32 | 125 | 3.02 | 62.73 | |
| ff | best case | 1.08 | -40 | 2.70 | 57.20 | |
| ff | best case | 1.08 | 125 | 3.07 | 64.30 | |
| ff | best case | 1.32 | -40 | 3.33 | 63.00 | 79.2 |
| ff | best case | 1.32 | 125 | 3.94 | 74.70 | 93.05 |

The worst pairing is fast devices at 1.32 V and 125 C, 5.30 pA/rtHz under
the limit; the own row noise_hot_1v32 holds it and typical devices there in
CI. The rows at 9a18944 marked with one decimal are the CI run at f8f567e
(ss at 1.08 V and -40 C is ss_cold, at 125 C ss_hot, ff at 1.32 V and -40 C
ff_cold), with the same circuit as 9a18944. The top current includes about
0.14 mA that the cut-off PMOS pair leaks into the sensor at 1.32 V and 125
C with fast devices (an operating point read at 9a18944; the pair has not
changed), and the bench counts that leakage's noise too.

The DAC units' longer gates leak more into the bias filter. At code 31 the
drop across the filter resistor is 3.99 mV with fast devices and 1.95 mV
with typical devices at 1.32 V and 125 C (`S idac_dc --corner ff_cold,tt
--at vdd=1.32 --at temp=125`, 46dfae6), under the plan's 5 mV at the
pairings the specification names. At the crossed pairing of fast devices
with worst-case passives (ff_wcs_passives, `signoff sim
signoff/crossings.toml idac_dc`) it is 6.69 mV, over 5 mV: the rhigh
resistor is largest there. The drop lowers the units' current against the
replica's, which the search removes.
