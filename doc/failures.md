# Design failures

Each note gives what failed, the cause and the fix. Runs are named by bench and corner.

## Bias held at zero current on power-up
- Seen in the first whole-filter transients at tt: vbp sat at 3.22 V and vbcn at 0.38 V, so every
  OTA was off and the virtual grounds drifted apart by 100 mV.
- Cause: the NMOS cascode gate vbcn was made from a PMOS copy of vbp, while vbp was made through an
  NMOS cascode biased by vbcn. Both rest at zero current, a stable state.
- Fix: a weak always-on PMOS (0.3 by 10 um) lifts vbcn out of that state. It adds under 1 uA to
  the vbcn diode.

## Cascoded reference diode without a path at start-up
- Seen at tt: timestep too small at node ibias during the supply ramp.
- Cause: the 10 uA into ibias went through an NMOS cascode whose gate (vbcn) is not up at that time.
- Fix: the reference is a plain diode-connected NMOS. The copies keep their cascodes, so they run
  about 4% below the bench current, equally for the OTAs and the DAC.

## Transient stalls named at ibias
- Seen in `response`, `settle` and `startup` at tt, with both integration methods, at times from
  1.4 us to 145 us that moved with every small change: timestep too small, trouble with node ibias.
- Tried without a cure: an rppd RC between ibias and vbn (the stall moved to 1.5 us), 1 pF and
  100 MOhm across the bench source (passed once, failed on the next deck), the reference diode as two
  single-finger devices, 2 pF on each bias line, and a smaller gmin.
- Cause: the virtual grounds, cmc and the floating capacitor plates have no DC path, so the matrix is
  near-singular at the switching edges. ngspice names the node with the largest update, not the cause.
- Cause, as far as it was traced: the stall needs the DAC's unit current sources (a run without them
  never stalled), yet it stays with other lengths, finger counts, an ideal copy of idac on their gates,
  no steering switches, or the DAC's outputs on ideal sources. It moves with every tolerance, so no
  single model operating point was found behind it.
- Fix, a workaround at the bench: the clocked benches set rshunt to 1 TOhm (a path of a few pA a node)
  and run as commands (`measure/clocked.py`) that repeat a stalled run with the next of a short list of
  solver settings, keeping every attempt's log. A run is judged only when one setting runs to the end.
  The rppd RC was also replaced by a vbn diode of its own, and the bias lines keep 2 pF of decoupling.
- Still open: the root cause inside the DAC. The trim on the clocked filter needs about 1200 clocks
  and is outside CI for this reason and for its run time.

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
  and reltol 1e-3, and 0.7 s with the default trapezoidal method.
- Cause: about 900 time points a clock cycle at the switching edges.
- Fix: the configuration uses ngspice's defaults (trapezoidal, reltol 1e-3).

## OTA output common mode off by 45 mV in one clock phase
- Seen in `startup` at tt: OTA2's output common mode sat 45 mV below vcm at the end of p1 and OTA1's
  50 mV above it in p2, close to the 50 mV band of the start-up row.
- Cause: charge injection of the CMFB's switches into cmc and the outputs. The CMFB used the filter's
  transmission gate, which is sized for 0.8 pF capacitors, on its 0.2 pF refresh capacitors.
- Fix: the CMFB has switches of its own, small transmission gates at vcm and the outputs and a small
  PMOS alone at cmref and cmc. The phase-to-phase swing fell to about 4 mV.

## OTA1 output common mode 70 mV high
- Seen in `trimdac` (cmc 68 mV above cmref at code 0) and in the clocked filter at tt.
- Cause: the split-half DAC delivers a constant 2.5 uA into each fold node, which the CMFB can only
  absorb by moving cmc, and with it the output common mode.
- Fix: a copy of the DAC reference sinks 2.5 uA from each fold node inside the DAC cell.

## Device fingers wider than the card allows
- Seen by reading the cells: the OTA's split loads had 10.5 um fingers and three bias cascodes 10.7 um,
  over the 10 um of the sg13_hv card.
- Fix: one more finger on each.
