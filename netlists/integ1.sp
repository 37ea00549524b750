.subckt integ1 inp inn fbp fbn v1p v1n foldp foldn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

xota vgp vgn v1p v1n cmc foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb v1p v1n cmc vcm cmref p1 p1b p2 p2b vdd vss cmfb
xnetwork inp inn fbp fbn vgp vgn v1p v1n foldp foldn cmc vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss integ1_network
.ends integ1

* Everything of the first integrator but its OTA and CMFB, so that the loop benches can break
* the loops at the OTA's gates and at cmc with the same capacitors, switches and wiring.
.subckt integ1_network inp inn fbp fbn vgp vgn v1p v1n foldp foldn cmc vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

* INPUT BRANCH C1
* sampled in p2 and dumped in p1; crossed onto the opposite virtual ground for a positive gain
xc1p a1p b1p cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1pa a1p inp p2 p2b vdd vss tgate
xs1pb a1p vcm p1 p1b vdd vss tgate
xs1pc b1p vcm p2e p2eb vdd vss tgate
xs1pd b1p vgn p1e p1eb vdd vss tgate
xc1n a1n b1n cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1na a1n inn p2 p2b vdd vss tgate
xs1nb a1n vcm p1 p1b vdd vss tgate
xs1nc b1n vcm p2e p2eb vdd vss tgate
xs1nd b1n vgp p1e p1eb vdd vss tgate

* FEEDBACK BRANCH C2
* uncrossed, so the loop through the second integrator is negative
xc2p a2p b2p cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2pa a2p fbp p2 p2b vdd vss tgate
xs2pb a2p vcm p1 p1b vdd vss tgate
xs2pc b2p vcm p2e p2eb vdd vss tgate
xs2pd b2p vgp p1e p1eb vdd vss tgate
xc2n a2n b2n cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2na a2n fbn p2 p2b vdd vss tgate
xs2nb a2n vcm p1 p1b vdd vss tgate
xs2nc b2n vcm p2e p2eb vdd vss tgate
xs2nd b2n vgn p1e p1eb vdd vss tgate

* INTEGRATING CAPACITORS CA
* 16 units a side, top plates on the virtual grounds
xcap01 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap02 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap03 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap04 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap05 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap06 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap07 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap08 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap09 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap10 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap11 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap12 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap13 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap14 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap15 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap16 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan01 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan02 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan03 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan04 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan05 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan06 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan07 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan08 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan09 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan10 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan11 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan12 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan13 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan14 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan15 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan16 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}

* RESET
* clears CA for the settling bench; held off in the filter
xrsp vgp v1n rst rstb vdd vss tgate
xrsn vgn v1p rst rstb vdd vss tgate

* WIRE LOADS
* estimated from a 60 um by 250 um capacitor array
xwvgp vgp vss cparasitic c=25f
xwvgn vgn vss cparasitic c=25f
xwv1p v1p vss cparasitic c=40f
xwv1n v1n vss cparasitic c=40f
* fold nodes, with their run to the trim DAC
xwfoldp foldp vss cparasitic c=10f
xwfoldn foldn vss cparasitic c=10f
xwcmc cmc vss cparasitic c=10f
* each clock line along this array, half of its length in the filter
xwp1 p1 vss cparasitic c=30f
xwp1b p1b vss cparasitic c=30f
xwp1e p1e vss cparasitic c=30f
xwp1eb p1eb vss cparasitic c=30f
xwp2 p2 vss cparasitic c=30f
xwp2b p2b vss cparasitic c=30f
xwp2e p2e vss cparasitic c=30f
xwp2eb p2eb vss cparasitic c=30f
.ends integ1_network
