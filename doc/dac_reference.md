# DAC reference from a gm replica

The DAC's reference is a fixed quarter of the bench current, sunk from the DAC's diode at idac. The
input-referred step is the unit current over the input pair's gm, and near weak inversion gm is
ID / (n UT), so a trim code moves the input by an amount that grows with absolute temperature. The
specification asks for a DAC current that tracks the pair's gm. We built three references that take
all or part of the current at idac from a replica of OTA1's input pair, and ran the trim rows and
the tracking bench on each. Each attempt is kept as a patch of the bias cell
(below).
The OTA, the DAC cell, the benches and the limits are unchanged, and no port is added.

The product's bias cell keeps the reference as it was, because no attempt meets the tracking, and the one that
meets the trim rows (C) does so with 0.02% of margin for a 3-point change of the tracking.

## Replica

A quarter-scale copy of OTA1's pair (sg13_hv_pmos, 60 by 0.5 um a side, n-well on the common source)
runs from a tail of 3 of the OTA tail's 12 fingers on vbp, which puts each side at the pair's own
current density. Its gates are driven apart by dV, a 2.5 uA copy of the bench current across 30 by
1 um of rppd, and the low gate sits on two stacked NMOS diodes at 1.65 V, near OTA1's input common
mode. NMOS mirrors take the difference of the two drain currents, gm dV, and sink it from idac
through a cascode on vbcn, as the fixed sink did. The trim voltage then follows dV.

dV is 18.9 mV at tt, 27 C. At gm/ID 20 the pair's 2 n UT is about 100 mV, and at a fifth of that the
weak-inversion transfer (tanh) compresses gm dV by about 1.2% (estimate). We kept dV there because
the compression grows as the square of dV and changes with temperature, so a larger dV would spoil
the tracking, while the replica's offset (below) asks for a larger one.

The difference stage has a systematic error of its own. The copy of ra's current into rb works at
rb's voltage, which is the difference diode's and follows gm dV, so the copy is only exact near the
operating point. With rppd cut to 15 and 1 um (9.55 and 0.80 mV), the output reads 1.281 and
0.227 uA against 2.428 uA at 18.93 mV (operating points at tt, 27 C), which extrapolates to about
0.13 uA at dV = 0. That current does not follow gm, and it is part of the 3% of A's drift that dV
does not explain. A cascode on the copy should remove it, and we have not built one.

## Results

Every row was run on 207fb14 with the bias cell of the attempt copied over `cells/bias.sp`, one
bench at a time: `signoff sim signoff/vasbq.toml trimdac --corner tt` (then `ss_cold`, `ff_hot`) and
`signoff sim signoff/vasbq.toml tracking --corner tt`. The OTA is the drawn one and the rest is
schematic. "Before" is `cells/bias.sp` as it is.

| attempt | reference | tt step_max / range (mV) | ss_cold | ff_hot | trim_change_pct |
|---|---|---|---|---|---|
| before | fixed quarter of the bench current | 0.19656 / 12.282 | 0.19917 / 12.445 | 0.19408 / 12.127 | 44.4 |
| A | replica only | 0.19648 / 12.277 | 0.21383 / 13.346 | 0.17901 / 11.198 | 8.2 |
| B | s = 0.5 | 0.19613 / 12.256 | 0.20600 / 12.865 | 0.18624 / 11.644 | 25.3 |
| C | s = 0.10 | 0.19596 / 12.245 | 0.19996 / 12.495 | 0.19205 / 12.002 | 41.3 |

A misses the step at ss_cold and the range at ff_hot, and so does B. C meets both rows at all three
corners. The trimdac deck's own `.param vdd=3.3` is overridden by the corner's supply, which
signoff writes again after the deck's last line (an operating point of CI's ss_cold deck on
e381f03 reads v(vdd) = 3.0 V).

Trim voltage at tt (mV), the offset at the code against code 0 at the same temperature:

| attempt | code 15 at -40 / 27 / 125 C | code 30 | code 45 |
|---|---|---|---|
| before | 2.428 / 2.913 / 3.721 | 4.859 / 5.830 / 7.447 | 7.296 / 8.756 / 11.184 |
| A | 2.822 / 2.912 / 3.062 | 5.649 / 5.828 / 6.127 | 8.486 / 8.752 / 9.198 |
| B | 2.633 / 2.907 / 3.370 | 5.270 / 5.818 / 6.743 | 7.915 / 8.737 / 10.125 |
| C | 2.455 / 2.905 / 3.654 | 4.912 / 5.813 / 7.312 | 7.377 / 8.729 / 10.981 |

Supply current and mismatch of the reference, from `python3 sweeps/dac_reference/dacref.py op BIAS FOLDER 0` and
`... 1-30` (operating point of the bias cell and the DAC at tt, 27 C, fold nodes held at 0.4 V, kit
mismatch models with seeds 1 to 30):

| attempt | supply of bias cell and DAC | added | idac, nominal | idac sd over 30 seeds | lowest to highest |
|---|---|---|---|---|---|
| before | 123.11 uA | | 2.4292 uA | 2.81% | 2.302 to 2.582 uA |
| A | 135.38 uA | 12.27 uA | 2.4281 uA | 9.61% | 2.057 to 2.953 uA |
| B | 135.36 uA | 12.25 uA | 2.4239 uA | 5.26% | 2.225 to 2.675 uA |
| C | 135.35 uA | 12.24 uA | 2.4219 uA | 3.00% | 2.287 to 2.567 uA |

The clocked filter draws 287.9 uA at tt, so each attempt takes it to about 300 uA.

The step itself with mismatch, from the trimdac deck on seeds 1 to 8 at tt
(`python3 sweeps/dac_reference/dacref.py steps BIAS FOLDER 1-8`, B in two runs of seeds 1-4 and 5-8):

| attempt | step_max over 8 seeds | range_min over 8 seeds | mean step (range over 63), sd |
|---|---|---|---|
| before | 0.2054 to 0.2407 mV | 11.90 to 12.87 mV | 2.76% |
| A | 0.1823 to 0.2527 mV | 10.87 to 14.50 mV | 9.78% |
| B | 0.2001 to 0.2328 mV | 11.43 to 13.05 mV | 4.56% |
| C | 0.2003 to 0.2647 mV | 11.78 to 12.75 mV | 3.02% |

The largest step of each seed is set by the DAC's own unit mismatch at a carry, and it is above
0.2 mV on every seed before any change. The replica shows in the mean step, whose deviation follows
the reference current's above. The trim rows are judged on the nominal circuit.

### Share of the replica

| s | ss_cold step_max | ff_hot range | ss_cold step_max over ff_hot mean step | trim_change_pct |
|---|---|---|---|---|
| 0 (before) | 0.19917 mV | 12.127 mV | 1.0347 | 44.4 |
| 0.08 | 0.19949 mV | 12.007 mV | 1.0467 | 42.0 |
| 0.09 | 0.19981 mV | 12.010 mV | 1.0481 | 41.7 |
| 0.10 | 0.19996 mV | 12.002 mV | 1.0496 | 41.3 |
| 0.11 | 0.20002 mV | 11.989 mV | 1.0511 | not run |
| 0.5 (B) | 0.20600 mV | 11.644 mV | 1.1146 | 25.3 |
| 1 (A) | 0.21383 mV | 11.198 mV | 1.2030 | 8.2 |

Both rows hold at some mirror ratio only while the ratio in the fourth column is at most
0.2 / (12 / 63) = 1.05. At s = 0.11 it is 1.0511, so no centring meets both, and the limit lies near
s = 0.103. The tracking improves by about 0.36 points for every 0.01 of s.

## Analysis

A trim voltage that holds over temperature is an absolute voltage, and the replica makes the trim
voltage dV. dV is a copy of the bench current times rppd, which holds over temperature to the
resistor's tc1 of 170 ppm/K: A's trim moves by 8.2%, of which dV itself brings 5.1% (18.58, 18.93
and 19.55 mV at -40, 27 and 125 C, operating point at tt) and the replica's output against the
pair's gm the rest. At 27 C dV follows the rppd sheet corners instead: 20.76, 18.93 and 17.09 mV at
ss with wcs, tt and ff with bcs (+9.7% and -9.7%), and A's step follows it (+8.6% and -8.7%).

The two trim rows leave much less. The largest step at ss_cold must stay at 0.2 mV and 63 steps at
ff_hot must reach 12 mV, and the end steps sit 0.8% above the mean step, so the mean step may differ
by about 4.1% between those corners. The fixed reference already uses 2.6% of it (12.445 against
12.127 mV), because the step follows the pair's n. The replica brings 19.2% across the same corners
(13.346 against 11.198 mV), so only a tenth of the reference can come from it (C), and that tenth
takes 3 points off the 44% change.

The replica's own offset adds to dV on each part. The reference current's deviation over 30 seeds
grows from 2.81% to 9.61%, so the replica, its mirrors and its resistor add about 9.2%, an offset of
about 1.7 mV against 18.9 mV. Bringing that to 1% at this dV would take about 85 times the replica's
area, and a larger dV would bring back the compression that moves with temperature.

No other voltage on this die does better. The step of the present design follows n UT, which holds
to about 1.3% across the corners but is proportional to absolute temperature. The bench current
across rppd is flat but spreads by the sheet corners. Voltages made from the MOS move with the MOS
corners and with temperature. The replica's source-gate voltage at about 5 uA reads 0.662, 0.602 and
0.542 V at ss, tt and ff, and an NMOS diode at 2.5 uA 0.773, 0.725 and 0.675 V (operating points at
27 C). The diode falls by 0.72 mV/K at tt (0.769 V at -40 C, 0.650 V at 125 C), so a flat sum of it
and a PTAT term comes to about 0.95 V and keeps the diode's 50 mV of corner spread, about 5%,
against the 2% that the rows allow either side. A circuit that cancels rppd's corner against the MOS
corner or the supply of the locked corners (ss with wcs and 3.0 V, ff with bcs and 3.6 V) would only
fit those pairings, because the MOS and the poly vary independently on a wafer. We built none.

With sg13_hv MOS, rppd and cap_cmim, the gm tracking and the two trim rows therefore cannot hold
together. Meeting both would need an absolute reference of about 1.5% across the corners, such as a
bandgap on the kit's HBT, which the specification's device list leaves out, or a trim of the
reference itself at test, which needs more than the seven code pins.

## Attempts

Each attempt is a patch of the bias cell in `sweeps/dac_reference/`. Only its DAC REFERENCE
section changes.

### Attempt A: whole reference from a gm replica

Only the DAC REFERENCE section of the bias cell differs from `cells/bias.sp`. The fixed sink of a
quarter of the bench current (xmnb5, xmnc5) is removed. In its place:

- a quarter-scale replica of OTA1's input pair (60 by 0.5 um a side, 6 fingers, n-well on the common
  source) with a tail of 3 of the OTA tail's 12 fingers on vbp, so each side runs at the pair's 5 uA
  per 60 um,
- dV across 30 by 1 um of rppd, driven by a 2.5 uA copy of the bench current (vbp, cascoded by
  vbcp), with the low gate on two stacked NMOS diodes near OTA1's input common mode,
- NMOS mirrors that take the difference of the replica's drain currents and sink it from idac
  through a cascode on vbcn, sized so that the code-0 step at tt, 27 C equals the present one.

No port is added. dV reads 18.9 mV at tt, 27 C (operating point of the bias cell).

### Attempt B: half of the reference from the replica

The replica and dV are those of attempt A. The fixed sink is kept at half its width (xmnb5 1.925 um,
cascode 1.35 um), and the replica's output copy is halved (5.245 um, cascode 1.35 um). Each half
sinks about 1.21 uA from idac at tt, 27 C.

### Attempt C: the largest replica share that meets the trim rows

The replica and dV are those of attempt A. The fixed sink (xmnb5) and the replica's output copy
(xmro) share the old cascode xmnc5, and their widths set the share s and the step at tt, 27 C.
`C.patch` is s = 0.10, the largest share that met both trim rows at tt, ss_cold and ff_hot.
The neighbours are kept for the record:

| patch | s | xmnb5 | xmro |
|---|---|---|---|
| `C_s008.patch` | 0.08 | 3.559 um | 0.8432 um |
| `C_s009.patch` | 0.09 | 3.526 um | 0.9496 um |
| `C.patch` | 0.10 | 3.4895 um | 1.0551 um |
| `C_s011.patch` | 0.11 | 3.4508 um | 1.1606 um |

The widths were set on an operating point of the bias cell at tt, 27 C, so that idac carries
2.4194, 2.4217, 2.4219 and 2.4209 uA for s = 0.08 to 0.11. For 0.08 to 0.10 this is the middle of
the window that ss_cold and ff_hot leave at that share.

## Running

`sweeps/dac_reference/dacref.py` runs the operating point or the trimdac deck of one bias cell on
fixed seeds, with the drawn OTA from `build/merged/ota.spice` (`make extracted`), and fails on any
ngspice error or missing figure. Its tests are in `tests/test_dac_reference.py`. An attempt's bias
cell is made from its patch, for example:

    patch -o build/bias_A.sp cells/bias.sp sweeps/dac_reference/A.patch
    python3 sweeps/dac_reference/dacref.py op build/bias_A.sp build/dacref_A 0

## Steps under mismatch

The trim rows judge the nominal circuit. To see what mismatch does to them, we run the trimdac
bench with the kit's mismatch models on seeds 1 to 30 at tt, ss_cold and ff_hot, each at 27 C as in
the rows, and count the seeds that would meet each row. The bench also prints idac, the current that
the bias cell sinks from the DAC's diode at code 0. The sweep is `sweeps/dac_seeds/dac_seeds.toml`
(OTA from the merged extraction, bias cell and DAC from their schematics), and
`sweeps/dac_seeds/summary.py` reads its run folder. It is not part of CI:

    signoff run -j 2 sweeps/dac_seeds/dac_seeds.toml
    python3 sweeps/dac_seeds/summary.py build/signoff/dac_seeds

The summary also gives, for each step, the deviation over the seeds of that step from the seed's mean
step (the full range over 126), named by the code the step ends on.

### Before any change

Run on 081a3c0 with the bench and sweep of 5a6b12c in the working tree (5a6b12c adds one comment line
to that bench), 52 minutes at two simulations at a time:

| corner | step at most 0.2 mV | range at least 12 mV | both | largest step | smallest range | idac sd over mean |
|---|---|---|---|---|---|---|
| tt | 0 of 30 | 21 of 30 | 0 | 0.2610 mV | 11.851 mV | 2.81% |
| ss_cold | 0 of 30 | 30 of 30 | 0 | 0.2632 mV | 12.015 mV | 2.75% |
| ff_hot | 2 of 30 | 15 of 30 | 1 | 0.2588 mV | 11.693 mV | 2.87% |

The widest steps are the same at every corner (tt shown, sd of the step over the seed's mean step):

| step | what changes | sd over 30 seeds |
|---|---|---|
| -1 to 0 | the sign swaps both halves | 19.1% |
| 31 to 32 (and -32 to -31) | bit 5 against bits 0 to 4 | 10.7% |
| 47 to 48, 15 to 16 | bit 4 against bits 0 to 3 | 8.6 to 8.7% |
| 7 to 8 | bit 3 against bits 0 to 2 | 5.5% |
| 0 to 1 | bit 0 alone | 1.6% |

The largest step of a seed lay at the sign (8 seeds at tt), at the bit-5 carry (9) or at a bit-4
carry (9). No seed meets the step limit at tt or ss_cold. idac spreads by 2.8% at every corner, and
the range follows it: the nominal range leaves 2.3% at tt and 1.1% at ff_hot.

### Why the steps spread

A unit source is one 1.2 by 10 um finger at about 39 nA, with gm/ID 10.8 at tt, 27 C (gm/ID tables at
L 10). The kit draws each device's threshold and mobility from its area (4.5 mV um and 0.4% um over
the root of w l for sg13_hv_pmos) and its width and length offsets (3 nm each) once a device. A unit
therefore spreads by 1.42% at tt (1.40% at ss and 1.45% at ff, both at 27 C), nearly all of it from
the threshold, and a group of n units drawn as one device by 1.40% over the root of n.

A step is the difference of the groups that change between two codes, so its spread grows with the
root of the units that change. In the old coding the sign swaps both halves, and the step from -1
to 0 holds the whole difference of the halves twice. `python3 sweeps/dac_seeds/carries.py` works the
spread of every step out from the kit's mismatch file and the gm/ID tables:

| step | old coding, estimate | seed sweep above |
|---|---|---|
| -1 to 0 | 15.8% | 19.1% |
| 31 to 32 | 11.2% | 10.7% |
| 15 to 16, 47 to 48 | 7.8% | 8.6 to 8.7% |
| 7 to 8 | 5.5% | 5.5% |
| 0 to 1 | 1.4% | 1.6% |

An sd from 30 seeds is good to about 13%, so all but the sign step agree, and that one reads 21% high.

### New coding

Each half now has binary groups of 1, 2, 4 and 8 units and three segments of 16 units, and a group and
its namesake in the other half make a pair. A magnitude bit, or for the segments a level of the
thermometer code of trim5 and trim4, turns its pair on. A pair that is off is split: group a goes
into foldn and group b into foldp, and the pair adds nothing to the difference. A pair that is on goes
whole to a node w, which the sign switches send to foldn for a positive code and to foldp for a
negative one. The common-mode current is 63 units a fold node at every code, as before, and the
common-mode return is unchanged.

The positive codes then move only half b's groups and the negative codes only half a's. The halves'
mismatch is the same on both sides of code 0, so the steps from -1 to 0 and 0 to +1 are one unit each,
and a carry moves at most 31 units of one half. Each group needs two switches (one to its fold node, one
to w), and the decoder is eleven gates (the complements of the sign and of the four binary bits, and
three levels of the thermometer code with their complements). With the same unit, reference and
cascodes, the DAC has 82 transistors against 55.

The estimate for the new coding (same script):

| step | new coding, estimate |
|---|---|
| 15 to 16, 31 to 32, 47 to 48 and their negatives | 7.8% |
| 7 to 8 | 5.5% |
| -1 to 0, 0 to +1 | 1.4% |

A Monte Carlo of the unit currents alone (20,000 draws in the same script) puts the largest step of a
draw at +11.6% over its mean step on average for the old coding (90th percentile +22.3%), and +9.9%
(+16.3%) for the new one.

We also built the first version of the change with three segment bits, seven 8-unit segments a half,
which brings the widest carry to 5.5% (largest step +8.3% on average and +12.9% at the 90th
percentile). Its decoder needs seven more complex gates and their complements. Every static transistor
of the DAC is evaluated at every iteration of the clocked filter, so we measured the cost with
`python3 sweeps/dac_seeds/filter_time.py NETLIST ...` on 3eda5fb: the response bench's first 12 us at
tt, 27 C, one run at a time, with the OTA merged and the other cells from their schematics. The machine
was shared (load 9 on 8 cores) and runs of one netlist differed by up to 20%, so the table gives the
faster of two runs in user CPU time. Every run took the same 6,785 to 6,806 time points.

| DAC | transistors | widest carry | filter, 12 us |
|---|---|---|---|
| old coding (081a3c0) | 55 | 15.8% | 28.3 s |
| new coding, two segment bits | 82 | 7.8% | 29.1 s |
| three segment bits, pairs routed by the sign (not kept) | 130 | 5.5% | 33.3 s |
| three segment bits, series and parallel switches (bd26bce) | 168 | 5.5% | 36.5 s |

Two segment bits cost the filter about 3%, within the scatter of the runs. A third would cut the widest
carry from 7.8% to 5.5% for about 18% more time in every clocked bench, so we kept two.

### After the change

Run on 8ba77e0, 66 minutes at two simulations at a time. The sign switches were then two 5 um
fingers each, and 551919c draws them as ten 1 um fingers, which changes only their junction areas.

| corner | step at most 0.2 mV | range at least 12 mV | both | largest step | smallest range | idac sd over mean |
|---|---|---|---|---|---|---|
| tt | 2 of 30 | 22 of 30 | 0 | 0.2366 mV | 11.840 mV | 2.81% |
| ss_cold | 0 of 30 | 30 of 30 | 0 | 0.2389 mV | 12.005 mV | 2.75% |
| ff_hot | 3 of 30 | 16 of 30 | 1 | 0.2345 mV | 11.682 mV | 2.87% |

Spread of the steps at tt (sd over 30 seeds of the step over the seed's mean step), before and after:

| step | estimate after | before | after |
|---|---|---|---|
| -1 to 0 | 1.4% | 19.1% | 1.7% |
| 0 to 1 | 1.4% | 1.6% | 1.5% |
| 7 to 8, -8 to -7 | 5.5% | 5.5%, 5.5% | 5.1%, 5.6% |
| 15 to 16, -16 to -15 | 7.8% | 8.6%, 8.6% | 8.1%, 6.9% |
| 31 to 32, -32 to -31 | 7.8% | 10.7%, 10.7% | 9.0%, 8.5% |
| 47 to 48, -48 to -47 | 7.8% | 8.7%, 8.7% | 9.5%, 6.3% |

The sign step is gone, and the six segment carries read 6.3 to 9.5% against 7.8%, within the sampling
error. The largest step of a seed averages 10.2% over its mean step at tt, against 11.7% before (9.9%
and 11.6% estimated), and the largest over 30 seeds falls from 0.2610 to 0.2366 mV. The range is as
before, because idac sets it. The nominal rows are unchanged: 0.19656, 0.19916 and 0.19408 mV largest
step and 12.283, 12.446 and 12.127 mV range at tt, ss_cold and ff_hot
(`signoff sim signoff/vasbq.toml trimdac --corner tt`, and the same with ss_cold and ff_hot, on
8ba77e0), against 0.19656, 0.19917 and 0.19408 mV and 12.282, 12.445 and 12.127 mV before.

### What is left

The step row still fails on mismatch, on 28 to 30 of 30 seeds. Its nominal margin is 1.7% at tt and
0.4% at ss_cold, and idac alone spreads by 2.8%, so even a DAC with perfect units would fail nearly
half of the seeds at ss_cold. The units cannot make up for it either. With every step one unit of one
half (a DAC in full thermometer code, 126 segments), each step would spread by the unit's 1.42%, and
keeping three standard deviations of it within the 0.4% margin would take a unit of over 100 times
the area. The limit of the row is the nominal centring: as the analysis above shows, the step row and
the range row at ff_hot leave the mean step about 4% to move in across the corners, and the corners
use 2.6% of it, so nothing is left for mismatch. The offset after trim, which is what the trim has to
reach, met its row (offset_trimmed) on all 90 seeds with the old coding; we have not run that bench on
the new one.

The range fails on 8 of 30 seeds at tt and 14 at ff_hot, from idac's 2.8% against the 2.3% and 1.1%
nominal margins. The bias cell's mirror that sinks idac is being resized to bring that spread down,
which moves the range and the mean step together.

What the DAC itself still adds is the spread of its segment carries, 7.8%. A third segment bit would
bring it to 5.5%, at about 18% more simulation time of the clocked filter (table above).

### With the long reference mirror

`make dacseeds` on 1bf1c30, with the bias cell's mirror from the bench current made of one long unit
(idac spread 0.32% in the bias cell's configuration), finished tt, and a second run of the same
configuration limited to ss_cold and ff_hot finished ss_cold; ff_hot was not run to the end. Summary
of the finished runs (`python3 sweeps/dac_seeds/summary.py` on a folder of them):

| corner | seeds | step at most 0.2 mV | range at least 12 mV | both | largest step | smallest range | idac sd over mean |
|---|---|---|---|---|---|---|---|
| tt | 30 | 0 | 30 | 0 | 0.2386 mV | 12.083 mV | 0.31% |
| ss_cold | 30 | 0 | 30 | 0 | 0.2411 mV | 12.255 mV | 0.30% |

The range now holds on every seed run. The widest steps are the segment carries, 8.75% (16) and
8.70% (-31) at tt and 8.59% (16) and 8.53% (-31) at ss_cold, as predicted above, and no seed meets
the step row.

## Drawn cell

`layout/trimdac.py` draws the DAC with gdstk and the kit's PCells, drawn one at a time by KLayout
(`python3 layout/trimdac.py build/gds/trimdac.gds`).

- The 252 unit fingers (halves a and b, the reference and its copy) are one array of 21 rows of six
  pairs, each pair sharing its drain, with a dummy finger at each row end and a dummy row above and
  below. Every group is placed in point-symmetric couples about the array's centre, so the centroid
  of every group of four or more units is the centre (`tests/test_trimdac_layout.py`). The reference
  (idac) is interleaved with the halves in every other column, and its copy (cmd) takes the outer
  rows. The single units of each half sit at the ends of rows 9 and 11, mirrored, where the end dummy
  shares their drain (four off dummies in the schematic).
- Each row's drains reach Metal3 lines beside their own strip, which run down to a band of Metal4
  lines under the array. The switch row, with the sign switches in the middle and half b mirroring
  half a, takes the groups from there on Metal5. A second band carries the code lines from the decoder
  row to the switch gates.
- The cascode and the common-mode sink of foldp are on the left, those of foldn mirrored on the right.
  Each cascode sits in an n-well ring tied to its own source, and each sink shares a substrate ring with
  half of the common-mode diode.
- Two n-well tie strips cross the array, so that no P+ Activ is more than 20 um from a tie (LU.a). The
  switch and decoder wells have tie strips of their own, and the decoder's NMOS a substrate tie strip.

| port | metal | edge |
|---|---|---|
| trim_s, trim5 to trim0 | Metal5 | bottom |
| foldp | Metal3 | left |
| foldn | Metal3 | right |
| idac, vbcp | Metal4 | left |
| vdd | Metal1 | top |
| vss | Metal1 | bottom |

`signoff run signoff/trimdac.toml --only drc,lvs,pex` on 258e52f: DRC finds nothing and LVS matches
(82 devices and 13 ports) for the DAC, and the OTA passes both as before. The cell is 148.74 by 109.62
um, 16,305 um2, with 1,836 fF of wiring, 1,194 fF of it on idac. The fold nodes see 8.7 fF (foldp) and
8.6 fF (foldn) of the DAC's wiring besides the cascode and sink drains. `python3 layout/rules.py
build/gds/trimdac.gds` finds no wide-line spacing violation and puts the farthest N+ Activ 5.92 um from
a substrate tie (LU.b, at most 20 um). The kit's KLayout LVS deck matches too
(`python3 layout/klvs.py trimdac`).

The row of the drawn DAC (`signoff run -j 2 signoff/trimdac.toml --only spec` on 258e52f, DAC and OTA
from Magic's extraction, bias cell from its schematic) reads 0.19657, 0.19917 and 0.19409 mV at tt,
ss_cold and ff_hot, as on the schematic. The row still fails, because the bias cell is not drawn yet
and signoff holds a row to the extracted netlists of every cell of its bench; its schematic item passes.

![Trim DAC layout](img/trimdac_layout.png)

## Extracted netlist

Magic's netlist (`signoff extract signoff/trimdac.toml trimdac`) has 404 transistors, one a finger,
66 of them the shorted dummies round the array, and 568 wiring capacitors. `python3 tools/fingers.py
build/extracted/trimdac.spice build/merged/trimdac.spice` merges it into 82 devices: the schematic's
81 with the diode's halves as one, and the 66 dummies as one device with every terminal on vdd.

| DAC netlist | largest step at tt | range at tt | trimdac bench |
|---|---|---|---|
| schematic | 0.19656 mV | 12.283 mV | about 1.4 min, OTA merged (sweep above) |
| Magic's, one device a finger | 0.19657 mV | 12.283 mV | 8 min 11 s |
| fingers merged | 0.19657 mV | 12.283 mV | 2 min 35 s |

The extracted rows come from `signoff sim signoff/trimdac.toml trimdac --corner tt` and the same from a
copy of the configuration with `extracted = "build/merged/trimdac.spice"` for the DAC, on 258e52f, run
side by side, with the OTA from its flat extraction in both. The merged netlist gives the flat one's
figures to 1e-6 mV. In the clocked filter (`sweeps/dac_seeds/filter_time.py`, table above) the flat
netlist takes 71.4 s and the merged one 31.5 s, against 29.1 s for the schematic and 28.3 s for the
old DAC, so the filter's configuration should take the merged netlist, as it does for the OTA.

For the seed sweep the two netlists draw mismatch differently. The kit draws a device's threshold and
mobility with a spread that scales with its area, so a merged group spreads as its fingers drawn one by
one would. Its width and length offsets (3 nm) are drawn once a device, though: once for a merged group,
but once a finger on silicon and in Magic's netlist. For the widest carry that is 7.9% with each finger
drawn against 7.8% for a merged group or the schematic. The seed sweep should therefore use Magic's
flat netlist when its figures are to stand for the drawn DAC. The schematic, which draws as the merged
netlist does, is within 1.5% of it on the carries and takes 1.4 minutes a seed (the sweep above)
against about 8 for Magic's netlist (the bench at tt above), so the sweep as committed uses the
schematic.
