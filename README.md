# vasbq

vasbq is a fully differential switched-capacitor low-pass biquad for sensor front ends. It filters at
10 kHz with a Q of 0.707 and unity passband gain from a 1 MHz clock, and its input OTA carries a 7-bit
sign-magnitude current DAC that trims the OTA's offset in production. The DAC's current is a fixed
fraction of the bench current, as is the input pair's, so a trim step tracks the pair's current. The
specification asks it to track the pair's gm. Three attempts at a reference that follows gm could not
keep the trim step and range rows with these devices, so that item stands as out of reach (see the
trim below). It is built on IHP SG13G2 from sg13_hv MOS,
cap_cmim and rppd, for a 3.0 to 3.6 V supply over -40 to 125 C.

```
 clk ──► clkgen ──► p1 p1b p1e p1eb p2 p2b p2e p2eb ──► every switch
 ibias ─► bias ───► vbn vbcn vbp vbcp cmref idac vcm ──► OTAs, CMFBs, DAC

            C1                         C3
 inp/inn ──┤├──► OTA1 (CA) ──► v1p/v1n ──┤├──► OTA2 (CB, C4) ──┬──► outp/outn
                 │  ▲ CMFB1                      ▲ CMFB2       │
 trim_s, ──► trimdac into OTA1's fold nodes                    │
 trim5..0        ▲                                             │
                 └────────────── C2 feedback ◄─────────────────┘
```

OTA1 integrates the input (C1) and the fed-back output (C2) on CA during p1. OTA2 integrates v1 (C3)
on CB during p2 and is damped by C4, which lies across CB in p2 and is emptied in p1. With CA = CB =
16 units of 0.8 pF, the bilinear match to the Butterworth target gives C1 = C2 = C3 = 1.028 units and
C4 = 1.487 units (`tools/capsizes.py` writes `netlists/capsizes.inc`). The output is read once a
clock at the end of p1.

## Results

The OTAs, their CMFBs, the bias cell and the DAC are simulated from their drawn layouts, extracted
with capacitance only, and the clock generator and switches from their schematics. So every filter
figure below is "extracted" but for those two cells; signoff labels such mixed runs "met on the
schematic". "CI" is the clean-clone run of `.ci/run` on commit 7adeb14, every corner and 30 seeds
where a row asks for them: every row of the filter met (19 of 19), the OTA, the CMFB, the DAC and the bias cell SIGNOFF
PASS, and three of the four planted faults caught. The fourth, `bias_cascode_length`, gave no value
there, since its patch changed only the schematic of a cell that is now drawn, so vasbq ended SIGNOFF
FAIL and the tests did not run. The patch now changes the layout as well and the fault rebuilds the
extraction: on a later commit its run reads 68.3 dB at ss_hot, 2 of 5 corners below the row
(`signoff run signoff/vasbq.toml --only faults`), and `python3 -m pytest -q tests` passed 553 tests.
The whole CI was not run again. The items of `signoff/pending` are the project's own (a
stretch miss, the gm tracking out of reach, the trim step under mismatch, the CI time, the logic flow
and the specification's later work) and gate no signoff row. The limits are the specification's;
the power-down rows are the project's own. The datasheet (`doc/datasheet.md`) was written from the
run on abefe01 and has not been made again from this one.

| row | limit | worst figure | where | run | from |
|---|---|---|---|---|---|
| OTA offset after trim at 27 C, 30 seeds | 0.3 mV | 0.095 mV | ff_hot, seed 16 | CI | extracted |
| drift of the trimmed offset, -40 to 125 C | 3 mV | 1.68 mV | ff_hot, seed 4 | CI | extracted |
| largest trim step | 0.2 mV | 0.1995 mV | ss_cold, 27 C | CI | extracted |
| smaller full-scale trim offset | 12 mV | 12.13 mV | ff_hot, 27 C | CI | extracted |
| filter offset after trim, both samples | 0.5 mV | 0.184 mV | tt, sample 2 (code 12; 0.037 mV at code 8 for sample 1) | CI | extracted but clock generator and switches |
| OTA DC gain | 70 dB | 75.9 dB | ss_hot | CI | extracted |
| fold pole over unity-gain frequency | 3 | 3.31 | ff_cold | CI | extracted |
| OTA phase margin | 60 deg | 68.8 deg | ff_cold | CI | extracted |
| CMFB phase margin | 60 deg | 81.2 deg | ff_cold | CI | extracted |
| integrator settling to 0.05% | 200 ns | 158.3 ns | ss_hot (85 to 158 ns over the five corners) | CI | extracted but clock generator and switches |
| start-up of both output common modes (100 ns supply ramp, clock running from the start) | 50 us | 13.5 us | tt, ff_cold and ff_hot (2.5 to 13.5 us over the five corners) | CI | extracted but clock generator and switches |
| response deviation at typical, after a wake-up | 0.25 dB | 0.0195 dB | tt | CI | extracted but clock generator and switches |
| response deviation at every corner, after a wake-up | 0.25 dB | 0.0215 dB | ss_cold (0.0180 to 0.0215 dB over the five corners) | CI | extracted but clock generator and switches |
| supply current at typical | 500 uA | 285.1 uA | tt | CI | extracted but clock generator and switches |
| supply current in power-down at typical (own row) | 1 uA | 3.7 nA | tt (48 nA at ff_hot) | CI | extracted but clock generator and switches |
| wake-up of both output common modes (own row) | 50 us | 11.5 us | ff_hot (4.5 to 11.5 us over the five corners) | CI | extracted but clock generator and switches |
| model against transistors | 1 %FS | 0.033 %FS | tt, after a 1.6 V step | CI | model and transistors |
| clock generator model bench and reset test | 0 | 0 failures of 10902 checks, 0 unknown outputs | no corner | CI | SystemVerilog model |
| in-band input noise (stretch, estimate) | 40 uVrms | 57.1 uVrms, a miss | ff_hot (40.4 to 57.1 uVrms, 47.4 at tt) | CI | extracted, estimate |
| THD (stretch) | -70 dB | -119.4 dB | ff_cold (-135.1 to -119.4 dB over the five corners) | CI | model |

The drawn blocks' own configurations ran in the same run, and each ended SIGNOFF PASS (figures in
the layout table below). Their benches hold only the drawn cells. The OTA's and the CMFB's use ideal
bias servos that set the bias cell's currents and the least headroom that it leaves, so their gain
reads up to 6 dB below the filter's own bench at the hot corners. The bias cell's start-up row runs
both OTAs and CMFBs with the DAC on the drawn bias cell, with the CMFBs' phases from the bench and
each OTA's differential loop closed through rppd, since the clock generator and switches are not
drawn. The filter's own start-up row runs the whole filter on the same drawn cell.

The response bench judges the complex gain of each tone against the target, so a phase error or a
swapped differential sign counts as a deviation (0.08 to 0.10 deg of phase at 20 kHz in CI). It also
fits the pole pair of the sampled output (bilinear map): 10.00 to 10.05 kHz with a Q of 0.706 to
0.708 over the five corners. Settling is judged against the value at the end of a 5.5 us phase, and
the error left at the normal phase end was at most 0.0006% of the step (ss_cold).

OTA2 runs at 1.25 times OTA1's current (50 uA of tail), from references of its own in the bias cell,
which took its settling at ss_hot from 176.5 to 148.7 ns (CI on 0156e39 and on 543dca4, and
148.7 ns again in CI on 1e8f670). OTA1 keeps
the ratio to the bench current that the trim DAC's step is sized on.

### Trim window at 27 C

The trim rows leave a narrow window, so the DAC is run at the three 27 C corners before anything else
is tuned. With the drawn bias cell, DAC and OTA from their merged extractions (`signoff sim
signoff/vasbq.toml trimdac` at each corner on e2b51d5, the same figures as CI's):

| corner | idac | code-0 step | largest step | offset(+63) - offset(0) | offset(0) - offset(-63) |
|---|---|---|---|---|---|
| tt | 2.4282 uA | 0.1944 mV | 0.1968 mV | 12.30 mV | 12.30 mV |
| ss_cold | 2.4273 uA | 0.1971 mV | 0.1995 mV | 12.47 mV | 12.47 mV |
| ff_hot | 2.4308 uA | 0.1918 mV | 0.1942 mV | 12.13 mV | 12.13 mV |

All three meet both rows, with margins of 0.24% on the step at ss_cold and 1.1% on the range at
ff_hot. The long reference mirror moved idac by +0.28% at ss_cold and -0.41% at ff_hot against the
L 2 um mirror that the DAC was first tuned on, which took 0.16% off the step margin at ss_cold. Every
step is positive (the bench fails on a step of zero or below).

The DAC is 2 x 63 units of 1.2 by 10 um in two halves. The halves are grouped in 1, 2, 4 and 8 units
and three segments of 16, the two upper bits in thermometer code. A group that is off is split
between the fold nodes, one that is on goes whole to the side the sign picks, so each fold node keeps
63 units at code 0, codes -1, 0 and +1 differ by one unit, and a carry moves at most 31 units of one
half. The idac mirror in the bias cell is one common-centroid array of the same long unit as the
bench current's diode, so idac spreads by 0.32% over seeds 1 to 30 at tt (`idac_spread` in the bias
cell's configuration) against 2.81% from the earlier single finger.

The seed sweep (`make dacseeds`, seeds 1 to 30 of the kit's mismatch, bias cell and DAC from their
schematics, OTA merged) on 1bf1c30 finished tt and ss_cold this session, ss_cold in a second run
of the same configuration limited to ss_cold and ff_hot; ff_hot was not run to the end:

| corner | seeds | step at most 0.2 mV | range at least 12 mV | largest step | smallest range | idac sd over mean |
|---|---|---|---|---|---|---|
| tt | 30 | 0 | 30 | 0.2386 mV | 12.083 mV | 0.31% |
| ss_cold | 30 | 0 | 30 | 0.2411 mV | 12.255 mV | 0.30% |

With the long mirror the range holds on every seed run, where 21 of 30 held at tt before. The step
row still fails on every seed, at the segment carries (sd 7.4 to 8.8% of the mean step at 16, 32 and
their mirrors), which the nominal margin of 1.7% at tt and 0.24% at ss_cold cannot take. The DAC
reference notes ("Steps under mismatch") give the analysis: a full thermometer DAC would still need
units of over 100 times the area. The offset after trim, the figure the trim must reach, meets its
row on every one of the 90 seeds in CI (0.095 mV at worst).

The trim voltage follows the pair's current and not its gm. The `tracking` bench (nominal circuit,
the trim bench's DC reader) reads 2.43, 2.91 and 3.72 mV at code +15 and 4.86, 5.83 and 7.45 mV at
code +30 at -40, 27 and 125 C at tt (`signoff sim signoff/vasbq.toml tracking --corner tt`, one
run). A part trimmed by more than about 6.8 mV would then miss the drift row. A reference made by a
replica of the input pair from bench current across rppd tracks to 8.2%, but the rppd sheet corners
move its step by 19% between ss_cold and ff_hot, where the two trim rows leave about 4%. The three
attempts and the analysis are in `doc/dac_reference.md` ("DAC reference from a gm replica"), and the
item stays in `signoff/pending` as out of reach.

### Filter trim on the clocked filter

`filtrim` trims the whole clocked filter at tt for the two mismatch samples of the filter offset row,
with the inputs shorted: code 0, the sign, a binary search of the magnitude and the final code with
its neighbours, as a tester would. Each read fits the filter's own step transient (a constant under
the pole pair of the sampled output, with the response bench's pole) to 24 clocks at the end of p1,
4 to 34 clocks after the code change, so a trim takes about 360 clocks. A read whose fit leaves more
than 0.01 mV RMS, or whose transient could still move the constant by more than 0.02 mV, fails or
takes another window. `tests/test_filter_bench.py` checks the read error on a synthetic filter at
the corners of the pole spread (10.00 to 10.05 kHz, Q 0.706 to 0.707). In CI the two samples read
+1.90 and +0.05 mV at code 0 and trimmed to -0.058 mV at code -5 and +0.048 mV at code 0, about
0.38 mV a code at the filter input, in 356 and 322 clocks on the trapezoidal rule.

### Power-down

`pd` high turns every branch off. The bias cell clamps `ibias` to vss with an NMOS, so the bench
current keeps flowing into the pin at 5 to 11 mV and its source does not saturate, pulls every bias
line to the rail that turns its devices off, opens the vcm divider (vcm falls to vss) and holds the
start-up's sense node at vdd. The clock generator's two input gates hold both clock lines low, so
every phase stays low and every switch open while the clock runs on. The DAC's diode is pulled to
vdd with the rest. The bench current still flows in power-down, so a system that wants its current
too must turn the reference source off. When `pd` falls the start-up lifts the bias loop again and
lets go once it conducts, and the CMFBs restore the common modes.

The `wake` bench holds the whole filter in power-down from the supply ramp with the 1 MHz clock
running and the bench current fed from a supply of its own, averages the current into vdd over the
five clocks before the release at 10 us, and then times the common modes as the start-up bench
does, from the release. The response bench is read after the same kind of release (at 5 us).

In the clean-clone run of `.ci/run` on 7adeb14 (the wake bench at every corner, every cell drawn but
the clock generator and switches):

| corner | current into vdd in power-down | ibias in power-down | wake-up of both common modes |
|---|---|---|---|
| tt | 3.7 nA | 7.3 mV | 10.5 us |
| ss_cold | 3.1 nA | 6.3 mV | 4.5 us |
| ss_hot | 11.7 nA | 11.3 mV | 8.5 us |
| ff_cold | 4.4 nA | 5.2 mV | 10.5 us |
| ff_hot | 48.2 nA | 8.8 mV | 11.5 us |

The response read after a release from power-down deviates by at most 0.0215 dB (ss_cold) in the
same run, and by 0.0195 dB at tt.

The rows are the project's own: at most 1 uA in power-down at tt (the bench prints every corner),
and a wake-up of at most 50 us at every corner. The planted fault `tests/faults/pd_clock_gate.patch`
gates only the second of the clock generator's input gates, so phase 2 keeps switching in power-down,
and `pd_current` catches it (7.88 uA at tt in `signoff sim` of `wake` on a patched copy of 78d1b9c's
circuits with the bias cell's power-down).

### Start-up

The bias loop has a state at zero current (vbcn low, vbp at vdd). A small PMOS copy of vbp pulls a
sense node up against a 0.17 uA copy of the bench current. While the loop is dead, sense stays low
and the start-up PMOS lifts vbcn. Once the loop conducts, sense goes to vdd and the start-up is off.
The bias cell's own configuration holds that current under 0.1 uA at every corner after the supply
ramp and after a wake-up (`startup_release` and `wake_release`, 1.7e-9 to 1.3e-5 uA in
`signoff run signoff/bias.toml` on 18acb67), and the sensing branch draws 0.17 to 0.18 uA of supply.

## Blocks

| cell | file | first cut |
|---|---|---|
| ota | `cells/ota.sp` | folded cascode, PMOS pair at gm/ID 20 in OTA1 (L 0.5 um, 20 uA a side; 25 uA in OTA2) with its n-well on the common source, NMOS fold sinks and cascodes, split PMOS loads of which half is driven by cmc |
| cmfb | `cells/cmfb.sp` | 0.5 pF sense capacitors, 0.2 pF refresh capacitors charged to vcm - cmref in p1, small switches of its own |
| bias | `cells/bias.sp` | diode reference at ibias, cascoded copies, wide-swing PMOS reference with a start-up device, vcm from an rppd divider, and OTA2's references at 1.25 times OTA1's current |
| trimdac | `cells/trimdac.sp` | PMOS unit of 1.2 by 10 um, bit k as two halves of 2^k fingers, each bit steered by one inverter and a shared sign stage of four switches, one PMOS cascode per fold node, a common-mode return of 2.5 uA a node |
| clkgen | `cells/clkgen.sp` | input buffer, cross-coupled latch of two pass gates (a NOR each, with no series stack), rppd and cap_cmim delays for the gap and the early phases, a driver per output; gap 9.9, 7.7 and 13.2 ns at tt, ff_cold and ss_hot (`tests/test_clkgen.py`) |
| tgate | `cells/tgate.sp` | 4/0.45 um NMOS and 10/0.4 um PMOS, at most 1.22 kOhm over 0.6 to 2.4 V at ss_hot (`tgate_ron`, one run) |

The integrators (`netlists/integ1.sp`, `netlists/integ2.sp`) and the filter (`netlists/vasbq.sp`)
are parent netlists of these cells, and hold the estimated wire loads between them. The AC, noise,
settling and clocked benches instantiate the parents' networks, so a change there reaches every
bench. Device sizes cite the gm/ID point that they were taken from. The
tables come from `make gmid` (`gmid/sweep.py`, ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos at L
of 0.5, 1, 2, 5 and 10 um) and `gmid/lookup.py`. `make plots` draws `doc/img/gmid_nmos.png` and
`doc/img/gmid_pmos.png`.

### Clock generator model

`rtl/clkgen.sv` models the generator gate for gate: the input buffer, the latch whose requests wait
for the other phase's late output, a gap delay to each early phase and a lead delay to its late
phase. Its delays are the floors in `rtl/clkgen_timing.svh`, the smallest gap (7.6 ns) and lead
(3.5 ns) of the three corners of `tests/test_clkgen.py`, and that test holds the transistors to the
same file. Synthesis ignores the delays, and Yosys reads the model with `read_slang --ignore-timing`.

`make logic` (`measure/logic.py`) runs two Icarus testbenches and prints `failures` and
`unknown_outputs`:

- `rtl/clkgen_tb.sv` checks 601 cycles at 1 MHz with a duty of 50, 45 and 55%. It checks that the two
  phases never overlap and are at least the gap apart, that each early phase turns off at least the
  lead before its late one and turns on before it, that the complements stay within the skew, that
  each phase is on for the clock's half less the gap (within 1 ns), and that every signal switches
  once a cycle.
- `rtl/clkgen_reset_tb.sv` starts the model with every net unknown and the clock low, runs three
  cycles and samples every output 100 times over the next. The latch resolves from the clock, as the
  transistor latch does, so no output stays unknown.

The planted logic fault (`tests/faults/clkgen_early_late_swap.patch`) swaps phase 1's early and late
drivers, and the logic bench catches it with 2404 failures (the fault's run in CI).

## Layout

The OTA, its CMFB, the bias cell and the trim DAC are drawn by `layout/ota.py`, `layout/cmfb.py`,
`layout/bias.py` and `layout/trimdac.py` (gdstk, with the kit's PCells drawn one at a time by
KLayout), and `make gds` writes them to `build/gds/`. Every port is a pin on metal at the cell's
boundary, and each differential pair is mirrored about the cell's axis.

- OTA: the input pair is a common centroid (ABBA six times) with a dummy finger at each end. The fold
  sinks and the split loads are in finger pairs around a shared drain, ABBAAB, so each side owns one
  row end. Their centres are 0.67 finger pitch (1.6 um) apart, since three pairs a side cannot share
  one centroid in a row. Every row has a tied-off dummy at each end. Three guard rings hold four
  device rows: a substrate ring round the sinks and NMOS cascodes, an n-well ring on the tail round
  the pair, and an n-well ring on vdd round the loads with their cascodes and the tail. The two fold
  straps on Metal3 are mirror images, and their vias and the Metal2 tracks over the rows sit at
  different heights, as the interdigitation needs. inp and inn enter from the two sides on Metal4.
- CMFB: one switch row in three guard rings (an n-well ring for the PMOS switches, a substrate ring
  for each NMOS switch). The output wiring differs by 1.8% between outp and outn (11.96 and 12.17 fF).
- Bias cell: the NMOS mirrors from the bench current are one common-centroid array of unit pairs
  (two 7.7 by 10 um fingers in series), with the DAC's pair at the centre and the diode's pairs round
  it. The PMOS mirrors are interdigitated (1 2 6 6 2 1, 7 8 8 7, 4 9 9 4), the vcm divider is
  interleaved T B B T T B B T with a dummy at each end, and every mirror row has a tied-off dummy at
  both ends. The decoupling capacitors lie over the array.
- DAC: the unit sources, the reference diode and its common-mode copy are one array of 21 rows of six
  finger pairs sharing their drains, between dummy rows and dummy end fingers. Every group is placed
  point-symmetrically about the array's centre, so each centroid is the centre, and the reference is
  interleaved with the halves. Below it are the switch row (half a on the left, half b mirrored on the
  right, the sign switches in the middle) and the decoder row. Each fold node has its cascode in a
  well on its own source and its common-mode sink beside half of the sink's diode, the right side
  mirroring the left.

| cell | area | wiring | drawn checks in CI |
|---|---|---|---|
| ota | 2384.9 um2 | 266.2 fF | DRC zero, LVS match, `dc_gain` alone 72.2 to 79.8 dB, the planted via fault caught |
| cmfb | 3430.0 um2 | 88.2 fF | DRC zero, LVS match, `pm_cmfb` alone 78.7 to 79.1 deg |
| bias | 31022 um2 | 3337 fF | DRC zero, LVS match, start-up of the drawn cells 1.5 to 12.5 us, start-up current left 1.7e-9 to 1.3e-5 uA, 0.3 to 6.0 nA in power-down, idac spread 0.32% |
| trimdac | 16305 um2 | 1836 fF | DRC zero, LVS match, largest step 0.1942 to 0.1995 mV at the three 27 C corners |

![OTA layout](doc/img/ota_layout.png)

![CMFB layout](doc/img/cmfb_layout.png)

![Bias cell layout](doc/img/bias_layout.png)

![Trim DAC layout](doc/img/trimdac_layout.png)

- The extracted OTA's pairs of nodes agree within 0.2% (`tools/nodecaps.py`, which drives each net
  at 100 MHz at the operating point: foldp and foldn 131.97 and 131.98 fF, loadn and loadp 54.36 and
  54.26 fF, inp and inn 242.12 and 241.81 fF, outp and outn 18.18 and 18.16 fF at tt, within 0.21%
  at ff_cold and ss_hot, on feeb136). Before the end dummies foldp read 2.16% and loadn 4.86% above
  their partners.
- The input pair's n-well (622.2 um2 with 121.1 um of edge) sits on the tail node and is in neither
  netlist, since the kit's Magic technology extracts no well capacitance. `tools/wellcap.py` estimates
  it from the kit's well-to-substrate junction: 60.3 fF at the tail's bias at tt (52.3 to 55.7 fF at
  ss_hot and ff_cold). It moves the pole of the tail's impedance from 75.3 to 67.3 kHz at tt, so the
  common-mode rejection starts to fall about 11% earlier, and it adds 0.07 ns to the tail's response
  to a common-mode step. It is left out of the netlists.
- `make rules` measures two of the kit's rules on every drawn cell with `layout/rules.py`: LU.b (every
  N+ area outside a well, under PWell:Block too, within 20 um of a contacted P+ substrate tie) and the
  wide-line spacing of Metal1 to TopMetal2, judged over runs joined across pieces of one side. CI runs
  it, and its tests use small cases made by `tests/cases/layout/cases.py`, each with a passing twin.
- `make klvs` runs the kit's KLayout LVS deck on every drawn cell, each in a fresh folder. rppd is
  written as R cards for the kit's reader.
- The filter's configuration simulates the OTA, the bias cell and the DAC from Magic's netlists with
  their parallel fingers merged (`make extracted`, `tools/fingers.py`): 104 fingers in 16 devices for
  the OTA, 223 in 68 for the bias cell and 404 in 82 for the DAC. The flat netlists made the clocked
  filter 1.7 times (OTA) and 1.34 times (bias cell) slower. The OTA's own configuration keeps the flat
  netlist.
- The planted layout fault (`tests/faults/layout_fold_via.patch`, a missing via on a fold node) is
  caught by LVS in `signoff/ota.toml`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential input, 2 V differential full scale (±1 V), common mode at vcm within 0.3 V, from 1 kOhm or less |
| outp, outn | output | sampled differential output at vcm, 2 V differential full scale (±1 V), 2 pF or less a side, no DC load |
| clk | input | 1 MHz CMOS clock, 0 to vdd, duty cycle 45 to 55% |
| ibias | input | 10 uA into the pin, sunk by a diode-connected NMOS |
| trim_s, trim5 to trim0 | input | static CMOS trim code, sign and magnitude; a positive code moves the offset positive |
| pd | input | static CMOS power-down, high = off |
| vcm | output | mid-supply reference for the driving stage, no DC load; at vss in power-down |

## Model

`model/vasbq.sv` is a real-number SystemVerilog model of the filter, for records too long for the
transistors. Each integrator is written as the charge equation of its phase. Charge moves through
the capacitor ratios, the virtual ground holds the input that the OTA's swing curve needs for its
output, and the output settles with the loop's unity-gain frequency after slewing at the OTA's
largest output current into its load. OTA1's offset enters at its input, plus the trim code times
the DAC's step. The model has the filter's pins, with inp, inn, outp, outn, vcm, vdd, vss and ibias
as real ports. It reads vdd and vss to place vcm and ignores ibias. It runs in Icarus Verilog
(`iverilog -g2012`) and reads every parameter as a plusarg.

The `model` and `thd` benches make these block runs at their own corner, anew in each run, and write
the parameters to `model_parameters.txt` in the run folder:

| parameters | block run |
|---|---|
| c1 to c4, ca, cb, wiring, CMFB and port capacitors | AC run of each capacitor of the integrators, the CMFB and the step bench's port load, taken from the filter's netlists and `netlists/capsizes.inc` |
| gain, offset, limit and shape of each OTA | DC sweep of both OTAs with their bias and OTA1's DAC (`benches/ota_sweep.sp`), fitted with a curve whose gain falls smoothly to zero at the limit |
| islew1, islew2 | transient of the same OTAs into 10 pF a side |
| gbw1, gbw2 | loop gain of each OTA in its active phase (`benches/ota_ac.sp`) over the capacitors' feedback factor |
| offset1, trim_step | the trim bench's DC reader at codes -16, 0 and +16 |
| dead_time | non-overlap and lead of the clock generator (`benches/clkgen_check.sp`) |
| vcm_fraction | vcm over vdd in the DC sweep |

`model` applies a 1.6 V differential step at 20.25 us to the model and to the transistor filter
(`benches/step.sp`, with the response bench's source, edges and port load), reads both at the end of
each p1, and prints the largest difference over 150 clocks as `step_err_pct`, in percent of the
2 V differential full scale, after checking that both inputs read zero for the five clocks before
the step and the step after it. At tt the two agree within 0.17 mV (0.0087 %FS, 58 clocks after the
step, in CI and in `signoff sim signoff/vasbq.toml model --corner tt`). Every OTA settles long before its phase
ends, so the comparison holds the charge equations, the capacitor ratios, the gain, the swing curve
and the offset to the transistors, but hardly the settling parameters: on the tt parameters of CI
on e381f03 (0.8 V step), halving gbw1 and gbw2 moved the model's samples by under 1e-9 of full
scale, a tenth of them by 0.017 %FS, and halving the slew currents or tripling the dead time not
at all (runs of the model alone). The settling row covers the OTAs' dynamics on transistors. `thd`
drives the model with 1 Vpp differential at 1 kHz and takes THD from 16 coherent cycles after 2 ms:
-131.6 dB at tt and -121.0 to -135.0 dB over the five corners (CI). The model's only nonlinearity is
the OTAs' swing curve. Switch charge injection and the sampling switches' resistance are not in it,
so its THD shows how far the OTAs are from limiting the filter, not what silicon will read.

The planted circuit fault `tests/faults/bias_cascode_length.patch` draws the bias cell's NMOS
cascode diode at L 2 um instead of 5 um. The fold sinks lose headroom, and `dc_gain` reads 66.3 dB
at ss_hot and misses the row at two corners of five (the fault's run in CI). The model's parameters
fall with it: at tt gain1 reads 73.4 dB and gain2 70.4 dB against 79.7 and 78.2 dB, and the model's
THD -120.8 dB against -131.6 dB (`signoff sim` of `thd` on a copy of 8547654 with the patch applied
and the DC sweep of `benches/ota_sweep.sp` widened to 5 mV, as it is now).

## Running

The whole filter at typical, printing its response:

    make response

The tests (`.ci/run` calls this after the sign-off run):

    make test

`signoff` is a required tool. It runs every bench at the corners of `signoff/vasbq.limits.toml` and
judges the figures, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss is on the list of open items, `signoff/pending`, which `.ci/run` prints. `.ci/run`
builds the layouts and their merged extraction (`make extracted`), measures the layout rules
(`make rules`), runs the five configurations in `signoff/` side by side, prints their wall and CPU
time, and then runs the tests. `make response` and `make test` install the Python packages they need
(numpy, pytest, gdstk) and build the drawn cells first, so both run on a fresh clone.

Other targets, outside CI:

| target | what it runs |
|---|---|
| `make filtrim` | the filter trim at tt, both samples |
| `make logic` | the clock generator model's testbench and reset test in Icarus |
| `make datasheet RUN=... NAME=...` | `doc/datasheet.md` and its curves from a finished sign-off run (`tools/datasheet.py`, needs matplotlib) |
| `make crossings` | the block benches at the crossings of the specification's ranges (`sweeps/crossings.toml`, results in `doc/crossings.md`) |
| `make klvs` | the kit's KLayout LVS deck on every drawn cell |
| `make dacseeds` | the trimdac bench on seeds 1 to 30 at tt, ss_cold and ff_hot (27 C) and its summary (`sweeps/dac_seeds/`), recorded in `doc/dac_reference.md` |
| `make layout-png` | the layout pictures in `doc/img/` |

## Simulation time

Every clocked run prints its solver attempts, time points a clock, Newton iterations a point and
seconds a clock. In CI on 7adeb14 every clocked bench ran at every corner on the first setting of its
list, the trapezoidal rule at reltol 1e-3 (reltol 1e-4 for `settle`), with no fallback, the wake and
response benches through their release from power-down too. That run shared the machine for its last
25 minutes with a seed sweep of the DAC (four simulations) and for part of it with block runs of the
DAC, so its times are high: the whole filter ran at 3.0 to 4.1 s a clock, against 1.9 to 2.2 s in
CI on abefe01 on a quiet machine.

| what | CI on 7adeb14 |
|---|---|
| `signoff run` of the five configurations side by side | 3382 s of wall time, 19388 s of CPU time |
| `.ci/run` in all, to the failed fault | 56.9 min |
| whole filter, `response` | 3.47 to 3.99 s a clock, 235 clocks |
| `wake`, 72 clocks | 3.0 to 4.1 s a clock |
| the filter's rows (`spec`) | 3073 s |
| planted faults of the filter (four) | 308 s |

On abefe01, a quiet machine, `.ci/run` took 27.4 min with 261 CPU-minutes for ce39e5c. This change
adds about 12 CPU-minutes of wake benches, 5 clocks at each response corner, the fault's wake run at
tt, and the DAC's and the bias cell's configurations (456 s and 233 s of rows in CI), so the 30 minute
aim is not shown and stands in `signoff/pending`.

## Notes

- The logic (clock generator and the DAC's code steering) is sg13_hv gates, because the kit's
  standard cells are 1.2 V cells. The stock OpenROAD flow therefore has nothing to implement here.
- The sg13_hv model card's safe-operating limits are 3.0 V for the drain-source, gate-source,
  gate-drain and gate-bulk voltages (VDS_MAX, VGS_MAX, VGD_MAX and VGB_MAX of both devices), and an
  off device holds the full supply, so every supply of the specification's range above 3.0 V exceeds
  the card's limits, the typical 3.3 V included. The card's header names 3.3 V as the largest
  drain-source voltage, but its parameters say 3.0 V. The drain-bulk and source-bulk limits (VDB_MAX
  and VSB_MAX) are 1.6 V, which a drain at the far rail from its bulk, as in every logic gate,
  exceeds at any supply of the range. The kit's model library sets SWSOA to 0, so ngspice reports
  none of these.
- The clocked benches start with uic from a 100 ns supply ramp, set rshunt to 1 TOhm, include the
  solver breakpoints of `benches/breakpoints.inc` (sources that connect to nothing of the filter),
  and run through `measure/clocked.py`, which repeats a run that stalls (timestep too small) with the
  next of a short list of solver settings and keeps every attempt's log (see `doc/failures.md`).
- The response bench holds pd high for its first 5 us and releases it as the clock rises, so every
  response row is read after a wake-up. It reads from 35 us, while the start-up transient still
  decays. The fit takes the tones and one decaying pole pair together, and it fails on a residual
  above 5e-4 of the smallest tone, an ill-conditioned window or a pole at the edge of its search range.
- Benches that release pd include `benches/release_breakpoints.inc`, a time point every 1 ns over
  the 200 ns after the release, where the bias loop starts again.
- The unclocked AC benches hold each virtual ground and cmc at their DC levels through 1e13 H, because
  the switches' junction leakage at 125 C makes a 1 TOhm path meaningless. Loop gains are taken by
  Middlebrook's method with a voltage and a current injection at the same break.
- The noise figure is an estimate, as ngspice has no periodic noise analysis. It adds four terms
  referred to the input: OTA1's noise in the band from `.noise`; the kT/C of C1 and C2; the kT/C of
  C3 and C4, which OTA2's virtual ground takes and the first integrator's gain divides, so over the
  band it is 0.39 times the C1 and C2 power; and OTA1's wideband noise at its virtual ground
  (`.noise` to 1 GHz) sampled by C1 and C2 at the end of p1 and folded into the band. The last term
  counts the OTA's in-band white noise a second time, which errs high. OTA2's noise and the
  switches' own sampled noise beyond kT/C are left out.
