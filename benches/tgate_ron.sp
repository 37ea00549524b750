vasbq tgate on-resistance over 0.6 to 2.4 V at ss, 3.0 V, -40 and 125 C
.lib cornerMOShv.lib mos_ss
.include ../cells/tgate.sp
.param vdd=3.0

* SUPPLY AND GATES
vdd vdd 0 {vdd}
von on 0 {vdd}
vonb onb 0 0

* SWITCH UNDER TEST
* 1 mV across the switch, centred on the swept level; vmeas reads the current
vlevel level 0 1.2
bsrca a 0 v = v(level) + 0.5m
bsrcb b_src 0 v = v(level) - 0.5m
vmeas b_src b 0
xsw a b on onb vdd 0 tgate

.control
set num_threads=1
let ron_max_kohm_cold = 0
let level_cold = 0
let ron_max_kohm_hot = 0
let level_hot = 0

* COLD
option temp = -40
dc vlevel 0.6 2.4 0.01
let ron_kohm = 1e-6 / abs(i(vmeas))
let ron_max_kohm_cold = vecmax(ron_kohm)
let level_cold = vecmax((ron_kohm ge ron_max_kohm_cold) * v(level))
destroy all

* HOT
option temp = 125
dc vlevel 0.6 2.4 0.01
let ron_kohm = 1e-6 / abs(i(vmeas))
let ron_max_kohm_hot = vecmax(ron_kohm)
let level_hot = vecmax((ron_kohm ge ron_max_kohm_hot) * v(level))
destroy all

print ron_max_kohm_cold level_cold ron_max_kohm_hot level_hot
.endc
.end
