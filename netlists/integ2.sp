.subckt integ2 v1p v1n outp outn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

xota vgp vgn outp outn cmc foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb outp outn cmc vcm cmref p1 p1b p2 p2b vdd vss cmfb
xnetwork v1p v1n vgp vgn outp outn foldp foldn cmc vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss integ2_network
.ends integ2

* Everything of the second integrator but its OTA and CMFB, as in integ1_network
.subckt integ2_network v1p v1n vgp vgn outp outn foldp foldn cmc vcm
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst rstb vdd vss

* INPUT BRANCH C3
* samples v1 while the first integrator settles in p1 and dumps in p2, crossed for a positive gain
xc3p a3p b3p cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3pa a3p v1p p1 p1b vdd vss tgate
xs3pb a3p vcm p2 p2b vdd vss tgate
xs3pc b3p vcm p1e p1eb vdd vss tgate
xs3pd b3p vgn p2e p2eb vdd vss tgate
xc3n a3n b3n cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3na a3n v1n p1 p1b vdd vss tgate
xs3nb a3n vcm p2 p2b vdd vss tgate
xs3nc b3n vcm p1e p1eb vdd vss tgate
xs3nd b3n vgp p2e p2eb vdd vss tgate

* DAMPING BRANCH C4
* across CB in p2 and emptied in p1, so it acts as a delay-free resistor
xc4p a4p b4p cap_cmim w={c4_um*1u} l={c4_um*1u}
xs4pa a4p outn p2 p2b vdd vss tgate
xs4pb a4p vcm p1 p1b vdd vss tgate
xs4pc b4p vgp p2e p2eb vdd vss tgate
xs4pd b4p vcm p1e p1eb vdd vss tgate
xc4n a4n b4n cap_cmim w={c4_um*1u} l={c4_um*1u}
xs4na a4n outp p2 p2b vdd vss tgate
xs4nb a4n vcm p1 p1b vdd vss tgate
xs4nc b4n vgn p2e p2eb vdd vss tgate
xs4nd b4n vcm p1e p1eb vdd vss tgate

* INTEGRATING CAPACITORS CB
* 16 units a side, top plates on the virtual grounds
xcap01 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap02 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap03 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap04 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap05 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap06 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap07 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap08 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap09 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap10 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap11 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap12 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap13 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap14 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap15 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap16 vgp outn cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan01 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan02 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan03 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan04 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan05 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan06 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan07 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan08 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan09 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan10 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan11 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan12 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan13 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan14 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan15 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan16 vgn outp cap_cmim w={unit_um*1u} l={unit_um*1u}

* RESET
* clears CB for the settling bench; held off in the filter
xrsp vgp outn rst rstb vdd vss tgate
xrsn vgn outp rst rstb vdd vss tgate

* WIRE LOADS
* estimated from a 60 um by 250 um capacitor array
xwvgp vgp vss cparasitic c=25f
xwvgn vgn vss cparasitic c=25f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
xwfoldp foldp vss cparasitic c=5f
xwfoldn foldn vss cparasitic c=5f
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
.ends integ2_network
