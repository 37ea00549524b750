.subckt bias ibias pd vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd vss

* NMOS REFERENCE
* A plain diode, because a cascoded one has no path for ibias until vbcn is up. Every mirror from ibias
* is made of one unit, 7.7 by 20 um at about 1.2 uA (gm/ID 6.9 at tt), and the gate area of the
* array is ibias's decoupling. The hv card is valid up to L 10 um, so each unit is two 7.7 by 10 um
* fingers in series, a source half and a drain half, and the middle node of a mirror is shared by its
* units. The diode's 8 units and a string of 10 halves in series (a fifth of a unit) make 8.2 units,
* so 8-unit copies run at 40/41 of the bench current, near the copies of the earlier L 2 um mirror,
* and the DAC's 2 units at 10/41.
xmnb0d ibias ibias mb0 vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnb0s mb0 ibias vss vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnbs1 ibias ibias s1 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs2 s1 ibias s2 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs3 s2 ibias s3 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs4 s3 ibias s4 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs5 s4 ibias s5 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs6 s5 ibias s6 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs7 s6 ibias s7 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs8 s7 ibias s8 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs9 s8 ibias s9 vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbs10 s9 ibias vss vss sg13_hv_nmos w=7.7u l=10u ng=1
xmnbsd ibias vss vss vss sg13_hv_nmos w=7.7u l=10u ng=1 $ the string's dummy at its ibias end, held off

* FOLD SINK GATE
* a diode of its own fed from the PMOS reference, so switching kicks on the fold sinks stay off ibias;
* an rppd RC from ibias stalled the transient solver at ibias
xmpb6 pc6 vbp vdd vdd sg13_hv_pmos w=28u l=2u ng=4
xmpc6 vbn vbcp pc6 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmnv vbn vbn vss vss sg13_hv_nmos w=15.4u l=2u ng=2
xcvbn vbn vss cap_cmim w=26u l=26u

* NMOS CASCODE GATE
* 10 uA into a weak diode, gm/ID 4 at L 5, so the fold sinks keep about 0.3 V
xmpb1 pc1 vbp vdd vdd sg13_hv_pmos w=28u l=2u ng=4
xmpc1 vbcn vbcp pc1 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmncd vbcn vbcn vss vss sg13_hv_nmos w=2.65u l=5u ng=1

* START-UP
* vbcn and vbp hold each other at zero current, with vbp at vdd. There a 0.17 uA copy of the bench
* current holds sense low and xmst lifts vbcn. Once the loop conducts, a copy of vbp pulls sense up to
* vdd and xmst is off.
xmsp sense vbp vdd vdd sg13_hv_pmos w=1u l=1u ng=1
xmsn sense ibias vss vss sg13_hv_nmos w=0.5u l=8u ng=1
xmst vbcn sense vdd vdd sg13_hv_pmos w=0.5u l=2u ng=1

* PMOS REFERENCE
* wide-swing pair at the densities of the OTA's tail, loads and PMOS cascodes
xmnb2d nb2 ibias mb2 vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnb2s mb2 ibias vss vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnc2 vbp vbcn nb2 vss sg13_hv_nmos w=10.7u l=1u ng=2
xmpc2 vbp vbcp pc2 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmpb2 pc2 vbp vdd vdd sg13_hv_pmos w=28u l=2u ng=4

* PMOS CASCODE GATE
* weak diode, gm/ID 5 at L 5 (0.4 uA/um), leaves about 0.3 V across the loads
xmnb3d nb3 ibias mb3 vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnb3s mb3 ibias vss vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnc3 vbcp vbcn nb3 vss sg13_hv_nmos w=10.7u l=1u ng=2
xmpcd vbcp vbcp vdd vdd sg13_hv_pmos w=24.99u l=5u ng=3

* CMFB REFERENCE
* a copy of vbp of its own, so the CMFB's refresh kicks stay off the OTA biases
xmnb4d nb4 ibias mb4 vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnb4s mb4 ibias vss vss sg13_hv_nmos w=61.6u l=10u ng=8
xmnc4 cmref vbcn nb4 vss sg13_hv_nmos w=10.7u l=1u ng=2
xmpc4 cmref vbcp pc4 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmpb4 pc4 cmref vdd vdd sg13_hv_pmos w=28u l=2u ng=4

* OTA2 REFERENCES
* The second integrator runs its OTA at 1.25 times the first one's current, for settling margin at
* ss_hot. OTA1 keeps the ratio to the bench current that the trim DAC's step is sized on.
xmnb7d nb7 ibias mb7 vss sg13_hv_nmos w=77u l=10u ng=10 $ 1.25 x xmnb2
xmnb7s mb7 ibias vss vss sg13_hv_nmos w=77u l=10u ng=10
xmnc7 vbp2 vbcn nb7 vss sg13_hv_nmos w=13.4u l=1u ng=2
xmpc7 vbp2 vbcp pc7 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmpb7 pc7 vbp2 vdd vdd sg13_hv_pmos w=28u l=2u ng=4 $ as xmpb2, so the tail and loads copy 1.25 x
xmpb8 pc8 vbp2 vdd vdd sg13_hv_pmos w=28u l=2u ng=4
xmpc8 vbn2 vbcp pc8 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmnv2 vbn2 vbn2 vss vss sg13_hv_nmos w=15.4u l=2u ng=2 $ as xmnv at 1.25 x its current
xmnb9d nb9 ibias mb9 vss sg13_hv_nmos w=77u l=10u ng=10
xmnb9s mb9 ibias vss vss sg13_hv_nmos w=77u l=10u ng=10
xmnc9 cmref2 vbcn nb9 vss sg13_hv_nmos w=13.4u l=1u ng=2
xmpc9 cmref2 vbcp pc9 vdd sg13_hv_pmos w=18.7u l=0.5u ng=2
xmpb9 pc9 cmref2 vdd vdd sg13_hv_pmos w=28u l=2u ng=4
xcvbn2 vbn2 vss cap_cmim w=26u l=26u
xcvbp2 vdd vbp2 cap_cmim w=36u l=36u
xccmref2 vdd cmref2 cap_cmim w=36u l=36u

* DAC REFERENCE
* 10/41 of the bench current, sunk from the DAC's diode. Pelgrom with the kit's hv NMOS mismatch
* (7 mV um on VT, 0.5% um on the mobility factor, 3 nm on L), taking a stack's VT as the mean of its
* halves: sigma(dVT) = 7 mV * sqrt((1/154 + 1/616) / 2) = 0.45 mV for these 2 units against the
* diode's 8, times gm/ID 6.9 gives 0.31% of idac; mobility adds 0.03% and L 0.02%. The earlier 3.85
* by 2 um finger against 15.4 by 2 um gave 2.8 mV, or 2.8%.
xmnb5d nb5 ibias mb5 vss sg13_hv_nmos w=15.4u l=10u ng=2
xmnb5s mb5 ibias vss vss sg13_hv_nmos w=15.4u l=10u ng=2
xmnc5 idac vbcn nb5 vss sg13_hv_nmos w=2.7u l=1u ng=1

* MID-SUPPLY
* 8 x 27.5 kOhm of rppd (260 Ohm/sq), 15 uA at 3.3 V; segments keep each body within the card's voltage range
xmpdiv vdiv pd vdd vdd sg13_hv_pmos w=20u l=0.4u ng=2 $ divider switch, opens in power-down
xrtop1 vdiv vt1 vss rppd w=0.5u l=52.8u b=0
xrtop2 vt1 vt2 vss rppd w=0.5u l=52.8u b=0
xrtop3 vt2 vt3 vss rppd w=0.5u l=52.8u b=0
xrtop4 vt3 vcm vss rppd w=0.5u l=52.8u b=0
xrbot1 vcm vb3 vss rppd w=0.5u l=52.8u b=0
xrbot2 vb3 vb2 vss rppd w=0.5u l=52.8u b=0
xrbot3 vb2 vb1 vss rppd w=0.5u l=52.8u b=0
xrbot4 vb1 vss vss rppd w=0.5u l=52.8u b=0
xcvcm vcm vss cap_cmim w=36u l=36u

* POWER-DOWN
* With pd high the bench current is clamped to vss, so every NMOS mirror is off, and every bias line
* is pulled to the rail that turns its devices off. The start-up's sense node goes to vdd, which keeps
* xmst off while vbcn is held low.
xmpdn pdb pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmpdp pdb pd vdd vdd sg13_hv_pmos w=1.8u l=0.4u ng=1
xmclamp ibias pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmoffn vbn pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmoffcn vbcn pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmoffn2 vbn2 pd vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xmoffp vbp pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffcp vbcp pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffr cmref pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffp2 vbp2 pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffr2 cmref2 pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffd idac pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1
xmoffs sense pdb vdd vdd sg13_hv_pmos w=1u l=0.4u ng=1

* DECOUPLING
* 2 pF on each bias line; it also slows the regenerative turn-on of the vbcn and vbp loop, which
* otherwise stalls the transient solver at ibias during the supply ramp
xcvbcn vbcn vss cap_cmim w=36u l=36u
xcvbp vdd vbp cap_cmim w=36u l=36u
xcvbcp vdd vbcp cap_cmim w=36u l=36u
xccmref vdd cmref cap_cmim w=36u l=36u
.ends bias
