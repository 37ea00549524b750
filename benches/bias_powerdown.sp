vasbq bias cell in power-down from the supply ramp, waking, and in power-down again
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
* high with the supply ramp, low from 20 to 40 us, with 2 ns edges from a 1 kOhm driver
vpd pd_src 0 pwl(0 0 0.1u {vdd} 20u {vdd} 20.002u 0 40u 0 40.002u {vdd})
rpd pd_src pd 1k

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
save v(vbn) v(vbcn) v(vbp) v(vbcp) v(cmref) v(vbn2) v(vbp2) v(cmref2) v(vcm) v(ibias) v(idac) v(vdd)
+ i(vidac) i(vdd) i(bmst_d) i(bmsn_d)
tran 2n 60u 0 5n uic
let last = length(time) - 1

* POWER-DOWN
* supply current and levels over the last 5 us of each stretch in power-down, the first reached from
* the supply ramp and the second from the running cell; the larger figure of the two is printed
let idd_pd_ua = 0
let startup_pd_ua = 0
let ibias_pd_mv = 0
let low_mv = 0
let high_mv = 0
foreach end 20 60
  let stop = $end * 1e-6
  let start = stop - 5e-6
  meas tran idd_pd_$end avg i(vdd) from=$&start to=$&stop
  meas tran ibias_pd_$end avg v(ibias) from=$&start to=$&stop
  meas tran startup_pd_$end avg i(bmst_d) from=$&start to=$&stop
  if -1e6 * idd_pd_$end > idd_pd_ua
    let idd_pd_ua = -1e6 * idd_pd_$end
  end
  if 1e6 * abs(startup_pd_$end) > startup_pd_ua
    let startup_pd_ua = 1e6 * abs(startup_pd_$end)
  end
  if 1e3 * ibias_pd_$end > ibias_pd_mv
    let ibias_pd_mv = 1e3 * ibias_pd_$end
  end
  * the highest NMOS gate line and the lowest PMOS gate line, each against its own rail
  let window = (time ge start) * (time le stop)
  foreach line vbn vbcn vbn2 vcm
    let level = 1e3 * vecmax(v($line) * window)
    if level > low_mv
      let low_mv = level
    end
  end
  foreach line vbp vbcp cmref vbp2 cmref2 idac
    let level = 1e3 * vecmax((v(vdd) - v($line)) * window)
    if level > high_mv
      let high_mv = level
    end
  end
end

* WAKE-UP
* from the fall of pd, the last time that a bias line or idac is more than 1% of its value at 40 us away from it
let index = 0
while time[index] < 40e-6
  let index = index + 1
end
let awake = index
let t_wake_us = 0
foreach line vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 vcm
  let wave = v($line)
  let off = (abs(wave - wave[awake]) gt 0.01 * abs(wave[awake])) * (time lt 40e-6)
  let t_line = vecmax(time * off) - 20.002e-6
  if t_line > t_wake_us * 1e-6
    let t_wake_us = t_line * 1e6
  end
end
let wave = i(vidac)
let off = (abs(wave - wave[awake]) gt 0.01 * abs(wave[awake])) * (time lt 40e-6)
let t_wake_idac_us = (vecmax(time * off) - 20.002e-6) * 1e6

* AWAKE
* over the last 2 us before pd rises again
meas tran idac avg i(vidac) from=38u to=40u
meas tran idd avg i(vdd) from=38u to=40u
meas tran startup avg i(bmst_d) from=38u to=40u
meas tran sense avg i(bmsn_d) from=38u to=40u
let idac_ua = 1e6 * idac
let idd_ua = -1e6 * idd
let startup_ua = 1e6 * abs(startup)
let sense_ua = -1e6 * sense
print idd_pd_ua startup_pd_ua ibias_pd_mv low_mv high_mv
print t_wake_us t_wake_idac_us
print idac_ua idd_ua startup_ua sense_ua
.endc
.end
