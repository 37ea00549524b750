# Design failures

Each note gives what failed, the cause and the fix. Runs are named by bench and corner.

## Bias held at zero current on power-up
- Seen in the first whole-filter transients at tt: vbp sat at 3.22 V and vbcn at 0.38 V, so every
  OTA was off and the virtual grounds drifted apart by 100 mV.
- Cause: the NMOS cascode gate vbcn was made from a PMOS copy of vbp, while vbp was made through an
  NMOS cascode biased by vbcn. Both rest at zero current, a stable state.
- Fix: a weak always-on PMOS (0.3 by 10 um) lifts vbcn out of that state. It adds under 1 uA to
  the vbcn diode.
- That PMOS in fact added 2.6 to 4.8 uA to the vbcn diode and raised vbcn by 66 to 102 mV. It was
  replaced by a start-up that turns off (below, "Start-up current left in the loop").

## Cascoded reference diode without a path at start-up
- Seen at tt: timestep too small at node ibias during the supply ramp.
- Cause: the 10 uA into ibias went through an NMOS cascode whose gate (vbcn) is not up at that time.
- Fix: the reference is a plain diode-connected NMOS. The copies keep their cascodes, so they run
  about 4% below the bench current, equally for the OTAs and the DAC.

## Transient stalls (timestep too small)
- Seen in `response`, `settle` and `startup` at every corner, with both integration methods, at times
  that move with every small change: timestep too small, "trouble with node ibias".
- The named node is not the cause. ngspice names the first node in its list that has not converged,
  and ibias is the first node of the deck after the supply. With the bench current replaced by a
  voltage source (a diagnostic deck at ff_hot), the same stall named src_p, the next node in the deck.
- Two places were seen in diagnostic decks of the response bench:
  - In the bias start-up at ff, 0.74 to 0.82 us from the start of the supply ramp, when the fold sinks
    turn on and the fold nodes fall 1.3 V within one 20 ns step. It stays with the DAC removed and with
    ideal clock phases in place of the clock generator, and it goes with steps of 5 ns at most
    (ff_cold and ff_hot, trapezoidal at reltol 1e-3, run to 3 us).
  - A few ns after a clock edge, at 13 to 90 us, at reltol 1e-3 with either method and steps of 5 or
    20 ns. There the delay nodes of the earlier clock generator sat 0.4 V above the supply and 0.7 V
    below ground, and the series node of its NOR at -2 V. With ideal clock phases, tt ran 60 us
    without a stall (one run).
- Tried without a cure: an rppd RC between ibias and vbn, 1 pF and 100 MOhm across the bench source,
  the reference diode as two single-finger devices, 2 pF on each bias line, gmin 1e-10, abstol 1e-10,
  vntol 1e-5, itl4 100, xmu 0.4, chgtol 1e-15 and 1e-16 (1e-16 passed the start-up at ff_hot, not at
  ff_cold), KLU, supply ramps of 1 and 10 us, and in diagnostic decks only: no DAC, ideal resistors for
  the rppd divider, induced gate noise off in a copy of the model card, the NOR's series PMOS swapped,
  and a current-starved delay stage.
- The stall is a NaN. With `set ngdebug` the failing point reports "non-convergence, node ibias is
  nan", and once it appears every smaller step fails too, down to 6e-21 s. At one such point (ff_cold,
  1.511 us, trapezoidal at reltol 1e-3) the stall went away with the twelve rppd resistors replaced by
  ideal ones in a diagnostic deck, but at tt, ss_cold and ff_hot the same deck still stalled at 12 to
  17 us, so rppd is not the only source.
- Fix, a workaround at the bench: rshunt of 1 TOhm (a few pA a node), steps of 5 ns at most in
  `response` and `startup`, and commands (`measure/clocked.py`) that repeat a stalled run with the
  next setting of a short list, keeping every attempt's log. A run is judged only when one setting
  runs to the end. The rppd RC was replaced by a vbn diode of its own, and the bias lines keep 2 pF.
- Cause, found with a diagnostic copy of the kit's PSP103 that prints every evaluation with a terminal
  voltage above 50 V (not part of the project): ngspice's OSDI devices take each Newton step from the
  last iterate with no limiting and no prediction, and a failed step does not restore it, so one NaN
  iterate poisons every retry. The huge iterates (50 to 2500 V) came first from the series PMOS node of
  the generator's NOR latch, a few ns after clock edges, and, once the NOR was gone, from the clock
  buffer's output and the latch's pass gate 1.1 to 1.4 ns after every rising clock edge at ff_cold
  (438 in 40 us), where the buffer drives little more than junctions and its edge is far shorter than
  the solver's step.
- Fix, in two parts. The latch's NORs are pass gates with no series stack (`cells/clkgen.sp`; gap
  9.9, 7.7 and 13.2 ns at tt, ff_cold and ss_hot against 9.3, 7.4 and 12.2 ns before, from
  `tests/test_clkgen.py`'s deck), and every clocked bench includes `benches/breakpoints.inc`:
  unconnected pulse sources whose corners fall every 0.5 ns for 2 ns after each clock edge, every
  2 ns up to 38 ns, and every 1 ns over the first 200 ns. Diagnostic runs of the response deck
  (trapezoidal at reltol 1e-3, steps of 5 ns at most, five corners run side by side):
  - NOR latch, comb of 2 ns teeth to 40 ns: two stalls in ten 40 us runs.
  - Pass-gate latch without a comb: eight stalls in ten 40 us runs, at 0.5 to 14 us.
  - Pass-gate latch, comb of 4 ns teeth: four stalls in ten 40 us runs (tt and ff_cold).
  - Pass-gate latch, comb of 2 ns teeth: 35 of 35 runs of 40 us with step limits of 4 to 5.5 ns,
    and 4 of 5 full 230 us runs; ss_hot stalled at 202.001 us, 1 ns after a clock edge.
  - Pass-gate latch, 2 ns comb and 0.5 ns teeth for 4 ns after each edge: no huge iterate at any
    corner in 40 us (diagnostic model), and the full 230 us at every corner (see the README for the
    run time). A slower clock buffer (2 um channels) left 128 huge iterates at ff_cold, and trtol 3
    or reltol 5e-4 left 66 and 138. This comb ran every clocked bench at every corner on the first
    setting in two clean-clone CI runs (0156e39 and 543dca4).
  - The final comb, 0.5 ns teeth for 2 ns and 2 ns teeth to 38 ns: no huge iterate at any corner in
    40 us (diagnostic model), the full 230 us response at every corner and the start-up at ff_cold
    on the first setting (one run each), with 499 to 518 points a clock against 552 to 571.
- The NOR latch was not run with the final comb, so the gate change is not shown to be needed on its
  own. The comb also moves figures that depend on step size: the generator's gap at ff_cold read
  7.12 ns (trapezoidal) without it and 7.72 ns with it, as at 0.05 ns steps, so figures from before
  and after the comb are not compared.
- The fallback settings stay in `measure/clocked.py` and the filter trim, and every clocked run prints
  its solver attempts, time points a clock, Newton iterations a point and seconds a clock.

## Clock generator nodes past the rails
- Seen in the whole filter at tt and in the clock generator alone into 0.7 pF loads: the slow nodes of
  the delay stages reached 0.85 V below ground and 0.6 V above vdd at every edge, and the series node
  of a NOR reached -2 V (-4 V at ff_cold once the delays were changed).
- Cause: the delay stages were inverters of 4 um long devices. When the input switched, their channel
  charge was dumped onto the slow node, which only a MOS capacitor and the next gate held. In the NOR,
  the phase feedback drove the PMOS at the output, so the series node floated when the phase fell and
  followed its gate down.
- Fix: each delay is an rppd resistor into 200 fF of cap_cmim, restored by two inverters that also
  drive the output stages, and the phase feedback drives the NOR's PMOS at vdd. The NOR has since
  become a pass gate with no series node (see the transient stalls above). Every node now stays
  within 300 mV of the rails (`tests/test_clkgen.py`, tt and ff_cold). The generator has 44 devices
  instead of 102.

## No operating point for the clocked filter
- Seen at tt: gmin and source stepping fail and the transient operating point gives NaN on every
  node.
- Cause: the virtual grounds, the CMFB's cmc node and the floating capacitor plates have no DC path.
- Fix: every clocked bench starts with uic from a supply ramp, which is also how the filter powers up.

## rppd bodies outside the card's voltage range
- Seen at tt: the card warns that V(i2,c) exceeds vmax on the vcm divider.
- Cause: two 110 kOhm resistors each dropped 1.65 V.
- Fix: the divider is eight segments of 27.5 kOhm.

## Whole-filter transients too slow for CI
- Seen on the first integrator alone: 2.6 s a clock cycle with gear and reltol 1e-4, 1.3 s with gear
  and reltol 1e-3, and 0.7 s with the default trapezoidal method. On the whole filter at tt: 2.8 s a
  clock with the defaults and 6.9 s with the trapezoidal method at reltol 1e-4 (42 min for the 350
  clocks that `response` ran then). Gear at reltol 1e-4 took 13.3 s a clock in CI.
- Cause: 250 to 800 time points a clock, most of them within 50 ns of each clock edge, at 4 to 6
  Newton iterations a point, and device evaluation takes over 80% of the time. With ideal clock
  phases in a diagnostic deck the filter needed 3 iterations a point, and a clock generator added to
  the same deck, driving 0.7 pF dummy loads while the phases stayed ideal, tripled the run time (20 us
  at tt). It had 102 devices, most of them in five delay stages a phase.
- Fix: the clock generator was rebuilt with RC delays (44 devices), and the DAC steers each bit with
  one inverter and a shared sign stage (55 devices instead of 117), so the filter has 242 PSP devices
  instead of 362. Gear at reltol 1e-4 now takes 8.1 to 8.7 s a clock (five corners run side by side,
  230 clocks each). `response` reads its 200 us window from 30 us and fits the decaying pole pair of
  the start-up transient together with the tones (`measure/response.py`), which cut the run from 350
  to 230 clocks. A plain transform of the same window would still hold the transient.
- The stalls have since been cured (see the transient stalls above), so the clocked benches run on
  the trapezoidal rule at reltol 1e-3. The README's simulation time table has the present figures.

## OTA output common mode off by 45 mV in one clock phase
- Seen in `startup` at tt: OTA2's output common mode sat 45 mV below vcm at the end of p1 and OTA1's
  50 mV above it in p2, close to the 50 mV band of the start-up row.
- Cause: charge injection of the CMFB's switches into cmc and the outputs. The CMFB used the filter's
  transmission gate, which is sized for 0.8 pF capacitors, on its 0.2 pF refresh capacitors.
- Fix: the CMFB has switches of its own, small transmission gates at vcm and the outputs and a small
  PMOS alone at cmref and cmc. The phase-to-phase swing fell to about 4 mV.

## Start-up row read on a switching glitch
- Seen in CI at ff_cold and ff_hot after the clock generator was rebuilt: OTA1's output common mode
  read 52 mV above vcm at every sample to the end of the run, just over the 50 mV band, while it sat
  6 mV from vcm at the end of p2.
- Cause: the bench read each common mode just before p1 fell. By then p1e had fallen 3.7 ns earlier
  and the opening bottom-plate switches had kicked OTA1's common mode up by about 30 mV. With the
  earlier clock generator the same reading was 43 mV against 53 mV at 18.5 us (ff_cold, one
  diagnostic run of 20 us each).
- Fix: the common modes are read just before p1e falls, where the bottom plates open and the next
  stage's sample is frozen. Within each phase the common mode still jumps by 40 to 50 mV at the
  switching and decays over about 300 ns, with either clock generator.

## OTA1 output common mode 70 mV high
- Seen in `trimdac` (cmc 68 mV above cmref at code 0) and in the clocked filter at tt.
- Cause: the split-half DAC delivers a constant 2.5 uA into each fold node, which the CMFB can only
  absorb by moving cmc, and with it the output common mode.
- Fix: a copy of the DAC reference sinks 2.5 uA from each fold node inside the DAC cell.

## Device fingers wider than the card allows
- Seen by reading the cells: the OTA's split loads had 10.5 um fingers and three bias cascodes 10.7 um,
  over the 10 um of the sg13_hv card.
- Fix: one more finger on each.

## Filter trim killed for lack of memory
- Seen in `make filtrim` at tt: both samples grew to 12 GB after about 700 clocks, and the kernel
  killed one of them.
- Cause: the bench deleted its stop condition with `delete all` before each resume, which also dropped
  the save of the two outputs, so ngspice kept every node of the filter.
- Fix: the stops are deleted by number, and each step checks that the save is still listed (a test
  with a stand-in session covers both). The same run now holds about 40 MB.

## Clocked filter slower on the drawn OTA
- Seen in the filter trim at tt once the OTA's layout key was set: 3.2 s a clock on Magic's netlist,
  against 1.9 s a clock for `response` at ff_cold on the merged netlist below (both runs beside four
  to six other simulations, from each run's printed `seconds_per_clock`).
- Cause: Magic writes each finger as a device, so each OTA holds 98 PSP devices instead of 13, and
  device evaluation takes about 80% of a transient's time.
- Fix: `make extracted` merges the parallel fingers of Magic's netlist (`tools/fingers.py`: same
  model, length and nets, widths, junction areas and perimeters summed, wiring capacitors kept), and
  the filter's configuration simulates that netlist. The OTA's own configuration keeps Magic's flat
  netlist for its row.

## Planted DAC sign fault reported as not caught
- Seen in the clean-clone CI run on 131279a: the planted sign swap of the DAC was reported as not
  caught, since no item of `trim_range` went from pass to fail.
- Cause: the DAC bench now fails on any step of zero or below, so with every step negative it stops
  and gives the row no value, and signoff counts a run that gives no value as a crash, not a catch.
- Fix: the fault runs `tests/test_dac_monotonic.py` on the patched copy, which runs the same bench at
  tt from the schematics and fails with the bench's "not positive" errors. `signoff run --only
  faults` then passed it.

## Trim voltage growing with temperature
- Seen in the tracking bench at tt on 207fb14: the trim at code +30 reads 4.86, 5.83 and 7.45 mV at
  -40, 27 and 125 C, so a trimmed part drifts by 44% of its trim.
- Cause: the DAC's unit current is a fixed copy of the bench current, and near weak inversion the
  input pair's gm is ID / (n UT), so the input-referred trim follows absolute temperature.
- Tried: a reference from a replica of the input pair, driven by bench current across rppd, tracks
  to 8.2%, but the rppd sheet corners move its step by 19% at 27 C, and the trim rows allow about 4%
  between ss_cold and ff_hot. Half of the reference from the replica still misses both rows, and a
  tenth keeps them but leaves 41% (three attempts, "DAC reference from a gm replica").
- Not fixed: the product keeps the fixed reference, and the item stays open as out of reach with
  sg13_hv MOS, rppd and cap_cmim.

## Clock generator model held a phase on in power-down
- Seen in `make logic` once pd entered the model: in power-down phase 2 stayed on (outputs 01011010),
  while the transistor generator holds both phases off.
- Cause: the model wrote each request as a NOR of the clock's complement and the other phase. The
  transistors pass the clock itself through a pass gate, which is the same only while clock and
  clock_b are complements. With both forced low, the NOR gave the inverse of the other phase.
- Fix: each request is the clock gated by the other phase's late output, as the pass gates are.

## Solver stall at the release from power-down
- Seen in `wake` at tt with pd released a quarter clock after an edge: timestep too small, "trouble
  with node ibias", 6.7 ns after the release, and the gear fallback then ran at twice the time a
  clock. The same happened at ff_cold in a copy of the bench.
- Cause: the release starts the clock generator between clock edges and the bias loop again, with
  no breakpoint near either, as in "Transient stalls" above.
- Fix: pd is released as the clock rises, where the comb lies, and the benches that release pd
  include `benches/release_breakpoints.inc`, a time point every 1 ns over the 200 ns after the
  release. tt, ff_cold and ff_hot then ran on the first setting.

## Response window lost to rounding
- Seen in the response read after a release: "record 5e-12 to 0.000235 s does not cover the window
  3.5e-05 to 0.000235 s".
- Cause: 35e-6 + 200e-6 rounds above 235e-6 in binary, so a record that ends exactly at the stop time
  looked short.
- Fix: the window check forgives the 1 ns guard that the sampling already uses.

## Rule script joined parts on opposite sides of a shape
- Seen in `make rules` while mending the wide-line rule: a made-up M5.f space of 0.5 um over 12.6 um
  in the CMFB.
- Cause: facing parts that overlap along the line were joined into one run even where they lay on
  different sides of one shape.
- Fix: parts join only where one ends exactly where the next begins.

## OTA rows ending on one side
- Seen in the extraction of the drawn OTA: foldp 2.16% and loadn 4.86% above their partners.
- Cause: with single-finger ABBA order and six fingers a side, both row ends fell on the same side's
  drain, and the rows had no end dummies.
- Fix: finger pairs around a shared drain in ABBAAB order, a dummy at each row end. The pairs now
  read within 0.2% (`tools/nodecaps.py`).

## Start-up current left in the loop
- Seen in operating points of the bias cell with and without the always-on start-up PMOS: 12.4 to
  14.6 uA in the NMOS cascode diode against 9.5 to 9.8 uA, so vbcn sat 66 to 102 mV high.
- Cause: the PMOS conducted whatever the loop did.
- Fix: a sensed start-up. A small PMOS copy of vbp pulls a sense node up against a 0.17 uA copy of the
  bench current, and the start-up PMOS conducts only while sense is low. The cascode diode was
  narrowed from 3.5 to 2.65 um to keep vbcn where the OTA rows were met.

## Start-up meter rang
- Seen in the first bias start-up bench: the start-up current read +-0.043 uA, alternating sign at
  each time point.
- Cause: trapezoidal ringing in the capacitive current of the meter's copy device.
- Fix: gear integration and a 2 us average in that bench.

## Long mirror into a short diode drew nothing
- Seen while sizing the DAC reference: a long NMOS copy fed into the L 2 um diode carried no current.
- Cause: an NMOS copy can only sink, so it cannot feed an NMOS diode without a PMOS turn-round.
- Fix: every copy of the bench current is made of the same long unit finger as the diode.

## DAC reference nominal off at two corners
- Seen after the mirror was lengthened: idac moved by +0.28% at ss_cold and -0.41% at ff_hot (27 C),
  against 0.1% aimed for, and ss_cold's trim step margin fell from 0.4% to 0.24%.
- Cause: the old L 2 um mirror's channel-length error (2.8 to 3.2%, varying by corner) had set the
  values the DAC was tuned on. The long mirror has a small, flat error instead.
- Fix: none beyond ratios of 40/41 and 10/41 from a series string in the diode. The trim rows still
  hold at the three 27 C corners.

## Mirror fingers beyond the card's length
- Seen in the design review of the power-down work: the reference mirror used 20 um channels, while
  the hv NMOS card is valid for L of 0.45 to 10 um.
- Cause: the length was chosen for mismatch alone.
- Fix: each 7.7 by 20 um unit is two 7.7 by 10 um fingers in series. idac's spread stays at 0.31 to
  0.35% over seeds 1 to 30.

## Dummy on a signal net
- Seen in the kit's KLayout LVS of the bias cell: the string's end dummy, with gate, drain and source on
  ibias, was left unmatched. Signoff's LVS drops such a shorted dummy, the kit's deck does not.
- Fix: gate and source on vss, drain on the string's ibias strip, and the device listed in the
  schematic.

## Stale pass from the kit's LVS runner
- Seen in `layout/klvs.py`: a failing run reported a match after an earlier passing one.
- Cause: the kit's runner appends to its log in the run folder and reads its verdict from any line
  of it.
- Fix: each run starts in an empty folder, and the script requires the match line and no mismatch
  line in the deck's own log. rppd lines are written as R cards, the only form the kit's reader takes.

## Layout rule faults in the bias cell
- TGO.b and TGO.e: tie bars sat 0.03 um from the rows' thick oxide, and the thick oxide of some small
  devices lay under 0.86 um apart. Fix: ties moved, one thick-oxide box a row, rows spaced.
- V3.a: two verticals of one net 0.01 um apart made overlapping vias. Fix: a net shares a vertical
  only at an identical x.
- xmpcd: 25 um over three fingers draws as 24.99 um, which the kit's LVS flagged. Fix: the schematic
  gives 24.99 um.

## Planted bias fault gave no value
- Seen in the clean-clone CI run on 7adeb14: `bias_cascode_length` was not caught, "5 of 5 runs gave
  no value", because build/merged/bias.spice "is not an extraction of this cell".
- Cause: the patch lengthened the diode in the schematic only. The filter now runs on the drawn bias
  cell, whose extraction no longer matched the patched schematic.
- Fix: the patch changes the layout script as well, and the fault rebuilds the extraction
  (`build = "make extracted"`) before its rows run.
