vasbq response at DC, 5, 10 and 20 kHz after a wake-up from power-down
.include ../netlists/capsizes.inc
.include ../netlists/integ1.sp
.include ../netlists/integ2.sp
.include ../netlists/vasbq.sp
.param vdd=3.3

* 1 TOhm from every node to ground, a few pA a node, for the floating switched-capacitor nodes.
* measure/clocked.py sets the solver method and tolerance, and repeats a stalled run with the next
* setting of its list; the breakpoints keep the first setting from stalling.
.option rshunt=1e12
.include breakpoints.inc

.include response_stimulus.inc

* POWER-DOWN
* high with the supply and released from a 1 kOhm driver as the clock rises at 5 us, where the
* breakpoints lie
vpd pd_src 0 pwl(0 0 0.1u {vdd} 5u {vdd} 5.002u 0)
rpd pd_src pd 1k

* The transient takes steps of 5 ns at most: with 20 ns the solver stalls in the bias start-up at ff.
.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn) v(xdut.p1) i(vdd)
tran 5n 235u 0 5n uic
rusage all
meas tran idd_avg avg i(vdd) from=35u to=235u
let idd_ua = -idd_avg * 1e6
print idd_ua
if idd_ua < 0
  echo error: supply current reads negative
end
let p1 = v(xdut.p1)
let outp = v(outp)
let outn = v(outn)
let inp = v(inp)
let inn = v(inn)
set wr_singlescale
set wr_vecnames
wrdata response.dat p1 outp outn inp inn
.endc
.end
