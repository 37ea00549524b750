vasbq OTA loop gain and fold-node pole under the switched-capacitor load
.include ../netlists/capsizes.inc
.include ../netlists/integ1.sp
.include ../netlists/integ2.sp

* OTA1 STAGE
* OTA1 with its own bias and the DAC at code 0, the first integrator's network, and the second
* integrator's network as the load on v1 (C3). Every switch is a static tgate, so the phase pins
* pick the capacitors seen, and the early phases follow the main ones. Nodes that other stages
* drive in the filter (C2's feedback plate, OTA2's virtual ground and output) are tied to vcm, and
* the filter input comes from 1 kOhm at vcm.
.subckt stage1 gp gn vgp vgn v1p v1n cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS AND DAC
iref vdd ibias 10u
xbias ibias vss vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd vss bias
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss trimdac
rts trim_s vss 1k
rt5 trim5 vss 1k
rt4 trim4 vss 1k
rt3 trim3 vss 1k
rt2 trim2 vss 1k
rt1 trim1 vss 1k
rt0 trim0 vss 1k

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

* INTEGRATOR NETWORKS
* resets held off; the load's fold and cmc wiring goes to ground, since it has no OTA here
xint1 inp inn vcm vcm vgp vgn v1p v1n foldp foldn cmc_sense vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ1_network
xint2 v1p v1n vcm vcm vcm vcm vss vss vss vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ2_network
.ends stage1

* OTA2 STAGE
* OTA2 with its own bias, the second integrator's network, and the first integrator's network as
* the load on the output (C2). The bias cell's DAC branch has no DAC here, so it is tied to the
* supply. v1, the filter input and OTA1's virtual ground are tied to vcm.
.subckt stage2 gp gn vgp vgn outp outn cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS
iref vdd ibias 10u
* OTA2's own references of the bias cell
xbias ibias vss vbn1 vbcn vbp1 vbcp cmref1 vbn vbp cmref vdd vcm vdd vss bias

* OTA AND CMFB
xota gp gn outp outn cmc_gate foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb outp outn cmc_sense vcm cmref cp1 cp1b cp2 cp2b vdd vss cmfb

* VIRTUAL GROUND DC PATHS
ldcp vgp outn 1e13
ldcn vgn outp 1e13
rdcp vgp outn 1e8
rdcn vgn outp 1e8

* INTEGRATOR NETWORKS
xint2 vcm vcm vgp vgn outp outn foldp foldn cmc_sense vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ2_network
xint1 vcm vcm outp outn vcm vcm vcm vcm vss vss vss vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ1_network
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
