# Design failures met on the way

Each note: what failed, its cause, and the fix. Figures name the run that made them.

## Detector replica ran at the wrong current density (vco_pkdet)
- Seen: with the replica at 1/7 of a follower's mean current density (the plan's
  figure), its V_GS sat below the followers' instead of above, so the threshold
  moved the wrong way and the trip amplitude drifted with temperature.
- Cause: the followers' output sits (nU_T/2) ln(2 pi A / (2 nU_T)) below the
  peak; to cancel that shortfall the replica's V_GS must be larger than theirs,
  that is at a higher current density, not a lower one.
- Fix: the replica is one follower finger at about 6 times the followers' mean
  density. Run `signoff sim signoff/vco.toml pkdet_level --corner tt --at
  temp=-40,27,125` (2026-12-24): trip at 506.2, 504.9 and 512.2 mV.

## Follower gain is 1/n, not 1 (vco_pkdet)
- Seen: the threshold resistor sized for a gain of 1 put the trip near 640 mV.
- Cause: the followers' bodies sit on VSS, so their gain is 1/n (about 0.71).
- Fix: the threshold resistor RT is about 22 kohm (ithr RT = A / 2n at 504 mV).

## vlnggen made no library from the .sv wrapper (build)
- Seen: `ngspice vlnggen rtl/sar_cosim.sv` wrote a hidden file `.so` and exited 0.
- Cause: vlnggen names the library after the first `*.v` file it is given.
- Fix: the Makefile copies the wrapper to build/cosim/sar_cosim.v, passes `--`
  before the files, and tests that the library exists (vlnggen exits 0 even
  when Verilator fails).

## Reset before the first clock edge was lost in d_cosim (cal bench)
- Seen: with rst_n released before the first clock edge, the search model
  started from its power-up state.
- Cause: Verilator's model takes the asynchronous reset on an event; a reset
  low from time 0 acts only at the first clock edge.
- Fix: the cal bench holds rst_n low across the first clock edge (25 ns) and
  releases it, with en, at 35 ns.

## The search ended at code 30 (cal bench, first run)
- Seen: `signoff sim signoff/vco.toml cal --corner tt --samples 0` ended at code 30
  with 836 mV in the tank: cmp never read 1.
- Cause: while en was low the detector's sinks were off (vbn at VSS), so the
  bench's 10 uA ithr had no path and charged the threshold node to 5 V; vthr was
  still above 2 V when the search decided.
- Fix: the benches wake ithr with en, as the radio's bias generator would; the
  detector's own off-state path for ithr is listed open (pkdet-ithr-off-state).

## The search ended at code 0 with sat (cal bench, second run)
- Seen: code 0, sat 1, 463.6 mV at tt: cmp read 1 at every trial.
- Cause: two things. The DAC's base current (1.5 mA) was sized for R_p,eff of
  145 to 212 ohm, but this tank runs near 240 ohm, so code 0 already gave
  462 mV. And in the macro the detector tripped near 462 mV, not at the 505 mV
  of its sine bench: the positive peaks of the tank waveform stand about
  2 percent above half the differential swing. Static runs at codes 0 to 6
  (200 ns each, vdet against vthr) showed the trip and a slope of 0.40 mV of
  vdet per mV of amplitude.
- Fix: base of the DAC 20 units (I0 about 1.2 mA, `S idac_dc --corner tt`:
  1.195 mA at code 0, 2.90 mA at code 31); threshold resistor RT 45.6 um
  (23.5 kohm). The search then ends at code 7, 481.9 mV at tt.

## A cal run took over 10 minutes (cal bench)
- Seen: the first cal run was stopped by signoff's 10-minute limit.
- Cause: a trrandom noise source every 10 ps forced a breakpoint every step,
  and the XSPICE devices made ngspice cut trtol from 7 to 1.
- Fix: the cal bench starts the oscillator with one kick at enable (the start
  from noise stays the startup bench's), steps of at most 20 ps, and
  `.option xtrtol=7`: 2 min 7 s at tt.

## No start at ss_cold (startup bench)
- Seen: `signoff sim signoff/vco.toml startup --corner ss_cold`: the swing stayed
  near 70 uV for 400 ns at code 16; vbp sat at VDD, so the top source was off.
- Cause: at ss_cold ngspice's operating point failed within its 100 DC
  iterations and fell back to a transient op, which left the DAC's bias
  filter (7 Mohm and 51 pF, a 0.36 ms time constant) far from its state, so
  the DAC gave no current. The circuit itself starts.
- Fix: `itl1=1000` in signoff/vco.toml's simulator options; the operating point
  converges and the start takes 57.3 ns. The filter's slow charge at the first
  power-up is a design point of its own, listed open (idac-filter-charge).

## Top-source noise 2.5 times the limit (noise bench, open, attempt 1 of 3)
- Seen: 196.0 pA/rtHz at tt (`S noise --corner tt`), 198.3 at ff_cold.
- Cause: flicker noise at 100 kHz of the PMOS DAC units (L = 0.5 um, kept short
  because their gate leakage flows through the DAC's bias filter), of the
  vbp diode and of the NMOS fold, each reaching the output through the
  mirror; the plan's 30 pA for flicker was far too low for this kit.
- Fix: not yet. Candidates: an NMOS DAC sinking straight from the vbp diode
  (no fold), longer DAC units with a lower-resistance bias filter.
