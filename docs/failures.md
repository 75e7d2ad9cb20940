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

## Top-source noise 2.5 times the limit (noise bench, met at attempt 2)
- Seen: 196.0 pA/rtHz at tt (`S noise --corner tt`), 198.3 at ff_cold, in
  the first cut (attempt 1).
- Cause: flicker noise at 100 kHz of the PMOS DAC units (L = 0.5 um, with no
  degeneration), of the vbp diode and of the NMOS fold, each reaching the
  output through a mirror of ratio 2, so the diode's share counted twice.
- Fix (attempt 2): mirror ratio 1 (the vbp diode is two copies of the core's
  top device, L = 2 um), fold at L = 4 um, and each DAC unit degenerated by
  about 300 mV across its own rppd, so the resistor sets the unit current
  and the unit's and the bias filter's flicker reach the output divided by
  about three. The filter was 2.0 Mohm of rhigh (its drop from the units' gate
  leakage was 1.9 mV at tt, `S idac_dc --corner tt`), later halved (see the
  filter's drop below). Noise at code 31 on
  2026-12-25: 68.0 pA/rtHz at tt, 60.9 ss_hot, 57.5 ss_cold, 72.8 ff_cold
  (`S noise --corner C`), with the shares at tt of 35.5 top source, 34.9 vbp
  diode, 31.8 fold, 31.7 DAC, 10.8 reference path. Attempt 3 was not needed.
  The ratio-1 mirror adds about 1.8 mW at tt (7.75 mW in the cal run).

## The threshold sat at code 5: no step of the loop-step bench flipped cmp
- Seen: with the rebuilt detector, the cal search ended at code 5 at tt and
  code 2 at ff_cold, and `S loop_step --corner tt` stopped with "no step flips
  cmp", since its steps span codes 8 to 24.
- Cause: the detector's new replica and threshold path put the trip some 8
  codes lower than the first cut's, and the DAC's base was sized for the old
  trip.
- Fix: the DAC base went from 20 to 13 units (390 uA less at tt). The
  search now ends at code 13 at tt, 21 at ss_hot and 7 at ff_cold, leaving at
  least 7 codes to each rail.

## A two-cycle trial decided a near tie short of its settled level (cal bench, ss_hot)
- Seen: `S cal --corner ss_hot` with two-cycle trials: trial code 24 met its
  deciding edge with vthr - vdet = +0.01 mV and still falling, so bit 3 was
  kept; at the end the settled loop read -1.3 mV at code 24 and cmp_end = 1.
  The loop-step bench gave a settled cmp within 34 ns at every corner, but it
  steps 8 codes, far from a tie.
- Cause: after a step vdet closes its last millivolt slowly. The DAC's top
  current leaves 0.2 % of its step for hundreds of ns (`S idac_step`), and
  vthr's RT CT filter (39 ns) follows the tank's common mode late.
- Fix: sar_cal's TRIAL_CYCLES went to 3 (150 ns). At ss_hot the search ends
  at code 21 with cmp_end = 0, and with 1.7 mV of margin. The cal run is 1.15
  us and the bracket run 1.95 us.

## Trim code at the rail with the drawn core (tune bench)
- Seen: `S tune --corner ss_cold` with the extracted core chose trim code 0
  for band 0 and left band 1 only 3.7 MHz above 1.27 GHz.
- Cause: the drawn core adds about 0.25 pF across the tank (wiring and
  junctions), two trim LSBs, which the schematic's fixed capacitors did not
  allow for.
- Fix: CF1 and CF2 went from 30.4 x 30.85 um to 29 x 29 um (2 x 1.27 pF).

## The extracted netlist could not be made in a clean clone (make extracted)
- Seen: `signoff extract signoff/vco_core.toml vco_core` failed with "there is
  no file build/extracted/vco_core_merged.spice" on a fresh build folder.
- Cause: the block's sign-off configuration names the merged netlist as its
  extracted view, which is what the extraction is run to make. It worked
  before only because an earlier build had left the file.
- Fix: the extraction runs from layout/extract.toml, which names no extracted
  view; the sign-off configurations keep the merged one.

## The threshold was charged in standby (vco_pkdet)
- Seen: with ithr on from t = 0 and en low, vthr rose to 3.36 V in a scratch
  cal run, since the detector's bias, switched by en, gave ithr no path.
- Cause: the detector took its bias from vbn, which vco_idac pulls to VSS
  while en is low.
- Fix: the detector's bias pin is on iref's diode node, which is on in
  standby (about 70 uA from VDD). The threshold settles before the search,
  and the benches feed ithr from t = 0.

## The detector's bias switched with en took 500 ns to settle (cal bench, ss_hot)
- Seen: with the detector on vbn, `S cal --corner ss_hot` ended with cmp_end =
  1 at -1.37 mV, after vthr drifted about 2.5 mV during the search.
- Cause: at enable the threshold path (RT, CT and the 48u/8u mirror) started
  from zero and was still settling 500 ns later.
- Fix: as above, the detector is biased in standby; at ss_hot the margin then
  held 7.3 to 8.4 mV from 300 ns on.

## A slow vdet tail from the coupling network (cal bench, tt)
- Seen: cmp_end = 1 at -0.65 mV at tt with 50 kohm gate resistors.
- Cause: the followers' gates take their bias through RGP and RGN; at 50 kohm
  with 0.39 pF the gate's mean settles in tens of ns after each amplitude
  step and left vdet 1 mV short at the deciding edge.
- Fix: RGP and RGN at 20 kohm (corner near 20 MHz).

## Two Verilator libraries in one ngspice run crashed it (cal_bracket bench)
- Seen: ngspice exited with signal 11 when the bracket bench loaded sar_cal's
  library and a second library for the bench's hold.
- Cause: two vlnggen libraries in one process.
- Fix: one library (benches/bracket_cosim.sv) holds sar_cal and the bench's
  own hold of the code.

## The loop-step bench read the tank's ripple as settling (loop_step)
- Seen: the top current read across the tail coil never stayed inside 1 % of
  its final value, so t_dac came out as the whole step.
- Cause: the tail current carries the 2.4 GHz ripple of the oscillation.
- Fix: benches/loop_step_post.tcl takes the mean over each oscillation
  cycle before the 1 % test.

## Varactor swing short of 1.05 pF (tank_cv bench)
- Seen: 1.03 pF at tt with 480 um varactors, 1.0465 pF at ss_hot with 520 um.
- Cause: at a 600 mV swing the inversion-mode varactor's C-V is averaged
  over the swing, which flattens it.
- Fix: 540 um a side: 1.161 pF at tt, 1.087 pF at ss_hot, the least corner.

## The extracted core ran five times slower than its schematic (startup)
- Seen: startup with Magic's netlist of vco_core took 6 to 8 minutes a corner.
- Cause: Magic writes one device a finger (hundreds of small devices).
- Fix: layout/merge_fingers.tcl merges parallel fingers into one device each,
  keeping every capacitance; the benches simulate the merged netlist.

## Magic's rppd was no device (vco_tank, vco_idac layouts)
- Seen: LVS of the first tank layout found none of its ten rppd.
- Cause: Magic writes rppd without SalBlock (28/0) and EXTBlock (111/0), and
  rhigh without nSD (7/0); the kit's GDS-layer technology has no SalBlock
  output either.
- Fix: each script writes the resistor layers that Magic leaves out into a
  small GDS cell, reads it back with `gds readonly true` and places it, as
  the kit's PCell draws them (SalBlock 0.2 um beside the body, EXTBlock 0.18
  um around the poly).

## Metal2 of the kit's MOS generator too close to its gate strap (M2.b)
- Seen: 1104 M2.b errors in the tank's varactor unit (2 um fingers, L 0.5
  um) and 1790 in the DAC's 2, 4.4 and 10 um fingers.
- Cause: with full via coverage the generator runs the source and drain
  Metal2 to 0.105 to 0.15 um from the gate strap.
- Fix: via coverage of 80 to 90 % (`viasrc`, `viadrn`), which leaves 0.25 um.

## Small Metal2 pieces (M2.d) and the tank's Metal1 spacing (M1.b)
- Seen: M2.d on single 0.13 um fingers' gate straps and on resistor and rhigh
  contact pads (0.133 um2 against 0.144); M1.b between the VSS via stack and
  the narrow switch rings of the tank.
- Fix: a Metal2 pad over each such piece; tie rings of at least 8 um
  half-width around the tank's switches.

## Integer division shorted the DAC's ports (vco_idac layout)
- Seen: the first extraction shorted VDD, VSS, iref, en, d0 and vbn.
- Cause: a finger width given as an integer string made Tcl's `expr` divide
  as integers (1/2 = 0), so the source, drain and gate straps of 1 and 2 um
  fingers were drawn on top of each other.
- Fix: the width is made a double before any arithmetic.

## The planted hold-capacitor fault gave no figure at ss_hot (CI, faults)
- Seen: the first clean-clone CI run failed its faults check: with the
  hold capacitor ten times too large, no step of the loop-step bench moved
  cmp at ss_hot, so the bench stopped with an error and loop_settle had no
  value there, which is no catch; at the other corners t_cmp stayed under 90
  ns with the three drawn blocks extracted (with the schematic tank and DAC
  it had read 152.5 ns at ss_hot and 96.1 ns at ss_cold).
- Cause: the threshold sits near code 22 at ss_hot, so the fault's slow vdet
  never crossed it within a step's 200 ns, and the bench treated that as a
  failure to run.
- Fix: the bench prints flips (the steps that moved cmp) and row
  loop_crossed needs at least one at every corner; the fault is aimed at it
  (flips = 0 at ss_hot; t_cmp 160.1 ns at ss_cold).

## CI took far longer than 30 minutes
- Seen: the first clean-clone CI run took 78 minutes on 8 cores, and 121
  with the model, logic and Leeson benches.
- Cause: the cal bench simulates the whole macro for 1.15 us (three-cycle
  trials) with the three drawn blocks extracted, 420 to 610 s a run under
  the load of eight; the sign-off runs it 24 times (four corners, 20 samples),
  the bracket bench (1.95 us, 790 to 960 s) four times, and the loop-step
  bench (1.1 us, 600 to 960 s) eight times with its fault. Trapezoidal
  integration took the cal run from 476 to 264 s alone at tt; larger time
  steps changed nothing (the oscillation's truncation error sets them), and
  reltol 3e-4 moved vthr - vdet by 1 mV.
- Fix, in three more steps, each measured by a clean-clone CI run:
  - KLU with reltol 1e-3 on every transient bench (not on .noise, which KLU
    breaks). Alone at tt the cal run took 441 s with the default solver at
    reltol 1e-4, 259 s with KLU and 173 s with KLU at 1e-3, with the same
    code, amplitude (466.15 mV) and vthr - vdet within 0.02 mV. At 1e-3 the
    20 ps step cap sets every step (rusage: 57,814 time points for 1.15 us),
    so 1e-3 costs nothing in truncation error. The tune, model, leeson,
    startup and loop-step figures at tt moved by at most 0.03 MHz, 0.0012 %
    and 0.7 ns. CI took 37.5 minutes at efee9c3 (with the six-cycle start
    hold, which lengthens the cal and bracket runs by 150 ns).
  - Scheduling: signoff runs each planted fault's corners two at a time, so
    the drawn blocks' configurations and the review benches now start when
    the macro reaches its faults, at low priority and one simulation each;
    the bracket row is included ahead of the project's other rows; the
    model's drive runs take 4 ps steps. 32.2 minutes at 112510e.
  - The cal and bracket benches at a 25 ps step (33 a cycle): against 20 ps
    the same codes and brackets at every corner, the amplitude 1.0 to 1.2
    mV higher. 1546 s (25.8 minutes) at 00b173a, within the plan's 30.

## The DAC filter's leakage drop over 5 mV at a crossing (vco_idac)
- Seen: at the crossing ff_wcs_passives (ff, 1.32 V, 125 C, worst-case
  passives) the units' gate leakage dropped 7.88 mV across the 2.0 Mohm
  rhigh bias filter, against the plan's 5 mV (4.86 mV at ff_lowv_hot).
- Cause: the fast devices leak most at 125 C, while the worst-case rhigh is
  at its highest.
- Fix: one rhigh of 338 um (1.0 Mohm) in place of two, with the same 103 pF,
  so the pole moves from 0.77 to 1.55 kHz. `signoff sim
  signoff/crossings.toml idac_dc --corner C` gives 3.98 mV at
  ff_wcs_passives and 2.45 mV at ff_lowv_hot (0.96 mV at tt). The noise at
  code 31 rises by the reference path's share, which doubles with the pole
  (18.8 pA/rtHz at tt, 10.4 of it the filter resistor): 76.4 pA/rtHz at
  ff_cold against the limit of 80 (`S noise --corner C`, 2026-12-25). The
  filter charges in half the time (0.54 ms to 1 % at tt). The design-review
  bench noise_shares still summed the removed resistor's noise and ngspice
  rejected the deck; it now sums the one.

## The first trial decided on a drifting detector (cal bench, a mismatch sample)
- Seen: once the filter lost a resistor, the kit's mismatch draws fell on
  other devices, so the 20 samples were new ones. In the CI run at c68ab7b
  sample 13 ended at code 16 with cmp_end 1. At the first trial's deciding
  edge, 290 ns after en, vthr - vdet was +1.77 mV and cmp read 0; settled at
  code 16 it was +0.5 to +2.0 mV with the clock's ripple, and cmp read 1.
- Cause: the tank's common mode steps at en, and the step reaches the
  detector's bias node vb through the coupling capacitors and gate
  resistors. vb rises by about 100 mV and relaxes with a time constant near
  70 ns, and vthr and vdet follow it with slightly different time
  constants (`signoff sim` of the startup deck run to 500 ns, saving vb, at
  tt). The tank itself settles within 100 ns. After three start cycles the
  first decision was still 1 to 2 mV from its settled level.
- Fix: sar_cal holds code 16 for six cycles (START_CYCLES = 6), so the first
  decision comes 440 ns after en, and done rises 150 ns later. Its deck run
  by hand with the six-cycle library, sample 13 ends at code 15 with cmp_end
  0 and +7.0 mV, and tt and samples 3, 15 and 18 keep their codes.

## The flow failed under CI's make -j2 (sar_flow)
- Seen: with the review benches run beside the sign-off by `make -j2`, the
  stock flow stopped at once: no rule to make 2_1_floorplan.sdc.
- Cause: the calling make's jobserver reached the flow's make through
  MAKEFLAGS, and the stock flow's Makefile is not safe in parallel.
- Fix: sar_flow.tcl clears MAKEFLAGS, MFLAGS and MAKELEVEL before it calls
  the flow; `MAKEFLAGS=-j2 signoff sim signoff/vco.toml sar_flow` then
  routes with no violation.

## The model read only eight of eleven Vtune points (model bench)
- Seen: the first model run at tt (`S model --corner tt`, scratch) gave the same
  frequency at Vtune 0.85 and 1.1 V, 7.2 % under the extracted VCO at 0.85.
- Cause: model/vco_model.sv sized its Vtune table for 8 points; the bench wrote
  11, and the last three fell outside the array unnoticed.
- Fix: the model stops on any index outside its tables (`$fatal`), and the
  tables are sized for the bench's grids.

## A quasi-static core made the model 2 to 3 % low (model bench)
- Seen: with the core and loads averaged over the swing like the tank (a
  small-signal run at each DC offset), the model read 1.8 to 2.9 % under the
  extracted VCO at tt, and its swing 15 to 29 % low.
- Cause: forced to a DC offset, the core's top node and tail settle to new DC
  values, so the pair's capacitance rose from 1.05 pF to 1.7 pF. In the
  oscillator these nodes sit on the filter capacitor and the 2f0 resonator and
  do not follow. The DC common mode (0.448 V at tt) was also wrong: the swing
  pulls it down to 0.355 V at 0.5 V peak.
- Fix: the core and loads are driven by a full 1.2 GHz sine at eight amplitudes
  and the common mode is moved until the sources carry no mean common-mode
  current, as the coil carries none; the fundamental gives C and G (a
  describing function), and the tank's C-V is taken at that common mode. The
  model then agrees within 0.62 % at tt (`S model --corner tt`, scratch run),
  and its swing within 5 %.

## A finer Vtune grid did not bring the model nearer (model bench)
- Seen: Vtune steps of 0.05 V in place of 0.1 V moved the worst error from
  0.77 % (ff_cold) to 0.86 % (ss_hot, band 1 at Vtune 0.85 V) in scratch runs
  of `S model --corner C`. With the core's drive grid from 0.1 V as well, the
  CI run at d6a150f gave 0.60 / 0.77 / 0.44 / 0.78 % at tt / ss_hot /
  ss_cold / ff_cold, and the one at 00b173a 0.61 / 0.77 / 0.44 / 0.77, so
  the aim of 0.5 % is missed at three corners.
- Cause: the error is not the interpolation. It is largest where the
  varactor's C-V is steepest, which points at what the model leaves out: the
  tank's common mode also swings at 2f0, and the harmonics of the current
  through the nonlinear capacitance pull the frequency.
- Fix: none yet; the finer grid is kept since it is the truer C-V. The row
  (at most 1 %) is met at every corner.

## The logic bench could not read the model's parameters (sar_tb)
- Seen: under Verilator the model stopped with "lacks the coil", although the
  file was complete; Icarus read it.
- Cause: `$fgets` into a wide reg leaves the line right-aligned behind NUL
  bytes, and Verilator's `$sscanf` then scans nothing.
- Fix: the line is read into a `string`, which both simulators scan.

## The model's swing stopped at its lowest grid point (model, sar_tb)
- Seen: `S sar_tb` printed amp_code0_v = 0.2: at codes under about 3 the
  bisection sat on the lowest amplitude of the core's table.
- Cause: the core was driven from 0.2 V peak only.
- Fix: the drive grid starts at 0.1 V.

## An all-PMOS varactor bank stayed at 3.7 to 1 (tank, unit-slice runs)
- Seen: with three PMOS slices biased apart, the best bank reached a Kvco
  ratio of 3.7 at ss_cold, against the aim of 3.
- Cause: the lowest slice's gate cannot go under VSS, so its C-V step sits
  near Vtune 0.4 to 0.5 V at ss_cold and the first quarter has only its tail.
- Fix: slice 1 is an NMOS with its gate on vc_s and its channel coupled and
  held at VSS; it steps at V_TN, about 0.1 V lower (1.7 to 1 in the same runs).

## A small coupling capacitor sharpened the lowest step (tank)
- Seen: 5.1 to 1 at ss_cold with each coupling capacitor at 1.5 times its
  slice's largest C.
- Cause: in series with the varactor, a small Cc compresses the C-V into a
  narrower Vtune span.
- Fix: Cc is about three times the slice's largest C (4.1 to 6.9 pF a side).

## The redrawn tank's layout failed DRC and extraction (vco_tank)
- Seen: Magic extracted a serpentine rhigh with a negative width; the gate
  resistors came out as pieces; then 176 M2.d errors.
- Cause: the serpentine's corners, a series jumper at the node's own end, and
  the kit's rhigh head, whose Metal2 (0.133 um2) is under the minimum area.
- Fix: each gate resistor is 15 straight pieces joined in Metal1 from the top
  end, with a 0.36 x 0.42 um Metal2 pad on every head.

## A schematic-only fault was not measured (slice1_bias_vdd)
- Seen: the patched schematic no longer matched the drawn tank, so signoff
  reported tank_cv as not measured instead of failed.
- Fix: the patch changes the layout script too, and its build is
  `make netlists extracted`.

## The tuning curve sat 50 MHz high after enable (cal bench, AC-coupled tank)
- Seen: at band 0, trim 1, Vtune 0.8522 V at tt, the static runs of the tune
  bench gave 1.130 GHz and the cal bench 1.180 GHz, steady over its 1.25 us.
- Cause: with en low the core is off and outp, outn sit at about 0.03 V. At
  enable the common mode rises to about 0.37 V, and the step couples through
  the coupling capacitors onto the varactors' biased nodes, whose bias
  network (2 Mohm) takes about 15 us to restore them. The static benches
  start from the operating point with en high, so they never see the step.
- Fix: a common-mode hold for the off state (next note).

## A common-mode hold for the off state (cal bench, vco_tank)
- Tried: resistors from outp and outn to tap2 (0.4 V). With en low the core's
  NMOS pair acts as a diode to VSS and held the tank at 0.15 V (1 Mohm) to
  0.28 V (10 kohm), so most of the step stayed.
- Fix: 10 kohm from outp and outn to VDD, which holds the tank at 0.345 V at
  tt (0.32 to 0.44 V over the corners) against about 0.36 V running. The cal
  bench at band 0, trim 1, Vtune 0.8522 V then gave 1.1592 GHz against a
  settled 1.1563 GHz (20 kohm left 1.1626 GHz). The cost is about 85 uA a
  resistor, 1 % of the tank's Q and about 0.3 mW, and with en low the same
  170 uA (an open item until the sleep mode switches it).
- Note that the static benches start from the operating point with en high,
  where the tank sits at 0.45 V, and leave the coupled nodes about 66 mV low
  once it oscillates: they read some 12.6 MHz under the settled curve at
  band 0's low end (tt). The model bench now holds the same charge (below).

## The model's tank table went flat (model bench, AC-coupled tank)
- Seen: model_freq 1.70 % at tt with the new tank (at most 1 %).
- Cause: the table was a small-signal .ac at a DC differential offset, which
  no longer reaches the varactors through the coupling capacitors. Stepping
  the offset in a transient still gave 1.58 %: the coupled nodes also follow
  the common mode's fall from 0.448 V to 0.358 V in the extracted VCO's run.
- Fix: one transient a Vtune starts from the operating point at the DC
  common mode, moves the common mode with the charge held, then steps the
  offset; a 10 mV probe at 1.2 GHz is demodulated over two cycles for C and G
  (trapezoidal and KLU, since gear's damping reads as G). 0.44 to 0.70 % over
  the corners. The same bench on the old tank gives 1.26 % at tt, since its
  5 kohm feed recovers within the run: the bench is for this tank.

## loop_step saw no crossing at the slow corners (loop_step)
- Seen: flips 0 at ss_hot and ss_cold, so loop_crossed failed.
- Cause: with the lossier varactor bank the trip at Vtune 0.6 V lies above
  code 24, the bench's top step.
- Fix: the steps go 16, 24, 31, 24, 16, 8, 0; at ss_hot and ss_cold the
  steps 24 to 31 and back cross the trip (19.6 and 26.7 ns to a settled cmp).

## The DAC's unit did not scale with its width (idac generator)
- Seen: scaling the unit's width and resistor left its current unchanged.
- Cause: the generator sized the reference leg from the same parameters, and
  a unit copies the leg's current density.
- Fix: the reference leg has its own width and resistor parameters.

## The command benches' shared runner ran one deck at a time (command.tcl)
- Seen: two decks given to run side by side ran in turn.
- Cause: the list of running jobs held a name and a pipe for each job, so it
  reached the limit at half the jobs; and a read pipe with its output
  redirected is refused by Tcl.
- Fix: the limit counts pairs, the pipe is opened for writing, and a test
  times two decks side by side.

## The tune bench's band-end runs landed off their frequency (tune)
- Seen: runs at the Vtune read from the sweep missed the specified frequency
  by up to 46 MHz at code 0, and one secant jumped to Vtune -13.1 V.
- Cause: the swing moves the frequency, a 30 ns run reads 5 to 25 MHz high
  while the varactors' feed recovers, and the curve's knee moves at a small
  swing.
- Fix: a guarded secant (kept only if it brackets the target or keeps half
  the sweep's slope, steps of at most 0.2 V), a settled 100 ns run, and the
  swing carried to the frequency along the short runs. The trip is read on
  the segment through a third run that brackets vdet = vthr, since the
  straight line from code 0 to 31 missed it by 10 to 25 mV.

## The hold-capacitor fault escaped loop_crossed (CI at f0aef4e)
- Seen: the planted fault hold_cap_m10 (the detector's hold capacitor ten
  times too large) no longer failed loop_crossed.
- Cause: with the steps through code 31, loop_step now crosses the trip at
  every corner, with or without the fault; the fault shows in the settling
  time instead (107 and 156 ns at two corners, against 36.6 ns at worst).
- Fix: the fault's entry names loop_settle, the row that guards the
  settling; the bench and its limits are unchanged.

## One DAC code moved the swing by more than 17 mV (dac_lsb, vco_idac)
- Seen: once the DAC's range was set for both bands, one code moved the
  swing by up to 18.2 mV at ss_hot (unit 60 uA, base of 13 units), and after
  a smaller unit and a base of 18 by 17.34 mV at tt and 18.56 mV at ff_cold
  (CI at aaeacce), with code 31 only 33.5 mV over the trip at ss_cold.
- Cause: band 1's tank gives about 1.14 times band 0's swing per unit of
  current (its R_p = Q w L is higher), and the swing rises faster at low codes
  than near code 31, so the steepest step lies under the trip. One unit small
  enough for band 1 at ff_cold left code 31 short of the trip at ss_cold in
  band 0.
- Fix: the band pin switches two of the sixteen fingers of the replica's
  sink, so band 1 runs the whole DAC at 0.90 of band 0's current (band_ratio
  0.9026 at tt, `S idac_step --corner tt` at 26fdd2d), and band 0's replica
  current fell by 7 % with the base raised from 18 to 24 units. In the CI
  run at f8f567e (`S tune --corner C`) one code is at most 14.16, 13.07,
  13.14 and 15.07 mV at tt, ss_hot, ss_cold and ff_cold, code 31 clears the
  trip by 44.4 mV at ss_cold and code 0 stays 53.4 mV under it at ff_cold.
  The price is the noise row at code 31: 79.2 pA/rtHz at ff_cold against 80
  (`S noise --corner ff_cold`), where it was 77.5, and a band change that the
  bias filter follows in 0.22 to 0.44 ms before a search gives its final
  code.

## Top source noise over 80 pA/rtHz at 1.32 V and 125 C (noise, vco_idac and vco_core)
- Seen: the noise row, run with the supply and temperature at the top of the
  operating range, gave 93.05 pA/rtHz with fast devices and best-case
  passives and 81.00 with typical devices (`S noise --corner tt,ff_cold --at
  vdd=1.32 --at temp=125`, the bench unchanged, at 9a18944). CI ran the row
  at the four sign-off corners only, where fast devices meet -40 C (79.2).
- Cause: no single stage. On the schematic at that point (`S noise_shares
  --corner ff_cold --at vdd=1.32 --at temp=125 --schematic`) the shares were
  47.0 for the top source (21.3 of it the cut-off PMOS pair's leakage, which
  the bench's sensor also carries), 41.3 for the vbp diode, 40.4 for the DAC
  units, 40.4 for the DAC's reference path and 34.0 for the fold. Against
  -40 C every share grows: the current at code 31 rises from 3.37 to 3.80 mA
  (the weak-inversion sink MBU copies more than its geometric ratio when hot,
  and the bias chain's short devices pass the supply), rhigh's resistance
  falls, which raises its own noise and the bias filter's pole, and the short
  units' flicker rises. The units' rppd gives 9.9 pA/rtHz, so the degeneration
  is not the cause; the lower figure with worst-case passives comes from
  rhigh's higher resistance there.
- Fix: flicker current noise falls as 1/L^2 at a fixed W/L, so the chain's
  devices are lengthened where the loop and the start-up allow it. The top
  source and the vbp diode go from L 2u to 2.5u at the same W, the fold from
  4u to 6u, the DAC units and their replica from 0.5u to 0.7u (W/L kept),
  and MBQ and MBR from 1u to 2u. The bias filter's cmim doubles to 206 pF
  with its 1 Mohm of rhigh kept, so the units' gate leakage still drops under
  5 mV across it at 1.32 V and 125 C (3.99 mV with fast devices; 6.69 mV at
  the crossed pairing of fast devices with worst-case passives). The feed-forward capacitors grow with
  vbp's gate area, and a new one from enb steps vbp at enable for the base's
  24 units, which wins back about 7 of the 17 ns that the larger gate area
  added to the start-up at ss_cold on the schematic. Three other changes were
  tried on the schematic and dropped: a second RC on MBU's gate (its leakage
  through 10 Mohm cut the DAC's current by 6 % at 125 C, which the slow
  corners' range cannot spare), a larger filter resistance (the leakage drop
  would pass 5 mV) and a top source at L 3u (76 ns of start-up at ss_cold on
  the schematic).
- Result, extracted (commit 46dfae6, runs of 2026-12-26): 74.70 pA/rtHz at
  fast devices, 1.32 V, 125 C, the worst of the twelve pairings of 1.08 and
  1.32 V with -40 and 125 C for typical, slow and fast devices (`make
  crossings-noise`, recorded in Crossings, The noise row). The price: the start-up at ss_cold
  went from 63.2 to 74.6 ns, loop_settle at ss_hot from 47.0 to 66.1 ns, and
  the DAC's drawing from 344,370 to 496,064 um2 and the core's from 35,867 to
  41,115 um2.
