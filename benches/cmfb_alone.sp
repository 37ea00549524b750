vasbq common-mode loop gain of the CMFB with its OTA alone

* STAGE
* The drawn OTA and CMFB with the integrator's capacitors as ideal elements. cfb joins each output
* to the opposite virtual ground (CA or CB, with C4 in OTA2's p2), cvg loads the virtual grounds
* and cout the outputs (the sampling capacitors of the phase, and the port's load). Each switched
* capacitor has 2.4 kOhm in series, two tgates at their ss, 125 C peak. The CMFB is held in p2,
* where the refresh capacitors add to the sense capacitors, as in the filter's loop bench.
.subckt cmfb_stage outp outn cmcg cmcs vcm vdd params: cfb=12.8p cvg=0 cout=0 cport=0

xota vgp vgn outp outn cmcg foldp foldn vbp vbcp vbcn vbn vdd ssn ota
xcmfb outp outn cmcs vcm vbp 0 vdd vdd 0 vdd 0 cmfb
vsink ssn 0 0

* BIAS SERVOS
* The bias cell copies one ideal 10 uA reference by ratio, so its currents are the same at every
* corner while the gate voltages move. Each servo integrates its error into 1 F until the drawn
* OTA carries those currents: 35 uA in each fold sink, and the output common mode at vcm with cmc
* and cmref at vbp, which gives the tail and the loads their 40:30 ratio and meets the CMFB's DC
* condition. The cascode servos hold the least headroom that the bias cell's weak diodes leave over
* the five corners on the schematic (0.35 V on the fold sinks, 0.20 V across the loads). The
* servos are far below 1 Hz, so the 1 F capacitors hold every bias line at AC ground, and 100 MOhm
* to a rough start keeps each line defined for the operating point.
bvbn 0 vbn i = 70u - i(vsink)
bvbp 0 vbp i = 100u * ((v(outp) + v(outn)) / 2 - v(vcm))
bvbcn 0 vbcn i = 100u * (0.35 - (v(foldp) + v(foldn)) / 2)
bvbcp 0 vbcp i = 100u * (v(vdd) - 0.2 - (v(xota.loadn) + v(xota.loadp)) / 2)
cvbn vbn 0 1
cvbp vbp 0 1
cvbcn vbcn 0 1
cvbcp vbcp 0 1
rvbn vbn startn 1e8
rvbp vbp startp 1e8
rvbcn vbcn startcn 1e8
rvbcp vbcp startcp 1e8
vstartn startn 0 0.75
vstartp startp 0 {vdd-0.9}
vstartcn startcn 0 1.2
vstartcp startcp 0 {vdd-1.05}

* CMC AT DC
* The sense node has no DC path in the CMFB, so 1e13 H holds it at vbp.
lcmc vbp cmcs 1e13

* FEEDBACK
* 1e13 H sets the virtual grounds at DC from the crossed outputs
lfbp outn vgp 1e13
lfbn outp vgn 1e13
cfbp outn vgp {cfb}
cfbn outp vgn {cfb}

* LOADS
rvgp vgp vgpc 2.4k
rvgn vgn vgnc 2.4k
cvgp vgpc 0 {cvg+1f}
cvgn vgnc 0 {cvg+1f}
routp outp outpc 2.4k
routn outn outnc 2.4k
coutp outpc 0 {cout+1f}
coutn outnc 0 {cout+1f}
cportp outp 0 {cport+1f}
cportn outn 0 {cport+1f}
cwvgp vgp 0 25f
cwvgn vgn 0 25f
cwoutp outp 0 40f
cwoutn outn 0 40f
.ends cmfb_stage

* SUPPLY
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* OPTIONS
* With five stages, plain Newton from the start values left gmin and source stepping to fail at
* ff_cold, and the transient fallback then crawls through the 1 F servo capacitors. Going straight
* to gmin stepping converges at every corner.
.options noopiter

* CONFIGURATIONS
* Each loop is broken between the CMFB's cmc node and the OTA's cmc gate, and the loop gain is
* taken from a voltage and a current injection at the same break (Middlebrook's method).
* OTA1 in p1 dumps C1 and C2 onto its virtual grounds and drives C3; in p2 it holds. OTA2 in p2
* takes C3 on its virtual grounds, C4 across CB and drives C2; in p1 it holds. OTA2 drives the
* port, with up to 2 pF a side.
xota1_p1 outp_ota1_p1 outn_ota1_p1 cmcg_ota1_p1 cmcs_ota1_p1 vcm vdd cmfb_stage
+ cfb=12.8p cvg=1.64p cout=0.82p
vinj_ota1_p1 cmcg_ota1_p1 cmcs_ota1_p1 dc 0 ac 1
iinj_ota1_p1 0 cmcs_ota1_p1 dc 0 ac 0

xota1_p2 outp_ota1_p2 outn_ota1_p2 cmcg_ota1_p2 cmcs_ota1_p2 vcm vdd cmfb_stage
+ cfb=12.8p
vinj_ota1_p2 cmcg_ota1_p2 cmcs_ota1_p2 dc 0 ac 1
iinj_ota1_p2 0 cmcs_ota1_p2 dc 0 ac 0

xota2_p2_0p outp_ota2_p2_0p outn_ota2_p2_0p cmcg_ota2_p2_0p cmcs_ota2_p2_0p vcm vdd cmfb_stage
+ cfb=14.0p cvg=0.82p cout=0.82p
vinj_ota2_p2_0p cmcg_ota2_p2_0p cmcs_ota2_p2_0p dc 0 ac 1
iinj_ota2_p2_0p 0 cmcs_ota2_p2_0p dc 0 ac 0

xota2_p2_2p outp_ota2_p2_2p outn_ota2_p2_2p cmcg_ota2_p2_2p cmcs_ota2_p2_2p vcm vdd cmfb_stage
+ cfb=14.0p cvg=0.82p cout=0.82p cport=2p
vinj_ota2_p2_2p cmcg_ota2_p2_2p cmcs_ota2_p2_2p dc 0 ac 1
iinj_ota2_p2_2p 0 cmcs_ota2_p2_2p dc 0 ac 0

xota2_p1_2p outp_ota2_p1_2p outn_ota2_p1_2p cmcg_ota2_p1_2p cmcs_ota2_p1_2p vcm vdd cmfb_stage
+ cfb=12.8p cport=2p
vinj_ota2_p1_2p cmcg_ota2_p1_2p cmcs_ota2_p1_2p dc 0 ac 1
iinj_ota2_p1_2p 0 cmcs_ota2_p1_2p dc 0 ac 0

.control
set num_threads=1
set configs = ( ota1_p1 ota1_p2 ota2_p2_0p ota2_p2_2p ota2_p1_2p )

* OPERATING POINT
op
let cm_err_mv = 0
let sink_err_ua = 0
foreach name $configs
  let err_mv = 1e3 * abs((v(outp_$name) + v(outn_$name)) / 2 - v(vcm))
  let err_ua = 1e6 * abs(i(v.x{$name}.vsink) - 70u)
  if err_mv > cm_err_mv
    let cm_err_mv = err_mv
  end
  if err_ua > sink_err_ua
    let sink_err_ua = err_ua
  end
end
print cm_err_mv sink_err_ua
if cm_err_mv > 5 or sink_err_ua > 0.1
  echo error: the bias servos missed their currents or the output common mode
end

* VOLTAGE INJECTION
ac dec 20 1 10g
set vplot = $curplot
foreach name $configs
  let tv_$name = -v(cmcs_$name) / v(cmcg_$name)
end

* CURRENT INJECTION
foreach name $configs
  alter vinj_$name acmag = 0
  alter iinj_$name acmag = 1
end
ac dec 20 1 10g

* LOOP GAIN
set wr_singlescale
set wr_vecnames
foreach name $configs
  let tv = {$vplot}.tv_$name
  let ti = -(1 + i(vinj_$name)) / i(vinj_$name)
  let loop = (tv * ti - 1) / (tv + ti + 2)
  wrdata cmfb_loop_{$name}.dat loop
end
.endc
.end
