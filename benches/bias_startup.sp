vasbq bias cell start-up from a supply ramp, and its operating point at the end of the ramp's transient
.param vdd=3.3

* SUPPLY RAMP AND BENCH CURRENT
* 100 ns ramp. The bench current comes from a supply of its own, so that v(vdd) carries the cell's
* current alone, and the DAC has a third one.
vdd vdd 0 pwl(0 0 0.1u {vdd})
vbench bench 0 pwl(0 0 0.1u {vdd})
vdac vdd_dac 0 pwl(0 0 0.1u {vdd})
iref bench ibias pwl(0 0 0.1u 10u)
* output capacitance and resistance of the bench source
cref ibias 0 1p
rref ibias 0 100meg

* POWER-DOWN
* held low, so the cell runs
rpd 0 pd 1k

* BIAS CELL AND DAC
* The DAC at code 0 is idac's load, its fold outputs held at the fold nodes' level, and vidac reads idac.
xbias ibias pd vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd 0 bias
vidac idac_dac idac 0
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac_dac vbcp vdd_dac 0 trimdac
rts trim_s 0 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k
vfoldp foldp 0 0.4
vfoldn foldn 0 0.4

* GATE LOADS
* the gates of both OTAs, both CMFBs and the DAC, estimated from their gate areas at about 5 fF/um2
cload_vbn vbn 0 1p
cload_vbn2 vbn2 0 1p
cload_vbp vdd vbp 1.4p
cload_vbp2 vdd vbp2 1.4p
cload_vbcn vbcn 0 0.3p
cload_vbcp vdd vbcp 0.4p
cload_cmref cmref 0 0.2p
cload_cmref2 cmref2 0 0.2p
cload_vcm vcm 0 1p

* START-UP METERS
* Copies of the start-up device xmst and of the sensing branch's sink xmsn, each held at its
* device's terminal voltages, give their currents. Magic renumbers the devices of an extracted
* cell, so the cell's own devices cannot be probed there.
bmst_d mst_d 0 v = v(vbcn)
bmst_g mst_g 0 v = v(xbias.sense)
bmst_s mst_s 0 v = v(vdd)
xmst_copy mst_d mst_g mst_s mst_s sg13_hv_pmos w=0.5u l=2u ng=1
bmsn_d msn_d 0 v = v(xbias.sense)
bmsn_g msn_g 0 v = v(ibias)
xmsn_copy msn_d msn_g 0 0 sg13_hv_nmos w=0.5u l=8u ng=1

* The trapezoidal rule rings in the meters' capacitive currents, which gear damps.
.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vbn) v(vbcn) v(vbp) v(vbcp) v(cmref) v(vbn2) v(vbp2) v(cmref2) v(vcm) v(ibias) v(xbias.sense)
+ i(vidac) i(vdd) i(bmst_d) i(bmsn_d)
tran 2n 20u 0 5n uic
let last = length(time) - 1

* START-UP TIME
* the last time that a bias line or idac is more than 1% of its final value away from it
let t_start_us = 0
foreach line vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 vcm
  let wave = v($line)
  let off = abs(wave - wave[last]) gt 0.01 * abs(wave[last])
  let t_line = vecmax(time * off)
  if t_line > t_start_us * 1e-6
    let t_start_us = t_line * 1e6
  end
end
let wave = i(vidac)
let off = abs(wave - wave[last]) gt 0.01 * abs(wave[last])
let t_idac_us = vecmax(time * off) * 1e6

* OPERATING POINT
* at the end of the run
let vbn = v(vbn)[last]
let vbcn = v(vbcn)[last]
let vbp = v(vbp)[last]
let vbcp = v(vbcp)[last]
let cmref = v(cmref)[last]
let vbn2 = v(vbn2)[last]
let vbp2 = v(vbp2)[last]
let cmref2 = v(cmref2)[last]
let vcm = v(vcm)[last]
meas tran idac avg i(vidac) from=18u to=20u
meas tran idd avg i(vdd) from=18u to=20u
meas tran startup avg i(bmst_d) from=18u to=20u
meas tran sense avg i(bmsn_d) from=18u to=20u
let idac_ua = 1e6 * idac
let idd_ua = -1e6 * idd
let startup_ua = 1e6 * abs(startup)
let sense_ua = -1e6 * sense
print t_start_us t_idac_us
print vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 vcm
print idac_ua idd_ua startup_ua sense_ua
.endc
.end
