vasbq tgate on-resistance over the 0.6 to 2.4 V signal range
.include ../cells/tgate.sp
.param vdd=3.3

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
dc vlevel 0.6 2.4 0.01
let ron_kohm = 1e-6 / abs(i(vmeas))
let ron_max_kohm = vecmax(ron_kohm)
let ron_level_v = vecmax((ron_kohm ge ron_max_kohm) * v(level))
print ron_max_kohm ron_level_v
.endc
.end
