* clkgen_check: clock generator under its switch loads
.param vdd=3.3

* 30 switches, ten at each signal level
.subckt phase_load on onb vdd vss low mid high
x1 low low on onb vdd vss tgate
x2 low low on onb vdd vss tgate
x3 low low on onb vdd vss tgate
x4 low low on onb vdd vss tgate
x5 low low on onb vdd vss tgate
x6 low low on onb vdd vss tgate
x7 low low on onb vdd vss tgate
x8 low low on onb vdd vss tgate
x9 low low on onb vdd vss tgate
x10 low low on onb vdd vss tgate
x11 mid mid on onb vdd vss tgate
x12 mid mid on onb vdd vss tgate
x13 mid mid on onb vdd vss tgate
x14 mid mid on onb vdd vss tgate
x15 mid mid on onb vdd vss tgate
x16 mid mid on onb vdd vss tgate
x17 mid mid on onb vdd vss tgate
x18 mid mid on onb vdd vss tgate
x19 mid mid on onb vdd vss tgate
x20 mid mid on onb vdd vss tgate
x21 high high on onb vdd vss tgate
x22 high high on onb vdd vss tgate
x23 high high on onb vdd vss tgate
x24 high high on onb vdd vss tgate
x25 high high on onb vdd vss tgate
x26 high high on onb vdd vss tgate
x27 high high on onb vdd vss tgate
x28 high high on onb vdd vss tgate
x29 high high on onb vdd vss tgate
x30 high high on onb vdd vss tgate
* wire load estimate
con on vss 0.4p
conb onb vss 0.4p
.ends phase_load

* SUPPLY AND LEVELS
vdd vdd 0 {vdd}
vlow low 0 0.6
vmid mid 0 {vdd/2}
vhigh high 0 2.4

* CLOCK
vclock source 0 pulse(0 {vdd} 50n 2n 2n 498n 1u)
rclock source clk 1k

xdut clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen

* SWITCH LOADS
xload1 p1 p1b vdd 0 low mid high phase_load
xload1e p1e p1eb vdd 0 low mid high phase_load
xload2 p2 p2b vdd 0 low mid high phase_load
xload2e p2e p2eb vdd 0 low mid high phase_load

.control
set num_threads=1
save clk vdd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd#branch
tran 1n 2.2u 0 5n

let supply = v(vdd)[0]
let level = 0.5 * supply
set half = "$&level"
let level = 0.1 * supply
set low = "$&level"
let level = 0.9 * supply
set high = "$&level"
let failed = 0
let nonoverlap_ns = 1e3
let lead_ns = 1e3
let edge_ns = 0
let skew_ns = 0
let rail_mv = 0

* Each 1 us window holds both hand-overs, p1 to p2 and p2 to p1. Crossings are taken at vdd/2,
* and a phase is on from the first of its pair to turn on until the last to turn off.
* A failed measure keeps its old value, so every one starts at -1 and is checked.
foreach start 0.5e-6 1.5e-6
  foreach node p1 p1b p1e p1eb p2 p2b p2e p2eb
    let up_{$node} = -1
    let down_{$node} = -1
    let risetime_{$node} = -1
    let falltime_{$node} = -1
    meas tran up_{$node} when v($node)=$half rise=1 td=$start
    meas tran down_{$node} when v($node)=$half fall=1 td=$start
    meas tran risetime_{$node} trig v($node) val=$low rise=1 td=$start targ v($node) val=$high rise=1 td=$start
    meas tran falltime_{$node} trig v($node) val=$high fall=1 td=$start targ v($node) val=$low fall=1 td=$start
    if up_$node < 0 | down_$node < 0 | risetime_$node < 0 | falltime_$node < 0
      echo error: an edge of $node after $start s was not found
      let failed = failed + 1
    end
    if up_$node > $start + 1e-6 | down_$node > $start + 1e-6
      echo error: $node has no edge within the cycle after $start s
      let failed = failed + 1
    end
    let edge_ns = max(edge_ns, 1e9 * max(risetime_{$node}, falltime_{$node}))
  end

  let on1 = min(min(up_p1, down_p1b), min(up_p1e, down_p1eb))
  let off1 = max(max(down_p1, up_p1b), max(down_p1e, up_p1eb))
  let on2 = min(min(up_p2, down_p2b), min(up_p2e, down_p2eb))
  let off2 = max(max(down_p2, up_p2b), max(down_p2e, up_p2eb))
  let nonoverlap_ns = min(nonoverlap_ns, 1e9 * min(on1 - off2, on2 - off1))

  let lead1 = min(down_p1, up_p1b) - max(down_p1e, up_p1eb)
  let lead2 = min(down_p2, up_p2b) - max(down_p2e, up_p2eb)
  let lead_ns = min(lead_ns, 1e9 * min(lead1, lead2))

  foreach pair p1 p1e p2 p2e
    let skew_ns = max(skew_ns, 1e9 * abs(up_{$pair} - down_{$pair}b))
    let skew_ns = max(skew_ns, 1e9 * abs(down_{$pair} - up_{$pair}b))
  end
end

* RAILS
* Levels are read 250 ns into each phase, with p1 on at 1.3 us and p2 on at 1.8 us.
foreach node p1 p1e p1b p1eb p2 p2e p2b p2eb
  let first_{$node} = -1e30
  let second_{$node} = -1e30
  meas tran first_{$node} find v($node) at=1.3e-6
  meas tran second_{$node} find v($node) at=1.8e-6
  if first_$node = -1e30 | second_$node = -1e30
    echo error: the levels of $node were not read
    let failed = failed + 1
  end
end
foreach node p1 p1e p2b p2eb
  let rail_mv = max(rail_mv, 1e3 * max(abs(supply - first_{$node}), abs(second_{$node})))
end
foreach node p1b p1eb p2 p2e
  let rail_mv = max(rail_mv, 1e3 * max(abs(first_{$node}), abs(supply - second_{$node})))
end

* SUPPLY CURRENT
let current = -1e30
meas tran current avg vdd#branch from=0.5e-6 to=1.5e-6
if current = -1e30
  echo error: the supply current was not measured
  let failed = failed + 1
end
let idd_ua = -1e6 * current
if idd_ua <= 0
  echo error: the supply current is not drawn from vdd
  let failed = failed + 1
end

print nonoverlap_ns
print lead_ns
print edge_ns
print idd_ua
print skew_ns
print rail_mv
if failed > 0
  echo error: $&failed measures failed
  quit 1
end
.endc
