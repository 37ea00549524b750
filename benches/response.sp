vasbq response at DC, 5, 10 and 20 kHz after a release from power-down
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
.param pd_release=5u
.include release_breakpoints.inc

* SUPPLY AND BENCH CURRENT
* 100 ns supply ramp
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.1u 10u)
* output capacitance and resistance of the bench source
cref ibias 0 1p
rref ibias 0 100meg

* CLOCK
* 1 MHz from a 1 kOhm driver with 2 ns edges
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_src clk 1k

* INPUT
* 0.2 V DC and three 0.2 V tones, differential about vcm from a 1 kOhm source
bsrcp src_p 0 v = v(vcm) + 0.1 + 0.1*(sin(2*pi*5k*time) + sin(2*pi*10k*time) + sin(2*pi*20k*time))
bsrcn src_n 0 v = v(vcm) - 0.1 - 0.1*(sin(2*pi*5k*time) + sin(2*pi*10k*time) + sin(2*pi*20k*time))
rsrcp src_p inp 1k
rsrcn src_n inn 1k

* TRIM CODE
* code 0 on static pins
vtrim tlow 0 0
rts tlow trim_s 1k
rt5 tlow trim5 1k
rt4 tlow trim4 1k
rt3 tlow trim3 1k
rt2 tlow trim2 1k
rt1 tlow trim1 1k
rt0 tlow trim0 1k

* FILTER AND PORT LOAD
xdut inp inn outp outn clk pd ibias trim_s trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd 0 vasbq
cloadp outp 0 2p
cloadn outn 0 2p

* POWER-DOWN
* high with the supply and released from a 1 kOhm driver as the clock rises at 5 us, where the
* breakpoints lie
vpd pd_src 0 pwl(0 0 0.1u {vdd} {pd_release} {vdd} {pd_release+2e-9} 0)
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
