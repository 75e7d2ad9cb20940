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
| O4 | model from small-signal C-V against a large-signal VCO | the model and its bench (swing-averaged C-V, series-R term) | later: model not built (listed) |
| O5 | 5T comparator fits neither its bias port nor the kit inverter | first cut: 35.6 dB, -12 mV at ss_hot. Now a two-stage OTA (R6 below) whose output balance sits at the kit inverter's trip; `S cmp_sweep --corner tt,ss_hot,ss_cold,ff_cold`, 2026-12-25: gain 44.2 / 42.4 / 43.8 / 45.7 dB | met: over 40 dB at every corner |

## Limits, errors and mode changes

| # | finding (short) | test or run | status |
|---|---|---|---|
| L1 | the stack does not fit 1.08 V at ss_cold | `S bias_op --corner ss_cold`: top source V_SD 0.208 V mean, 0.195 V least at code 16; `S startup --corner ss_cold`: 57.3 ns to 100 mV (once the operating point converges, see docs/failures.md); sar_cal raises sat at a rail (scratch runs of the smoke deck with a never-rising cmp end at 31 with sat 1) | met at ss_cold (schematic); the logic bench's never-rising cmp is listed with the logic bench |
| L2 | amplitude budget cannot close with the kit's rppd | ithr of the V/R kind (R2 below); `S pkdet_level --corner C`, 2026-12-25: trip 501.1 / 487.7 / 485.0 / 514.7 mV at tt / ss_hot / ss_cold / ff_cold; in the macro see R2 | met at every corner |
| L3 | tank common mode leaves no room for the stages hung on it | same fix as O1 and O3; `S bias_op --corner ss_cold` | met at ss_cold |
| L4 | near-tie leaves the inverter mid-rail at the clock edge | the adc_bridge has one threshold (spice/sar_cal_dig.spice); cmp reaches only the bit under trial (rtl/sar_cal.sv); `S cmp_sweep`: hysteresis about 0.9 mV at tt. The logic bench with random near-tie cmp is not built | partly: bridge and logic built; logic bench later (listed) |
| L5 | the calibration holds at one frequency | cal bench names its condition (band 0, Vtune 0.6 V); `start` restarts the search after a band or trim change (rtl/sar_cal.sv); the in-band drift is a datasheet figure from the model | later: model and datasheet (listed) |

## Budgets

| # | finding (short) | test or run | status |
|---|---|---|---|
| B1 | eta near 1 cannot be reached | replica at about 6 times the followers' mean density (not 1/7: see docs/failures.md); `S pkdet_level --corner tt --at temp=-40,27,125`: trip 549.9 / 550.0 / 559.9 mV, drift +10 / -0.1 mV about 27 C | met for temperature (within +-15 mV) |
| B2 | DAC-and-mirror power broke the noise share | as O2: mirror ratio 1, no RC on vbp; the shares are printed by `S noise_shares --corner tt --schematic` | met, as O2 |
| B3 | a model from small-signal C-V cannot hold 1 % | the model (swing-averaged C_eff, f = f0 sqrt(1 - 1/Q^2)) | later: model not built (listed) |
| B4 | the rppd term is +62/-55 mV, not +-55 | ithr of the V/R kind removes the rppd term (R2 below) | met, as L2 |
| B5 | CI did not fit 30 minutes | sar_cal at 20 MHz, 0.62 us cal transient, kick start, xtrtol kept at 7: one cal run alone 2 min 7 s at tt on one thread (`time S cal --corner tt --samples 0`). `make test` prints each review bench's time and each sign-off run's time (tests/bench_times.sh); the whole of CI in a clean clone took 712 s on 8 cores, with cal runs of 142 to 187 s, tune 170 to 207 s under that load | met |

## Second review of the plan (cases)

| case | what held | fix, test or run | status |
|---|---|---|---|
| 1 | the search could run with the oscillator disabled, and nothing restarted it when en rose | sar_cal takes en through two flops, idles at code 16 with done and sat low while en is low, and searches after each rise of en (rtl/sar_cal.sv). Rows case_enable_after_reset_code and _done in signoff/vco.toml run `S sar_smoke --corner tt` (reset released at 60 ns, en at 100 ns): code 20, done 1. The cal bench enables the macro and the search together, after reset | fixed; the logic bench's reset-before-enable case is listed with the logic bench |
| 2 | band coverage was measured at code 16, not at the calibrated code | the tune bench still runs at code 16, as this first cut's plan states; its description names the rule (run the trim search and Vtune sweep at each corner's calibrated code, held over the sweep) | still open, listed as tune-at-calibrated-code |
