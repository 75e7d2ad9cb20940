# Crossings

The sign-off corners pair slow devices with worst-case passives at 1.08 V and
fast devices with best-case passives at 1.32 V and -40 C. The crossings below
take the pairings that those corners leave out. Each was run once, outside
CI, on 2026-12-25 with vco_core, vco_tank and vco_idac drawn and extracted
(C only) and the other blocks as schematics, from commit b9958f6:

- `make crossings-extremes`, that is `signoff sim signoff/crossings.toml
  startup tank_noise idac_dc pkdet_level cmp_sweep buf_lo cal --corner
  ss_lowv_cold,ff_lowv_hot,ss_bcs_passives,ff_wcs_passives,tt_highv_hot`
  (each block's shortest bench and the cal bench);
- `make crossings-coil`, that is `signoff sim signoff/crossings.toml tune
  --corner ss_cold --at coil_c=50f` (50 fF a side of coil capacitance).

- the cal bench's 20 mismatch samples at ss_hot alone, `signoff sim
  signoff/vco.toml cal --corner ss_hot --samples 20` (half of `make
  crossings-mismatch`): amp_mv 446.5 to 475.6 (cal_amp's 400 to 600 held
  with 46.5 mV of margin), cmp_end 0 in every sample, final codes 21 to 24.

- the other half, the 20 samples at ff_cold, on 2026-12-25 from commit
  3d77917 (the circuit as at b9958f6), `signoff sim signoff/vco.toml cal
  --corner ff_cold --samples 20 -j 3`, 96 minutes beside other runs: amp_mv
  448.2 to 483.6 (48.2 mV of margin), cmp_end 0 in every sample, final codes
  6 to 9, power 8.03 to 8.54 mW. vthr_minus_vdet_mv ran from -3.2 to +6.3 mV:
  where it is negative the sample's comparator offset holds cmp at 0 with
  vdet up to 3.2 mV over vthr, inside the one LSB (about 13 mV at ff_cold)
  that a near tie may cost.

| crossing | devices | VDD (V) | temperature (C) | passives |
|---|---|---|---|---|
| ss_lowv_cold | ss | 1.08 | -40 | worst case (the same as the ss_cold corner) |
| ff_lowv_hot | ff | 1.08 | 125 | best case |
| ss_bcs_passives | ss | 1.08 | 125 | best case |
| ff_wcs_passives | ff | 1.32 | 125 | worst case |
| tt_highv_hot | tt | 1.32 | 125 | typical |

## The calibrated macro (cal bench)

| crossing | final code | amp_mv (400 to 600) | cmp_end (0) | vthr - vdet (mV) | lo_mv (>= 300) | f (GHz) | power (mW) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 22 | 439.6 | 0 | +4.50 | 521.4 | 1.1786 | 7.03 |
| ff_lowv_hot | 9 | 500.0 | 0 | -0.21 | 446.7 | 1.1899 | 8.54 |
| ss_bcs_passives | 17 | 463.1 | 0 | +2.44 | 430.7 | 1.2455 | 7.01 |
| ff_wcs_passives | 16 | 485.8 | 0 | +1.03 | 547.9 | 1.1293 | 10.97 |
| tt_highv_hot | 13 | 470.2 | 0 | +1.38 | 493.4 | 1.1906 | 9.46 |

At ff_lowv_hot the cal run of `make crossings-extremes` hit the bench's
20-minute limit, with the CI run and the other crossings on the same 8 cores;
run again with a 40-minute limit (`signoff sim` of the same deck through a
scratch configuration that includes signoff/crossings.toml) it finished in
855 s. Its final code 9 sits on a near tie: the settled vthr - vdet is -0.2
to -0.7 mV, inside the comparator's offset there (-0.74 mV), and cmp reads 0.

The search ends mid-range at every crossing, and the amplitude stays inside
cal_amp's limits with at least 39.6 mV of margin. The power limit of 9 mW
holds at tt only; at 1.32 V and 125 C the macro draws 9.5 to 11.0 mW.

## Blocks

| crossing | startup t100 (ns, <= 100) | tank noise (pA/rtHz) | DAC top current code 0 / 31 (mA) | filter drop (mV) | detector trip (mV) | comparator offset (mV) / gain (dB) / delay, the larger of rise and fall (ns) | LO swing, buffer bench (mV) |
|---|---|---|---|---|---|---|---|
| ss_lowv_cold | 71.1 | 8.37 | 0.62 / 1.97 | 0.80 | 485.0 | +0.01 / 43.8 / 20.9 | 480.9 |
| ff_lowv_hot | 47.1 | 10.91 | 0.88 / 2.67 | 4.86 | 515.3 | -0.74 / 43.0 / 18.0 | 385.4 |
| ss_bcs_passives | 53.2 | 10.92 | 0.73 / 2.23 | 0.60 | 497.3 | -0.27 / 42.4 / 19.7 | 379.7 |
| ff_wcs_passives | 43.5 | 10.94 | 1.00 / 3.01 | 7.88 | 505.5 | -1.27 / 44.4 / 17.7 | 475.5 |
| tt_highv_hot | 45.2 | 10.90 | 0.92 / 2.81 | 2.23 | 498.5 | -1.07 / 44.1 / 18.2 | 430.8 |

Every row that these benches carry is met at every crossing. One figure of
the plan is not: the drop that the DAC units' gate leakage makes across the
bias filter reaches 7.88 mV at ff_wcs_passives (4.86 mV at ff_lowv_hot)
against the plan's 5 mV, because the worst-case rhigh is higher while the
fast devices leak most at 125 C. It moves the DAC's current, which the
search absorbs; it is listed in signoff/pending.

## Coil capacitance (tune bench at ss_cold, 50 fF a side)

| band | trim | lowest (GHz) | highest (GHz) | margin low / high (MHz) |
|---|---|---|---|---|
| 0 | 1 | 1.1125 | 1.2098 | 17.55 / 9.82 |
| 1 | 1 | 1.1714 | 1.2821 | 18.60 / 12.05 |

Both bands still cover their ranges; band 0's upper edge keeps 9.8 MHz,
just under the 10 MHz aimed at, against 12.8 MHz without the coil's
capacitance.
