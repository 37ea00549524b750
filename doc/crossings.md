# Crossings of the specification's ranges

The five sign-off corners pair a slow process with 3.0 V and worst-case passives, and a fast
process with 3.6 V and best-case passives. The specification's ranges also allow the crossings of
those pairs. We ran the shortest bench of each block once at six such corners, outside CI, from
`sweeps/crossings.toml` (its rows carry the specification's limits for these benches) and, for
the clock generator, from the deck of `tests/test_clkgen.py` with the crossed model sections.

| corner | MOS | supply | temperature | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_3v6 | ss | 3.6 V | -40 C | wcs |
| ff_hot_3v0 | ff | 3.0 V | 125 C | bcs |
| ss_bcs_cold | ss | 3.0 V | -40 C | bcs |
| ss_bcs_hot | ss | 3.0 V | 125 C | bcs |
| ff_wcs_cold | ff | 3.6 V | -40 C | wcs |
| ff_wcs_hot | ff | 3.6 V | 125 C | wcs |

Where passives are crossed against transistors, the supply is the one that stresses each process
most. Slow devices are run at 3.0 V, which takes their headroom, and fast devices at 3.6 V, which
gives them their highest speed. Both ends of the temperature range were run, because in CI the DC
gain is lowest hot and the fold-pole ratio and phase margins are least cold. The corner that
stresses each row most is marked in bold below.

## Results

The OTA and the CMFB are simulated from Magic's flat extraction of the drawn cells, and the bias
cell, DAC and switches from their schematics. The noise figure is an estimate from .noise plus
kT/C, as on the sign-off corners.

| row | limit | ss_cold_3v6 | ff_hot_3v0 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| OTA DC gain (dB) | at least 70 | 80.53 | 78.23 | 79.70 | **77.88** | 80.72 | 79.07 |
| fold pole over unity-gain frequency | at least 3 | 3.66 | 3.97 | **3.19** | 3.67 | 3.86 | 4.47 |
| OTA phase margin (deg) | at least 60 | 70.9 | 72.3 | **68.7** | 71.7 | 71.3 | 74.2 |
| CMFB phase margin (deg) | at least 60 | 81.4 | 81.5 | 81.2 | 81.7 | **81.2** | 81.7 |
| in-band input noise, stretch (uVrms) | at most 40 | 28.9 | 41.1 | 31.0 | **42.0** | 28.3 | 38.5 |

The trim is made at 27 C, so the trim rows run at 27 C, where the cold and hot corners of one
process, supply and passive set coincide.

| row | limit | ss, 3.6 V, wcs | ff, 3.0 V, bcs | ss, 3.0 V, bcs | ff, 3.6 V, wcs |
|---|---|---|---|---|---|
| largest trim step (mV) | at most 0.2 | 0.1990 | 0.1942 | **0.1992** | 0.1941 |
| smaller full-scale trim offset (mV) | at least 12 | 12.44 | 12.13 | 12.45 | **12.13** |

The clock generator was run under its switch loads with the options of its test (gear, default
reltol).

| figure | limit | ss_cold_3v6 | ff_hot_3v0 | ss_bcs_cold | ss_bcs_hot | ff_wcs_cold | ff_wcs_hot |
|---|---|---|---|---|---|---|---|
| non-overlap (ns) | at least 5 | 11.25 | 9.05 | **8.27** | 9.77 | 10.62 | 12.12 |
| lead of the early phases (ns) | at least 2 | 5.14 | **3.66** | 3.71 | 3.71 | 4.89 | 5.04 |
| slowest edge, 10 to 90% (ns) | at most 5 | 1.56 | 1.92 | 1.60 | **2.37** | 1.43 | 1.77 |
| supply current (uA) | | 32.8 | 24.8 | 21.8 | 21.9 | 39.8 | 37.8 |

Every phase settled within 1 uV of its rail at every corner.

## What fails

Every row that gates sign-off holds at every crossing. The sign-off run of `sweeps/crossings.toml`
ended in SIGNOFF PASS, with the stretch row printed as missed.

- The in-band noise estimate misses its stretch limit at ss_bcs_hot (41.96 uVrms) and ff_hot_3v0
  (41.15 uVrms). At ss_bcs_hot the kT/C of C1 and C2 alone is 34.45 uVrms (0.741 pF at 398 K, the
  best-case cap_cmim) and the OTA adds 23.95 uVrms. The kT/C part is set by the capacitor corner and
  the temperature, so a fix needs larger C1 and C2 or less OTA noise. It is the same miss that
  ff_hot shows on the sign-off corners (41.2 uVrms), now worst with slow transistors. The row is a
  stretch row and gates nothing.

Three rows pass with little margin:

- The fold-pole ratio reads 3.19 at ss_bcs_cold (OTA1 in p2), 6% above its limit. For comparison we
  ran `ota_ac` at the locked ss_cold and ff_cold corners on the same extraction, from a copy of this
  configuration with those two corners. They read 3.53 and 3.47. Against ss_cold, the best-case
  capacitors shrink the switched-capacitor load, so the unity-gain frequency rises from 67.3 to
  75.3 MHz while the fold pole, set by the slow transistors' own capacitance, stays at 237 to
  240 MHz. The phase margin falls the same way, to 68.7 deg (OTA2 in p1, no port load).
- The largest trim step reads 0.1992 mV at ss with 3.0 V, 0.4% under its limit, as at the locked
  ss_cold corner (0.1991 mV). The passives do not move it.
- The smaller full-scale trim offset reads 12.13 mV at ff, 1.1% over its limit, as at the locked
  ff_hot corner (12.12 mV).

## Runs

The runs were made on commit bf72148. The working tree had uncommitted changes: the sign-off
configuration of the filter was edited (these runs do not read it) and `sweeps/crossings.toml`
was not yet committed. The next commit, 131279a, states the OTA tail's width as drawn (111.96 um).
The flat extraction of the redrawn OTA has the same devices and the same 254.9 fF of wiring
capacitance. Note that the filter's own configuration now simulates the OTA from a netlist with its
fingers merged, while `sweeps/crossings.toml` keeps Magic's flat extraction. The configuration was
run from signoff/ and has since moved, unchanged, to sweeps/ (`make crossings`), since every
configuration in signoff/ runs in CI.

OTA2 has since been biased at 1.25 times OTA1's current (commit 543dca4). We ran the configuration
again on 7aeb18f (`signoff run -j 4 sweeps/crossings.toml`, 494 s of benches, SIGNOFF PASS), and
every gating row still holds at every crossing:

| row | limit | worst after the change | where |
|---|---|---|---|
| dc_gain | 70 dB | 75.66 dB | ss_bcs_hot |
| fold_pole | 3 | 3.19 | ss_bcs_cold |
| pm_ota | 60 deg | 67.9 deg | ss_bcs_cold |
| pm_cmfb | 60 deg | 81.2 deg | ff_wcs_cold |
| trim_step | 0.2 mV | 0.1992 mV | ss, 27 C |
| trim_range | 12 mV | 12.13 mV | ff, 27 C |
| noise (stretch) | 40 uVrms | 41.96 uVrms, a miss | ss_bcs_hot |

The clock generator was not run again, since the change does not reach it.
