# vasbq

vasbq is a fully differential switched-capacitor low-pass biquad for sensor front ends. It filters at
10 kHz with a Q of 0.707 and unity passband gain from a 1 MHz clock, and its input OTA carries a 7-bit
sign-magnitude current DAC that trims the OTA's offset in production. The DAC's current is a fixed
fraction of the input pair's current, because both are copies of the bench current, so a trim step
tracks the pair's gm. It is built on IHP SG13G2 from sg13_hv MOS, cap_cmim and rppd, for a 3.0 to
3.6 V supply over -40 to 125 C.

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

Every figure below comes from the schematic (no layout is drawn yet) with the kit's models, run by
`signoff`. "CI" is the clean-clone run of `.ci/run` on commit c985927 (every corner, 30 seeds where
the row asks for them; verdict SIGNOFF OPEN, every miss on `signoff/pending`). The limits are the
specification's.

| row | limit | worst figure | where | run | from |
|---|---|---|---|---|---|
| OTA offset after trim at 27 C, 30 seeds | 0.3 mV | 0.099 mV | tt, seed 22 | CI | schematic |
| drift of the trimmed offset, -40 to 125 C | 3 mV | 1.54 mV | ff_hot, seed 13 | CI | schematic |
| largest trim step | 0.2 mV | 0.1991 mV | ss_cold, 27 C | CI | schematic |
| smaller full-scale trim offset | 12 mV | 12.12 mV | ff_hot, 27 C | CI | schematic |
| OTA DC gain | 70 dB | 77.9 dB | ss_hot | CI | schematic |
| fold pole over unity-gain frequency | 3 | 4.03 | ff_cold, OTA2 holding, no port load | CI | schematic |
| OTA phase margin | 60 deg | 71.0 deg | ff_cold, OTA2 holding, no port load | CI | schematic |
| CMFB phase margin | 60 deg | 79.6 deg | ff_cold, OTA1 holding | CI | schematic |
| integrator settling to 0.05% | 200 ns | 179.0 ns | ss_hot, OTA2 | CI | schematic |
| start-up of both output common modes | 50 us | 12.5 us | ss_hot (5.5 to 12.5 us over the five corners) | CI | schematic |
| response deviation at typical | 0.25 dB | 0.0147 dB | tt, at 20 kHz | CI | schematic |
| response deviation at every corner | 0.25 dB | 0.0151 dB | ff_cold (0.0135 to 0.0151 dB over the five corners, always at 20 kHz) | CI | schematic |
| supply current at typical | 500 uA | 234.5 uA | tt (224 to 246 uA over the five corners) | CI | schematic |
| filter offset after trim | 0.5 mV | not measured in CI | see the filter trim below | | open, see `signoff/pending` |
| model against transistors | 1 %FS | not built | | | open |
| clock generator model bench and reset test | 0 | not built | | | open |
| in-band input noise (stretch, estimate) | 40 uVrms | 41.2 uVrms, a miss | ff_hot | CI | schematic, estimate |
| THD (stretch) | -70 dB | not built | | | open |

The response bench also fits the pole pair of the sampled output (bilinear map): 10.00 to 10.05 kHz
with a Q of 0.706 to 0.707 over the five corners in CI. Every corner's largest deviation is at
20 kHz, 0.013 to 0.015 dB above the target.

### Trim window at 27 C

The trim rows leave a narrow window, so the DAC was run at the three 27 C corners before any other
tuning, and again in CI with the final cells:

| corner | code-0 step | largest step | offset(+63) - offset(0) | offset(0) - offset(-63) |
|---|---|---|---|---|
| tt | 0.1941 mV | 0.1965 mV | 12.28 mV | 12.28 mV |
| ss_cold | 0.1967 mV | 0.1991 mV | 12.44 mV | 12.44 mV |
| ff_hot | 0.1917 mV | 0.1940 mV | 12.12 mV | 12.12 mV |

All three meet both rows. The margins are 0.4% on the step at ss_cold and 1.0% on the range at
ff_hot, and one reference finger moves the step by 1.5%. A first cut with 64 reference fingers gave
11.94 mV of range at ff_hot, a miss, and 63 fingers meet both. The DAC's steering was later rebuilt
with one sign stage for all bits, and the step and range moved by less than 0.01% (0.19911 against
0.19911 mV at ss_cold, in a run of each).

### Filter trim on the clocked filter

`make filtrim` trims the whole clocked filter at tt for the two mismatch samples of the filter offset
row, with the inputs shorted: code 0 after 150 us, then the tester's search, each read averaging 10
clocks at the end of p1 at least 125 us after a code change. It is too long for CI and no run has
completed yet. With the DAC steering and clock generator that came before the present ones, the two
samples read -0.90 and -1.09 mV at code 0, +11.94 and +11.43 mV at code +32, and +2.32 and +2.04 mV
at code +8, about 0.4 mV a code at the filter input. It has not been run on the present cells.

## Blocks

| cell | file | first cut |
|---|---|---|
| ota | `cells/ota.sp` | folded cascode, PMOS pair at gm/ID 20 (L 0.5 um, 20 uA a side) with its n-well on the common source, NMOS fold sinks and cascodes, split PMOS loads of which half is driven by cmc |
| cmfb | `cells/cmfb.sp` | 0.5 pF sense capacitors, 0.2 pF refresh capacitors charged to vcm - cmref in p1, small switches of its own |
| bias | `cells/bias.sp` | diode reference at ibias, cascoded copies, wide-swing PMOS reference with a start-up device, vcm from an rppd divider |
| trimdac | `cells/trimdac.sp` | PMOS unit of 1.2 by 10 um, bit k as two halves of 2^k fingers, each bit steered by one inverter and a shared sign stage of four switches, one PMOS cascode per fold node, a common-mode return of 2.5 uA a node |
| clkgen | `cells/clkgen.sp` | input buffer, cross-coupled NOR latch, rppd and cap_cmim delays for the gap and the early phases, a driver per output |
| tgate | `cells/tgate.sp` | 4/0.45 um NMOS and 10/0.4 um PMOS, at most 1.22 kOhm at ss and 3.0 V |

The integrators (`netlists/integ1.sp`, `netlists/integ2.sp`) and the filter (`netlists/vasbq.sp`)
are parent netlists of these cells. Device sizes cite the gm/ID point that they were taken from. The
tables come from `make gmid` (`gmid/sweep.py`, ngspice sweeps of sg13_hv_nmos and sg13_hv_pmos at L
of 0.5, 1, 2, 5 and 10 um) and `gmid/lookup.py`. `make plots` draws `doc/img/gmid_nmos.png` and
`doc/img/gmid_pmos.png`.

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential input, common mode at vcm within 0.3 V, from 1 kOhm or less |
| outp, outn | output | sampled differential output at vcm, 2 pF or less a side, no DC load |
| clk | input | 1 MHz CMOS clock, 0 to vdd, duty cycle 45 to 55% |
| ibias | input | 10 uA into the pin, sunk by a diode-connected NMOS |
| trim_s, trim5 to trim0 | input | static CMOS trim code, sign and magnitude; a positive code moves the offset positive |
| vcm | output | mid-supply reference for the driving stage, no DC load |

## Running

The whole filter at typical, printing its response:

    make response

The tests (`.ci/run` calls this after the sign-off run):

    make test

`signoff` is a required tool. It runs every bench at the corners of `signoff/vasbq.limits.toml` and
judges the figures, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means
that every miss is on the list of open items, `signoff/pending`, which `.ci/run` prints. The trim on
the clocked filter is a long run of its own, `make filtrim` (`long/filtrim.toml`), and is not part of
CI.

## Simulation time

Measured in the CI run of the results above, on 8 cores, from the times of each run's files:

| what | time |
|---|---|
| whole filter (`response`, 230 clocks), ngspice's defaults | 2.7 s a clock at ss_hot (10.4 min), the one corner where the defaults ran through; the other four stalled after 4 to 218 s |
| whole filter, gear at reltol 1e-4 after a stall | 7.0 to 8.0 s a clock (26.9 to 30.6 min) at tt, ss_cold, ff_cold and ff_hot |
| start-up bench (`startup`, 62 clocks) | 3.0 to 4.0 s a clock with the defaults at tt, ss_cold and ss_hot, 7.8 to 8.3 s with gear at ff_cold and ff_hot |
| settling bench (`settle`, 20 clocks at steps of 1 ns at most) | 209 to 244 s a corner |
| trim bench (`trim`), a mismatch sample | 16 ngspice DC runs, 19 to 46 s a sample (median 28 s), 90 samples |
| filter trim on the clocked filter (`make filtrim`) | about 9 s a clock with gear at reltol 3e-4 with the earlier cells, beside CI; about 1370 clocks a sample |
| `.ci/run` wall time | 43.0 min, of which `signoff run` 42.4 min (47.4 and 46.6 min in a second clean-clone run, on 64282aa, with the same figures) |

CI is over the 30 minutes that it aims at (listed in `signoff/pending`). The responses start about
6 minutes into the run, after the trim samples, and the fallback at reltol 1e-4 then needs up to
31 minutes for the 230 clocks. The run before the present clock generator, DAC steering and response
window took 100.5 minutes, 13.3 s a clock with gear for 350 clocks (see `doc/failures.md`).

## Notes

- The logic (clock generator and the DAC's code steering) is sg13_hv gates, because the kit's
  standard cells are 1.2 V cells. The stock OpenROAD flow therefore has nothing to implement here.
- The sg13_hv model card states a maximum drain-source voltage of 3.3 V, while the specification's
  supply reaches 3.6 V at the ff corners.
- The clocked benches start with uic from a 100 ns supply ramp, set rshunt to 1 TOhm and run through
  `measure/clocked.py`, which repeats a run that stalls (timestep too small) with the next of a short
  list of solver settings and keeps every attempt's log (see `doc/failures.md`).
- The response is read from 30 us, while the start-up transient still decays. The fit takes the
  tones and one decaying pole pair together, and it fails on a residual above 5e-4 of the smallest
  tone, an ill-conditioned window or a pole at the edge of its search range.
- The unclocked AC benches hold each virtual ground and cmc at their DC levels through 1e13 H, because
  the switches' junction leakage at 125 C makes a 1 TOhm path meaningless. Loop gains are taken by
  Middlebrook's method with a voltage and a current injection at the same break.
- The noise figure is an estimate from `.noise` of OTA1 plus the kT/C of C1 and C2, as ngspice has no
  periodic noise analysis.
