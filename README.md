# vasbq

vasbq is a fully differential switched-capacitor low-pass biquad for sensor front ends. It filters at
10 kHz with a Q of 0.707 and unity passband gain from a 1 MHz clock, and its input OTA carries a 7-bit
sign-magnitude current DAC that trims the OTA's offset in production. The DAC's current is a fixed
fraction of the input pair's current, so a trim step tracks the pair's gm. It is built on IHP SG13G2
from sg13_hv MOS, cap_cmim and rppd, for a 3.0 to 3.6 V supply over -40 to 125 C.

```
 clk ──► clkgen ──► p1 p1b p1e p1eb p2 p2b p2e p2eb ──► every switch
 ibias ─► bias ───► vbn vbcn vbp vbcp cmref idac vcm ──► OTAs, CMFBs, DAC

            C1                         C3
 inp/inn ──┤├──► OTA1 (CA) ──► v1p/v1n ──┤├──► OTA2 (CB, C4) ──┬──► outp/outn
                 │  ▲ CMFB1                      ▲ CMFB2       │
 trim_s, ──► trimdac into OTA1's fold nodes                    │
 trim[5:0]       ▲                                             │
                 └────────────── C2 feedback ◄─────────────────┘
```

OTA1 integrates the input (C1) and the fed-back output (C2) on CA during p1. OTA2 integrates v1 (C3)
on CB during p2 and is damped by C4, which lies across CB in p2 and is emptied in p1. With CA = CB =
16 units of 0.8 pF, the bilinear match to the Butterworth target gives C1 = C2 = C3 = 1.028 units and
C4 = 1.487 units (`tools/capsizes.py` writes `netlists/capsizes.inc`). The output is read once a clock
at the end of p1.

## Results

| figure | limit | value | run | from |
|---|---|---|---|---|
| filter response deviation at tt | 0.25 dB | see below | `signoff sim signoff/vasbq.toml response --corner tt` | schematic |

## Ports

| port | direction | description |
|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V |
| inp, inn | input | differential input, common mode at vcm within 0.3 V, from 1 kOhm or less |
| outp, outn | output | sampled differential output at vcm, 2 pF or less a side, no DC load |
| clk | input | 1 MHz CMOS clock, 0 to vdd, duty cycle 45 to 55% |
| ibias | input | 10 uA into the pin, sunk by a diode-connected NMOS |
| trim_s, trim5 to trim0 | input | static CMOS trim code, sign and magnitude |
| vcm | output | mid-supply reference for the driving stage, no DC load |

## Running

The whole filter at typical, printing its response:

    make response

The tests (`.ci/run` calls this after the sign-off run):

    make test

`signoff` is a required tool: it runs every bench at the corners of `signoff/vasbq.limits.toml` and
judges the figures. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that
every miss is on the list of open items, `signoff/pending`, which `.ci/run` prints.

## Notes

- The logic (clock generator and the DAC's code steering) is sg13_hv gates, because the kit's
  standard cells are 1.2 V cells. The stock OpenROAD flow therefore has nothing to implement here.
- The sg13_hv model card states a maximum drain-source voltage of 3.3 V, while the specification's
  supply reaches 3.6 V at the ff corners.
