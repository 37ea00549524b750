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

## Transient stalls at ibias with an rppd filter on vbn
- Seen in `response` at tt (stall at 44.5 us), `settle` at tt (3.0 us) and `startup` at tt (1.4 us):
  timestep too small, trouble with node ibias.
- Cause: the rppd RC between ibias and vbn. With the resistor's substrate terminal moved to ibias
  the stall came at 1.5 us instead, so the resistor model at that node is the trigger.
- Fix: vbn is a diode of its own fed from the PMOS reference, with its own decoupling capacitor, and
  ibias carries only MOS gates, its diode and a 1 pF cap_cmim.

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
