vasbq OTA loop gain and fold-node pole under the switched-capacitor load
.include ../netlists/capsizes.inc

* OTA1 STAGE
* OTA1 with its own bias, the DAC at code 0, the first integrator's capacitors and the C3 that
* samples its output. Every switch is a static tgate, so the phase pins pick the capacitors seen.
* Nodes that other stages drive in the filter (C2's feedback plate, OTA2's virtual ground) are
* tied to vcm, and the filter input comes from 1 kOhm at vcm.
.subckt stage1 gp gn vgp vgn v1p v1n cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS AND DAC
iref vdd ibias 10u
xbias ibias vbn vbcn vbp vbcp cmref idac vcm vdd vss bias
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss trimdac
rts trim_s vss 1k
rt5 trim5 vss 1k
rt4 trim4 vss 1k
rt3 trim3 vss 1k
rt2 trim2 vss 1k
rt1 trim1 vss 1k
rt0 trim0 vss 1k
xwfoldp foldp vss cparasitic c=10f
xwfoldn foldn vss cparasitic c=10f

* OTA AND CMFB
xota gp gn v1p v1n cmc_gate foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb v1p v1n cmc_sense vcm cmref cp1 cp1b cp2 cp2b vdd vss cmfb

* VIRTUAL GROUND DC PATHS
* The switches leak up to 0.35 nA into each virtual ground at 125 C, which a 1 TOhm path would
* turn into hundreds of volts, so an inductor of 1e13 H sets the DC level. The off switches also
* shunt each virtual ground with about 10 GOhm at 125 C, which would drop the 1 Hz loop gain 6 dB
* below the OTA's own. The 100 MOhm across each inductor holds the feedback at unity below its
* corner with CA near 120 Hz, well under the OTA's dominant pole.
ldcp vgp v1n 1e13
ldcn vgn v1p 1e13
rdcp vgp v1n 1e8
rdcn vgn v1p 1e8

* FILTER INPUT
rsrcp inp vcm 1k
rsrcn inn vcm 1k

* INPUT BRANCH C1
xc1p a1p b1p cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1pa a1p inp p2 p2b vdd vss tgate
xs1pb a1p vcm p1 p1b vdd vss tgate
xs1pc b1p vcm p2 p2b vdd vss tgate
xs1pd b1p vgn p1 p1b vdd vss tgate
xc1n a1n b1n cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1na a1n inn p2 p2b vdd vss tgate
xs1nb a1n vcm p1 p1b vdd vss tgate
xs1nc b1n vcm p2 p2b vdd vss tgate
xs1nd b1n vgp p1 p1b vdd vss tgate

* FEEDBACK BRANCH C2
xc2p a2p b2p cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2pa a2p vcm p2 p2b vdd vss tgate
xs2pb a2p vcm p1 p1b vdd vss tgate
xs2pc b2p vcm p2 p2b vdd vss tgate
xs2pd b2p vgp p1 p1b vdd vss tgate
xc2n a2n b2n cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2na a2n vcm p2 p2b vdd vss tgate
xs2nb a2n vcm p1 p1b vdd vss tgate
xs2nc b2n vcm p2 p2b vdd vss tgate
xs2nd b2n vgn p1 p1b vdd vss tgate

* INTEGRATING CAPACITORS CA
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
xrsp vgp v1n vss vdd vdd vss tgate
xrsn vgn v1p vss vdd vdd vss tgate

* SECOND INTEGRATOR INPUT C3
xc3p a3p b3p cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3pa a3p v1p p1 p1b vdd vss tgate
xs3pb a3p vcm p2 p2b vdd vss tgate
xs3pc b3p vcm p1 p1b vdd vss tgate
xs3pd b3p vcm p2 p2b vdd vss tgate
xc3n a3n b3n cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3na a3n v1n p1 p1b vdd vss tgate
xs3nb a3n vcm p2 p2b vdd vss tgate
xs3nc b3n vcm p1 p1b vdd vss tgate
xs3nd b3n vcm p2 p2b vdd vss tgate

* WIRE LOADS
xwvgp vgp vss cparasitic c=25f
xwvgn vgn vss cparasitic c=25f
xwv1p v1p vss cparasitic c=40f
xwv1n v1n vss cparasitic c=40f
.ends stage1

* OTA2 STAGE
* OTA2 with its own bias, the second integrator's capacitors and the C2 that samples its output.
* The bias cell's DAC branch has no DAC here, so it is tied to the supply. v1 and OTA1's
* virtual ground are tied to vcm.
.subckt stage2 gp gn vgp vgn outp outn cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS
iref vdd ibias 10u
xbias ibias vbn vbcn vbp vbcp cmref vdd vcm vdd vss bias
xwfoldp foldp vss cparasitic c=5f
xwfoldn foldn vss cparasitic c=5f

* OTA AND CMFB
xota gp gn outp outn cmc_gate foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb outp outn cmc_sense vcm cmref cp1 cp1b cp2 cp2b vdd vss cmfb

* VIRTUAL GROUND DC PATHS
ldcp vgp outn 1e13
ldcn vgn outp 1e13
rdcp vgp outn 1e8
rdcn vgn outp 1e8

* INPUT BRANCH C3
xc3p a3p b3p cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3pa a3p vcm p1 p1b vdd vss tgate
xs3pb a3p vcm p2 p2b vdd vss tgate
xs3pc b3p vcm p1 p1b vdd vss tgate
xs3pd b3p vgn p2 p2b vdd vss tgate
xc3n a3n b3n cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3na a3n vcm p1 p1b vdd vss tgate
xs3nb a3n vcm p2 p2b vdd vss tgate
xs3nc b3n vcm p1 p1b vdd vss tgate
xs3nd b3n vgp p2 p2b vdd vss tgate

* DAMPING BRANCH C4
xc4p a4p b4p cap_cmim w={c4_um*1u} l={c4_um*1u}
xs4pa a4p outn p2 p2b vdd vss tgate
xs4pb a4p vcm p1 p1b vdd vss tgate
xs4pc b4p vgp p2 p2b vdd vss tgate
xs4pd b4p vcm p1 p1b vdd vss tgate
xc4n a4n b4n cap_cmim w={c4_um*1u} l={c4_um*1u}
xs4na a4n outp p2 p2b vdd vss tgate
xs4nb a4n vcm p1 p1b vdd vss tgate
xs4nc b4n vgn p2 p2b vdd vss tgate
xs4nd b4n vcm p1 p1b vdd vss tgate

* INTEGRATING CAPACITORS CB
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
xrsp vgp outn vss vdd vdd vss tgate
xrsn vgn outp vss vdd vdd vss tgate

* FIRST INTEGRATOR FEEDBACK C2
xc2p a2p b2p cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2pa a2p outp p2 p2b vdd vss tgate
xs2pb a2p vcm p1 p1b vdd vss tgate
xs2pc b2p vcm p2 p2b vdd vss tgate
xs2pd b2p vcm p1 p1b vdd vss tgate
xc2n a2n b2n cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2na a2n outn p2 p2b vdd vss tgate
xs2nb a2n vcm p1 p1b vdd vss tgate
xs2nc b2n vcm p2 p2b vdd vss tgate
xs2nd b2n vcm p1 p1b vdd vss tgate

* WIRE LOADS
xwvgp vgp vss cparasitic c=25f
xwvgn vgn vss cparasitic c=25f
xwoutp outp vss cparasitic c=40f
xwoutn outn vss cparasitic c=40f
.ends stage2

* SUPPLY
vdd vdd 0 {vdd}

* CONFIGURATIONS
* Each loop is broken between the virtual ground and the OTA's gate. Neither side is stiff: the
* virtual ground sees only the capacitor network behind a current-source output, and the gate shows
* up to 3 pF through the Miller effect of the fold node. The loop gain is therefore taken from a
* voltage and a current injection at the same break (Middlebrook's method), which removes the
* loading of both sides.
* vcmc_NAME holds the CMFB's floating cmc node at DC through 1e13 H and is bisected below. The
* hold sources load the outputs through 1e15 Ohm for the loop runs and short them for the fold run.

xota1_p1 gp_ota1_p1 gn_ota1_p1 vgp_ota1_p1 vgn_ota1_p1 outp_ota1_p1 outn_ota1_p1
+ cmc_ota1_p1 cmc_ota1_p1 fp_ota1_p1 fn_ota1_p1 vcm_ota1_p1 cmref_ota1_p1
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1
vinjp_ota1_p1 gp_ota1_p1 vgp_ota1_p1 dc 0 ac 0.5
vinjn_ota1_p1 gn_ota1_p1 vgn_ota1_p1 dc 0 ac 0.5 180
iinjp_ota1_p1 0 vgp_ota1_p1 dc 0 ac 0
iinjn_ota1_p1 0 vgn_ota1_p1 dc 0 ac 0 180
vcmc_ota1_p1 src_ota1_p1 0 2.3
lcmc_ota1_p1 src_ota1_p1 cmc_ota1_p1 1e13
rholdp_ota1_p1 outp_ota1_p1 holdp_ota1_p1 1e15
rholdn_ota1_p1 outn_ota1_p1 holdn_ota1_p1 1e15
vholdp_ota1_p1 holdp_ota1_p1 0 1.65
vholdn_ota1_p1 holdn_ota1_p1 0 1.65
ifoldp_ota1_p1 0 fp_ota1_p1 dc 0 ac 0
ifoldn_ota1_p1 0 fn_ota1_p1 dc 0 ac 0 180

xota1_p2 gp_ota1_p2 gn_ota1_p2 vgp_ota1_p2 vgn_ota1_p2 outp_ota1_p2 outn_ota1_p2
+ cmc_ota1_p2 cmc_ota1_p2 fp_ota1_p2 fn_ota1_p2 vcm_ota1_p2 cmref_ota1_p2
+ 0 vdd vdd 0 0 vdd vdd 0 vdd 0 stage1
vinjp_ota1_p2 gp_ota1_p2 vgp_ota1_p2 dc 0 ac 0.5
vinjn_ota1_p2 gn_ota1_p2 vgn_ota1_p2 dc 0 ac 0.5 180
iinjp_ota1_p2 0 vgp_ota1_p2 dc 0 ac 0
iinjn_ota1_p2 0 vgn_ota1_p2 dc 0 ac 0 180
vcmc_ota1_p2 src_ota1_p2 0 2.3
lcmc_ota1_p2 src_ota1_p2 cmc_ota1_p2 1e13
rholdp_ota1_p2 outp_ota1_p2 holdp_ota1_p2 1e15
rholdn_ota1_p2 outn_ota1_p2 holdn_ota1_p2 1e15
vholdp_ota1_p2 holdp_ota1_p2 0 1.65
vholdn_ota1_p2 holdn_ota1_p2 0 1.65
ifoldp_ota1_p2 0 fp_ota1_p2 dc 0 ac 0
ifoldn_ota1_p2 0 fn_ota1_p2 dc 0 ac 0 180

xota2_p2_0p gp_ota2_p2_0p gn_ota2_p2_0p vgp_ota2_p2_0p vgn_ota2_p2_0p outp_ota2_p2_0p outn_ota2_p2_0p
+ cmc_ota2_p2_0p cmc_ota2_p2_0p fp_ota2_p2_0p fn_ota2_p2_0p vcm_ota2_p2_0p cmref_ota2_p2_0p
+ 0 vdd vdd 0 0 vdd vdd 0 vdd 0 stage2
vinjp_ota2_p2_0p gp_ota2_p2_0p vgp_ota2_p2_0p dc 0 ac 0.5
vinjn_ota2_p2_0p gn_ota2_p2_0p vgn_ota2_p2_0p dc 0 ac 0.5 180
iinjp_ota2_p2_0p 0 vgp_ota2_p2_0p dc 0 ac 0
iinjn_ota2_p2_0p 0 vgn_ota2_p2_0p dc 0 ac 0 180
vcmc_ota2_p2_0p src_ota2_p2_0p 0 2.3
lcmc_ota2_p2_0p src_ota2_p2_0p cmc_ota2_p2_0p 1e13
rholdp_ota2_p2_0p outp_ota2_p2_0p holdp_ota2_p2_0p 1e15
rholdn_ota2_p2_0p outn_ota2_p2_0p holdn_ota2_p2_0p 1e15
vholdp_ota2_p2_0p holdp_ota2_p2_0p 0 1.65
vholdn_ota2_p2_0p holdn_ota2_p2_0p 0 1.65
ifoldp_ota2_p2_0p 0 fp_ota2_p2_0p dc 0 ac 0
ifoldn_ota2_p2_0p 0 fn_ota2_p2_0p dc 0 ac 0 180

xota2_p2_2p gp_ota2_p2_2p gn_ota2_p2_2p vgp_ota2_p2_2p vgn_ota2_p2_2p outp_ota2_p2_2p outn_ota2_p2_2p
+ cmc_ota2_p2_2p cmc_ota2_p2_2p fp_ota2_p2_2p fn_ota2_p2_2p vcm_ota2_p2_2p cmref_ota2_p2_2p
+ 0 vdd vdd 0 0 vdd vdd 0 vdd 0 stage2
vinjp_ota2_p2_2p gp_ota2_p2_2p vgp_ota2_p2_2p dc 0 ac 0.5
vinjn_ota2_p2_2p gn_ota2_p2_2p vgn_ota2_p2_2p dc 0 ac 0.5 180
iinjp_ota2_p2_2p 0 vgp_ota2_p2_2p dc 0 ac 0
iinjn_ota2_p2_2p 0 vgn_ota2_p2_2p dc 0 ac 0 180
vcmc_ota2_p2_2p src_ota2_p2_2p 0 2.3
lcmc_ota2_p2_2p src_ota2_p2_2p cmc_ota2_p2_2p 1e13
rholdp_ota2_p2_2p outp_ota2_p2_2p holdp_ota2_p2_2p 1e15
rholdn_ota2_p2_2p outn_ota2_p2_2p holdn_ota2_p2_2p 1e15
vholdp_ota2_p2_2p holdp_ota2_p2_2p 0 1.65
vholdn_ota2_p2_2p holdn_ota2_p2_2p 0 1.65
ifoldp_ota2_p2_2p 0 fp_ota2_p2_2p dc 0 ac 0
ifoldn_ota2_p2_2p 0 fn_ota2_p2_2p dc 0 ac 0 180
cloadp_ota2_p2_2p outp_ota2_p2_2p 0 2p
cloadn_ota2_p2_2p outn_ota2_p2_2p 0 2p

xota2_p1_0p gp_ota2_p1_0p gn_ota2_p1_0p vgp_ota2_p1_0p vgn_ota2_p1_0p outp_ota2_p1_0p outn_ota2_p1_0p
+ cmc_ota2_p1_0p cmc_ota2_p1_0p fp_ota2_p1_0p fn_ota2_p1_0p vcm_ota2_p1_0p cmref_ota2_p1_0p
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage2
vinjp_ota2_p1_0p gp_ota2_p1_0p vgp_ota2_p1_0p dc 0 ac 0.5
vinjn_ota2_p1_0p gn_ota2_p1_0p vgn_ota2_p1_0p dc 0 ac 0.5 180
iinjp_ota2_p1_0p 0 vgp_ota2_p1_0p dc 0 ac 0
iinjn_ota2_p1_0p 0 vgn_ota2_p1_0p dc 0 ac 0 180
vcmc_ota2_p1_0p src_ota2_p1_0p 0 2.3
lcmc_ota2_p1_0p src_ota2_p1_0p cmc_ota2_p1_0p 1e13
rholdp_ota2_p1_0p outp_ota2_p1_0p holdp_ota2_p1_0p 1e15
rholdn_ota2_p1_0p outn_ota2_p1_0p holdn_ota2_p1_0p 1e15
vholdp_ota2_p1_0p holdp_ota2_p1_0p 0 1.65
vholdn_ota2_p1_0p holdn_ota2_p1_0p 0 1.65
ifoldp_ota2_p1_0p 0 fp_ota2_p1_0p dc 0 ac 0
ifoldn_ota2_p1_0p 0 fn_ota2_p1_0p dc 0 ac 0 180

xota2_p1_2p gp_ota2_p1_2p gn_ota2_p1_2p vgp_ota2_p1_2p vgn_ota2_p1_2p outp_ota2_p1_2p outn_ota2_p1_2p
+ cmc_ota2_p1_2p cmc_ota2_p1_2p fp_ota2_p1_2p fn_ota2_p1_2p vcm_ota2_p1_2p cmref_ota2_p1_2p
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage2
vinjp_ota2_p1_2p gp_ota2_p1_2p vgp_ota2_p1_2p dc 0 ac 0.5
vinjn_ota2_p1_2p gn_ota2_p1_2p vgn_ota2_p1_2p dc 0 ac 0.5 180
iinjp_ota2_p1_2p 0 vgp_ota2_p1_2p dc 0 ac 0
iinjn_ota2_p1_2p 0 vgn_ota2_p1_2p dc 0 ac 0 180
vcmc_ota2_p1_2p src_ota2_p1_2p 0 2.3
lcmc_ota2_p1_2p src_ota2_p1_2p cmc_ota2_p1_2p 1e13
rholdp_ota2_p1_2p outp_ota2_p1_2p holdp_ota2_p1_2p 1e15
rholdn_ota2_p1_2p outn_ota2_p1_2p holdn_ota2_p1_2p 1e15
vholdp_ota2_p1_2p holdp_ota2_p1_2p 0 1.65
vholdn_ota2_p1_2p holdn_ota2_p1_2p 0 1.65
ifoldp_ota2_p1_2p 0 fp_ota2_p1_2p dc 0 ac 0
ifoldn_ota2_p1_2p 0 fn_ota2_p1_2p dc 0 ac 0 180
cloadp_ota2_p1_2p outp_ota2_p1_2p 0 2p
cloadn_ota2_p1_2p outn_ota2_p1_2p 0 2p

.control
set num_threads=1
set configs = ( ota1_p1 ota1_p2 ota2_p2_0p ota2_p2_2p ota2_p1_0p ota2_p1_2p )

* CMC SEARCH
* Illinois regula falsi on the CMFB's DC condition (outcm - cmc = vcm - cmref), bracketed by
* 1.5 V and 3.1 V. Raising cmc lowers the output, so the error falls with cmc. Every vector is
* made before the first analysis, so it stays in the const plot at full precision.
let iter = 0
let worst = 1
let err = 0
let cm_err_mv = 0
foreach name $configs
  let lo_$name = 1.5
  let hi_$name = 3.1
  let elo_$name = 1.6
  let ehi_$name = -1.6
  let side_$name = 0
  let x_$name = 2.3
  let err_$name = 0
  let xe_$name = 0
  let vop_$name = 0
  let von_$name = 0
end
while iter < 40 and worst > 1e-5
  foreach name $configs
    alter vcmc_$name dc = x_$name
  end
  op
  let worst = 0
  foreach name $configs
    let err = (v(outp_$name) + v(outn_$name)) / 2 - v(cmc_$name) - (v(vcm_$name) - v(cmref_$name))
    let err_$name = err
    let xe_$name = x_$name
    let vop_$name = v(outp_$name)
    let von_$name = v(outn_$name)
    if abs(err) > worst
      let worst = abs(err)
    end
    if err > 0
      let lo_$name = x_$name
      let elo_$name = err
      if side_$name > 0
        let ehi_$name = ehi_$name / 2
      end
      let side_$name = 1
    else
      let hi_$name = x_$name
      let ehi_$name = err
      if side_$name < 0
        let elo_$name = elo_$name / 2
      end
      let side_$name = -1
    end
    if abs(err) > 1e-5
      let x_$name = lo_$name + elo_$name * (hi_$name - lo_$name) / (elo_$name - ehi_$name)
    end
  end
  destroy all
  let iter = iter + 1
end
echo cmc search: $&iter operating points

* COMMON-MODE CHECK
foreach name $configs
  let cm_err_mv_$name = 1e3 * abs(err_$name)
  if cm_err_mv_$name > cm_err_mv
    let cm_err_mv = cm_err_mv_$name
  end
  print cm_err_mv_$name
end
print cm_err_mv
if cm_err_mv > 20
  echo error: output common mode misses the CMFB condition by $&cm_err_mv mV
end

* VOLTAGE INJECTION
foreach name $configs
  alter vcmc_$name dc = xe_$name
  alter vholdp_$name dc = vop_$name
  alter vholdn_$name dc = von_$name
end
ac dec 20 1 10g
set vplot = $curplot
foreach name $configs
  let tv_$name = -(v(vgp_$name) - v(vgn_$name)) / (v(gp_$name) - v(gn_$name))
end

* CURRENT INJECTION
foreach name $configs
  alter vinjp_$name acmag = 0
  alter vinjn_$name acmag = 0
  alter iinjp_$name acmag = 0.5
  alter iinjn_$name acmag = 0.5
end
ac dec 20 1 10g
set iplot = $curplot
foreach name $configs
  let di = i(vinjp_$name) - i(vinjn_$name)
  let ti_$name = -(1 + di) / di
end

* FOLD-NODE TRANSFER
foreach name $configs
  alter iinjp_$name acmag = 0
  alter iinjn_$name acmag = 0
  alter ifoldp_$name acmag = 0.5
  alter ifoldn_$name acmag = 0.5
  alter rholdp_$name = 1e-3
  alter rholdn_$name = 1e-3
end
ac dec 20 1 10g

* LOOP GAIN
set wr_singlescale
set wr_vecnames
foreach name $configs
  let tv = {$vplot}.tv_$name
  let ti = {$iplot}.ti_$name
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let fold = i(vholdn_$name) - i(vholdp_$name)
  wrdata ota_ac_{$name}.dat loop fold
end
.endc
.end
