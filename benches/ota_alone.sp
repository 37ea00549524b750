vasbq OTA differential gain of the OTA alone

* SUPPLY
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* OTA
xota inp inn outp outn vbp foldp foldn vbp vbcp vbcn vbn vdd ssn ota
vsink ssn 0 0

* BIAS SERVOS
* The bias cell copies one ideal 10 uA reference by ratio, so its currents are the same at every
* corner while the gate voltages move. Each servo below integrates its error into 1 F until the
* drawn OTA carries those currents: 35 uA in each fold sink, and the output common mode at vcm
* with cmc tied to vbp, which gives the tail and the loads their 40:30 ratio. The cascode servos
* hold the least headroom that the bias cell's weak diodes leave over the five corners on the
* schematic (0.35 V on the fold sinks, 0.20 V across the loads). At 125 C the bias cell leaves
* 0.25 V across the loads, so the gain reads up to 6 dB low there. The servos are far below 1 Hz,
* so the 1 F capacitors hold every bias line at AC ground, and 100 MOhm to a rough start keeps
* each line defined for the operating point.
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

* FEEDBACK AND DRIVE
* crossed outputs set the inputs at DC through 1e13 H, and 1 F couples the drive above that
lfbp outn inp 1e13
lfbn outp inn 1e13
cinp inp drivep 1
cinn inn driven 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* LOAD
* C3 and the CMFB's sense and refresh capacitors, which OTA1 drives in p1
cloadp outp 0 1.5p
cloadn outn 0 1.5p

.control
set num_threads=1

* OPERATING POINT
op
let sink_err_ua = 1e6 * abs(i(vsink) - 70u)
let cm_err_mv = 1e3 * abs((v(outp) + v(outn)) / 2 - v(vcm))
print sink_err_ua cm_err_mv
if sink_err_ua > 0.1 or cm_err_mv > 5
  echo error: the bias servos missed their currents or the output common mode
end

* DIFFERENTIAL GAIN
ac dec 20 1 10g
let loop = (v(outp) - v(outn)) / (v(inp) - v(inn))
set wr_singlescale
set wr_vecnames
wrdata ota_ac.dat loop
.endc
.end
