vasbq OTA transfer curves from a DC sweep of the differential input
.param vdd=3.3

* Both OTAs of the filter from one bias cell, as in the filter top, with the DAC at code 0 on OTA1's
* fold nodes. Each input pair sits at vcm, where the virtual grounds are held in the filter.

* SUPPLY AND BENCH CURRENT
vdd vdd 0 {vdd}
iref vdd ibias 10u

* BIAS, DAC AND OTAS
xbias ibias 0 vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd 0 bias
xota1 inp vcm out1p out1n cmc1 fold1p fold1n vbp vbcp vbcn vbn vdd 0 ota
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 fold1p fold1n idac vbcp vdd 0 trimdac
xota2 inp vcm out2p out2n cmc2 fold2p fold2n vbp2 vbcp vbcn vbn2 vdd 0 ota

* TRIM CODE
rts trim_s 0 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* DIFFERENTIAL INPUT
* on the positive inputs, with the negative ones at vcm; the common mode moves by half a millivolt at most
vin inp vcm dc 0 pwl(0 0 200n 0 201n 0.1)

* SLEW LOAD
* 10 pF a side, far above the OTA's own output capacitance, for the transient below
.param slew_load=10p
cl1p out1p 0 {slew_load}
cl1n out1n 0 {slew_load}
cl2p out2p 0 {slew_load}
cl2n out2n 0 {slew_load}

* CMFB CONDITION
* The switched-capacitor CMFB keeps cmc at the output common mode less vcm - cmref, and has no DC
* path. Here 1 TOhm from each output finds the common mode and a source shifts it down to cmc, set
* from the bias cell's levels after a first operating point. The loop closes through the OTA's own
* cmc input, so no ideal amplifier is used.
rsense1p out1p sense1 1e12
rsense1n out1n sense1 1e12
vshift1 sense1 cmc1 dc 0.8
rsense2p out2p sense2 1e12
rsense2n out2n sense2 1e12
vshift2 sense2 cmc2 dc 0.8

.option gmin=1e-15

.control
set num_threads=1
set numdgt=12
op
let shift1 = v(vcm) - v(cmref)
let shift2 = v(vcm) - v(cmref2)
alter vshift1 dc = shift1
alter vshift2 dc = shift2

* INPUT SWEEP
* 5 mV takes the output past either rail for any gain above about 55 dB, so an OTA that has lost
* most of its gain still gives the whole curve.
dc vin -5m 5m 5u
let err1 = (v(out1p) + v(out1n)) / 2 - v(cmc1) - (v(vcm) - v(cmref))
let err2 = (v(out2p) + v(out2n)) / 2 - v(cmc2) - (v(vcm) - v(cmref2))
let sweep_cm_err_mv = 1e3 * vecmax(abs(err1))
if 1e3 * vecmax(abs(err2)) > sweep_cm_err_mv
  let sweep_cm_err_mv = 1e3 * vecmax(abs(err2))
end
let sweep_vcm = mean(v(vcm))
let sweep_vdd = mean(v(vdd))
print sweep_cm_err_mv sweep_vcm sweep_vdd
if sweep_cm_err_mv > 20
  echo error: an output common mode misses the CMFB condition by $&sweep_cm_err_mv mV
end
let vout1 = v(out1p) - v(out1n)
let vout2 = v(out2p) - v(out2n)
set wr_singlescale
set wr_vecnames
wrdata ota_sweep.dat vout1 vout2

* SLEW
* A 100 mV input step steers the whole tail into one side, and the differential output ramps at
* twice the slew current over the load.
tran 0.5n 1.2u 0 0.5n
let slew1 = v(out1p) - v(out1n)
let slew2 = v(out2p) - v(out2n)
let slew_load = @cl1p[capacitance]
print slew_load
wrdata ota_slew.dat slew1 slew2
.endc
.end
