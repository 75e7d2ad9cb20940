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

This is the first cut of the whole circuit at the typical corner: six leaf
blocks as transistors, the search as SystemVerilog in ngspice's d_cosim. It is
not drawn yet; no block is polished. What is open is listed in
`signoff/pending`, which CI prints.

## Block diagram

```
  iref ──► vco_idac ──vbp──► vco_core ◄── VDD               en, d[4:0] ─► vco_top
 (bench)   5-bit DAC, fold   top PMOS source (x2 of the     ▲  (kit buffers)
           vbp diode, en     vbp diode) + filter C          │
           ──vbn──► (bias)   PMOS pair ═╗                    │ d[4:0], done, sat
                                        ║ outp/outn ══ coil 3.26 nH (lumped, Q 7.7)
  vtune, band, trim[2:0] ──► vco_tank ══╣                  sar_cal (SV, d_cosim)
                             PMOS varactors, band and       ▲ en (synchronised), start
                             trim cap_cmim (NMOS switches)  │
                             NMOS pair ═╝──tail── coil 1 nH ∥ cap_cmim (2f0)
                                        ║                   │ cmp (kit inverter)
  ithr ──► vco_pkdet: AC-coupled followers ──vdet─┐          │
 (bench)   replica + ithr·R_rppd ─────────vthr─┴─► vco_cmp (5T OTA) ─┘
                                        ║
                             vco_buf (CML, AC-coupled) ══ lop/lon ══► mixer input (bench load)
```

## Results

Every figure below is from the schematic (with junction areas and estimated
wire loads); nothing is extracted yet, and the real-number model does not
exist yet. Limits are the specification's (`signoff/vco.limits.toml`, an exact
copy of the locked file). Each figure is from the runs of 2026-12-24 on this repository (the whole of CI,
and the command in the last column run alone, which gave the same figures), where `S` stands for
`signoff sim signoff/vco.toml` and C for each corner named. The margin is to
the nearer limit at the worst corner; a negative margin is a miss, listed in
`signoff/pending`.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold | margin | kind | run |
|---|---|---|---|---|---|---|---|---|---|
| function_tt | LO swing at the mixer input after calibration (mV) | >= 300 | 504.6 | | | | +204.6 | schematic | `S cal --corner tt --samples 0` |
| function | the same at every corner (mV) | >= 300 | 504.6 | 547.5 | 530.6 | 466.5 | +166.5 | schematic | `S cal --corner C --samples 0` |
| cal_amp | tank amplitude after calibration (mV) | 400 to 600 | 481.9 (code 7) | 604.45 (code 24) | 553.8 (code 17) | 446.1 (code 0, sat) | -4.45 | schematic | `S cal --corner C --samples 0` |
| cal_amp_mismatch | the same, 20 fixed-seed mismatch samples at tt (mV) | 400 to 600 | 435.4 to 508.6 | | | | +35.4 | schematic | `S cal --corner tt --samples 20` |
| power | supply power at the calibrated code (mW) | <= 9 | 6.01 | | | | +2.99 | schematic | `S cal --corner tt --samples 0` |
| startup | enable to 100 mV differential, code 16 (ns) | <= 100 | 43.1 | 53.9 | 57.3 | 35.0 | +42.7 | schematic | `S startup --corner C` |
| noise | top source output noise at 100 kHz, code 31 (pA/rtHz) | <= 80 | 196.0 | 168.4 | 164.9 | 198.3 | -118.3 | schematic | `S noise --corner C` |
| band0_low | lowest band-0 frequency, Vtune 0.1-1.1 V (GHz) | <= 1.13 | 1.1069 | 1.1075 | 1.1138 | 1.0997 | +0.0162 | schematic; the row asks extracted | `S tune --corner C` |
| band0_high | highest band-0 frequency (GHz) | >= 1.20 | 1.2233 | 1.2152 | 1.2042 | 1.2210 | +0.0042 | schematic; the row asks extracted | `S tune --corner C` |
| band1_low | lowest band-1 frequency (GHz) | <= 1.19 | 1.1693 | 1.1754 | 1.1854 | 1.1656 | +0.0046 | schematic; the row asks extracted | `S tune --corner C` |
| band1_high | highest band-1 frequency (GHz) | >= 1.27 | 1.2967 | 1.2941 | 1.2833 | 1.3019 | +0.0133 | schematic; the row asks extracted | `S tune --corner C` |
| model_freq | model against the extracted core (%) | <= 1 | not built | | | | | model | |
| phase_noise (stretch) | Leeson estimate at 1 MHz (dBc/Hz) | <= -120 | not built | | | | | estimate | |

The trim codes chosen by the tune bench: band 0 at 3 (tt), 1 (ss_hot), 2
(ss_cold), 6 (ff_cold); band 1 at 3, 1, 2, 5. The tune bench runs at DAC code
16; running it at each corner's calibrated code is listed open.

Run times (2026-12-24): a cal run alone on one thread took 2 min 7 s (`time S
cal --corner tt --samples 0`), within the 3 minutes asked. The whole of CI
(`bash .ci/run` in a clean clone, with an empty HOME) took 712 s on 8 cores,
within the 30 minutes asked; its log ends with each bench run's time (design
review B5): under the load of eight runs at once a cal run took 142 to 187 s,
tune 170 to 207 s, startup 67 to 86 s, noise 16 to 26 s.

## Using it

Two commands do all the set-up on a fresh machine of this project's kind:

- `make sim`: the whole circuit calibrating at typical; prints the amplitude
  (amp_mv), frequency (f_ghz), LO swing (lo_mv), power (p_mw), the final code
  and sat.
- `make test`: what CI runs: the extractors' tests (`tclsh tests/all.tcl`), the
  design review's own benches (`make review`), then the whole sign-off
  (`signoff run signoff/vco.toml`) and each bench's run time.

`make netlists` writes the six leaves' netlists from xschem into build/xschem;
`make cosim` builds the search for d_cosim with `ngspice vlnggen`.

## Sign-off

The project needs `signoff`, the sign-off tool installed on this machine
(`signoff help`). `signoff run signoff/vco.toml` runs every bench at every
corner and the mismatch samples and holds each figure to the specification.
Its last line is the verdict: only a last line of `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed is on the pending list;
it is not a sign-off.

## Files

- `xschem/`: the six leaf blocks, one a file. `vco_core` and `vco_tank` are
  hand-written; `vco_idac`, `vco_buf`, `vco_pkdet` and `vco_cmp` are typed out
  by the scripts in `xschem/gen/` (each says so in its title), from a device
  list that carries each size's reason.
- `spice/`: hand-written levels above: `vco_top.spice` (the macro),
  `coils.spice`, `wireloads.spice`, `sar_cal_dig.spice` (the d_cosim bridges).
- `rtl/`: `sar_cal.sv` (the search) and `sar_cosim.sv` (its d_cosim wrapper).
- `benches/`: plain ngspice decks and the Tcl trim-search bench.
- `extract/`: `freq.tcl` and `amp.tcl`, the frequency and amplitude
  extractors (product code), tested by `tests/extract.test`.
- `signoff/`: `vco.toml` (the configuration), `vco.limits.toml` (locked copy),
  `pending` (open items).
- `docs/`: `review.md` (each design-review finding, its test and status),
  `failures.md` (design failures met, cause and fix).
