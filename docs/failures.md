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
