<!-- Written by tools/datasheet.py from tools/datasheet.md.in and a sign-off run; edit those, not this file. -->
# vasbq datasheet

vasbq is a fully differential switched-capacitor low-pass biquad with a production offset trim. It
filters at 10 kHz with a Q of 0.707 and unity passband gain from a 1 MHz clock, and samples its
output once a clock at the end of p1. A 7-bit sign-magnitude current DAC into the input OTA's fold
nodes trims the OTA's offset at test. It is built on IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd.

Every table and curve below comes from one sign-off run, clean-clone CI on abefe01, and the
text names the run of any other figure.
The OTA and its CMFB are simulated from their drawn layouts (extracted, capacitance only) and the
bias cell, DAC, clock generator and switches from their schematics. The model and logic rows come
from the real-number model and the clock generator's SystemVerilog model.

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog in | differential input, 2 V differential full scale (±1 V), common mode at vcm |
| outp, outn | analog out | differential output, 2 V differential full scale (±1 V), valid at the end of p1 |
| clk | digital in | 1 MHz clock, full-swing from vdd |
| ibias | analog in | 10 uA bench reference current, into the pin |
| trim_s | digital in | trim sign (1 moves the offset negative) |
| trim5 to trim0 | digital in | trim magnitude, trim5 the MSB |
| vcm | analog out | mid-supply reference from an rppd divider |
| vdd, vss | supply | 3.0 to 3.6 V |

## Operating conditions

| parameter | min | typ | max |
|---|---|---|---|
| supply vdd | 3.0 V | 3.3 V | 3.6 V |
| temperature | -40 C | 27 C | 125 C |
| differential signal at inp, inn and outp, outn (2 V full scale) | -1 V | | 1 V |
| clock | | 1 MHz, 45 to 55% duty | |
| reference current | | 10 uA | |
| load on each output | | 2 pF | |

The five corners are tt (3.3 V, 27 C), ss_cold and ss_hot (slow MOS, wcs passives, 3.0 V, -40 and
125 C) and ff_cold and ff_hot (fast MOS, bcs passives, 3.6 V, -40 and 125 C). The trim rows are
taken at 27 C at tt, ss_cold and ff_hot, where each process's cold and hot corners coincide.

## Performance

Min and max are over the corners (and over the mismatch seeds where a row has them), typ is the tt
value (the median over the seeds for a sampled row). The limits are the specification's. The noise
is an estimate from .noise plus the kT/C of the sampling capacitors, since ngspice has no periodic
noise analysis. The THD is the model's, whose only nonlinearity is the OTAs' swing curve, so
it leaves out the switches' charge injection and resistance.

| row | limit | min | typ (tt) | max | unit | corners | from |
|---|---|---|---|---|---|---|---|
| OTA input-referred offset after trim at 27 C, each of 30 mismatch seeds | at most 0.3 | 0.0008309 | 0.05335 | 0.09083 | mV | tt, ss_cold, ff_hot at 27 C, 30 seeds | extracted OTA, schematic rest |
| Drift of the trimmed OTA offset from -40 to 125 C with the 27 C code, each of 30 mismatch seeds | at most 3 | 0.03945 | 0.3024 | 1.681 | mV | tt, ss_cold, ff_hot at 27 C, 30 seeds | extracted OTA, schematic rest |
| Filter offset after trim on the whole clocked filter, referred to the filter input | at most 0.5 | 0.04756 | 0.05297 | 0.05839 | mV | tt, 2 seeds | extracted OTA/CMFB, schematic rest |
| Largest input-referred offset step between adjacent trim codes | at most 0.2 | 0.1941 | 0.1966 | 0.1992 | mV | tt, ss_cold, ff_hot at 27 C | extracted OTA, schematic rest |
| Smaller of the two full-scale input-referred trim offsets (codes +63 and -63) | at least 12 | 12.13 | 12.28 | 12.45 | mV | tt, ss_cold, ff_hot at 27 C | extracted OTA, schematic rest |
| OTA differential DC gain | at least 70 | 75.66 | 78.21 | 79.79 | dB | all five | extracted OTA/CMFB, schematic rest |
| Fold-node pole over the OTA unity-gain frequency, under the switched-capacitor load | at least 3 | 3.304 | 3.627 | 3.926 | x | all five | extracted OTA/CMFB, schematic rest |
| OTA phase margin under its switched-capacitor load and feedback | at least 60 | 68.76 | 71.02 | 72.85 | deg | all five | extracted OTA/CMFB, schematic rest |
| Phase margin of the common-mode feedback loop | at least 60 | 81.05 | 81.51 | 81.95 | deg | all five | extracted OTA/CMFB, schematic rest |
| Integrator settling to 0.05% of its final value, from the start of the phase | at most 200 | 85.06 | 112.1 | 157 | ns | all five | extracted OTA/CMFB, schematic rest |
| Largest deviation of the clocked filter's gain at DC, 5, 10 and 20 kHz from the 10 kHz, Q 0.707, unity-gain low-pass | at most 0.25 | 0.0194 | 0.0194 | 0.0194 | dB | tt | extracted OTA/CMFB, schematic rest |
| Largest deviation of the clocked filter's gain at DC, 5, 10 and 20 kHz from the 10 kHz, Q 0.707, unity-gain low-pass | at most 0.25 | 0.01833 | 0.0194 | 0.02147 | dB | all five | extracted OTA/CMFB, schematic rest |
| Supply current of the clocked filter | at most 500 | 287.9 | 287.9 | 287.9 | uA | tt | extracted OTA/CMFB, schematic rest |
| From the supply ramp until both OTAs' output common modes stay within 50 mV of their target (100 ns supply ramp, clock running from the start) | at most 50 | 1.513 | 12.51 | 13.51 | us | all five | extracted OTA/CMFB, schematic rest |
| Model against transistors: step response sampled each clock over 150 cycles, error as a share of full scale | at most 1 | 0.008652 | 0.008652 | 0.008652 | %FS | tt | model and extracted OTA/CMFB |
| Failures in the self-checking bench of the clock generator's model | at most 0 | 0 | 0 | 0 | count | tt | logic model |
| Unknown outputs of the clock generator's model after its start-up sequence in Icarus | at most 0 | 0 | 0 | 0 | count | tt | logic model |
| In-band input noise, an estimate from .noise plus kT/C (stretch) | at most 40 | 28.89 | 34.1 | 41.16 | uVrms | all five | extracted OTA/CMFB, schematic rest |
| THD at 1 Vpp differential and 1 kHz, from the model (stretch) | at most -70 | -135 | -131.6 | -121 | dB | all five | model |

## Offset and trim

Each seed is trimmed at 27 C by the tester's procedure on the DC bench of OTA1 and the DAC (inputs
shorted, sign, binary search of the magnitude, final code and neighbours). The drift is that of the
trimmed offset from -40 to 125 C with the 27 C code.

| corner at 27 C | offset sigma before trim | largest untrimmed offset | codes | step across 15/16 | step across 31/32 | worst drift |
|---|---|---|---|---|---|---|
| tt (30 seeds) | 1.157 mV | 3.280 mV | -8 to +17 | 0.154 to 0.226 mV | 0.145 to 0.241 mV | 1.545 mV |
| ss_cold (30 seeds) | 1.070 mV | 2.923 mV | -7 to +15 | 0.157 to 0.229 mV | 0.148 to 0.243 mV | 1.406 mV |
| ff_hot (30 seeds) | 1.260 mV | 3.650 mV | -10 to +19 | 0.152 to 0.224 mV | 0.142 to 0.238 mV | 1.681 mV |

The trim voltage follows the input pair's current, not its gm, so at a fixed code it grows with
absolute temperature: 4.86, 5.83 and 7.45 mV at code +30 at -40, 27 and 125 C (tracking bench at tt
on 207fb14, nominal circuit). A reference that follows gm needs an absolute voltage, and the rppd
sheet corners spread one made from the bench current by more than the trim rows allow (three
attempts in "DAC reference from a gm replica"). The nominal step at 27 C and the spread of the steps
across the carries with mismatch are in the tables above.

![Offset against trim code](img/trim_codes.png)

## Area

The OTA and the CMFB are their drawn cells' outlines. Everything else is an estimate from the
devices in the netlists: a MIM plate with 0.6 um of space round it, a MOS as 3 W (L + 0.9 um) for
its contacts and spacing, an rppd as 3 w l, and 20% on the sum for the wiring between the blocks.

| part | area | how |
|---|---|---|
| ota x 2 | 4754 um2 | drawn, 2376.9 um2 each |
| cmfb x 2 | 6860 um2 | drawn, 3430.0 um2 each |
| capacitors outside the drawn cells | 52948 um2 | estimated from the devices |
| transistors outside the drawn cells | 17682 um2 | estimated from the devices |
| resistors outside the drawn cells | 1066 um2 | estimated from the devices |
| whole filter | 99971 um2 (0.100 mm2) | sum with 20% for wiring, an estimate |

## Curves

The response against the 10 kHz, Q 0.707 target, at DC (plotted at 100 Hz), 5, 10 and 20 kHz at
each corner:

![Response](img/response.png)

The first integrator's settling in a held p1 phase, against the value at its end:

![Settling](img/settling.png)

The drawn OTA and CMFB:

![OTA layout](img/ota_layout.png)
![CMFB layout](img/cmfb_layout.png)
