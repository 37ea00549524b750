vasbq power-down current and wake-up with the clock running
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
.param pd_release=10u
.include release_breakpoints.inc

* SUPPLY
* 100 ns supply ramp
vdd vdd 0 pwl(0 0 0.1u {vdd})

* BENCH CURRENT
* from a supply of its own, so that vdd's current is the filter's alone
vbench bench 0 pwl(0 0 0.1u {vdd})
iref bench ibias pwl(0 0 0.1u 10u)
cref ibias 0 1p
rref ibias 0 100meg

* CLOCK
* 1 MHz from a 1 kOhm driver with 2 ns edges, running from the start
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
rclk clk_src clk 1k

* POWER-DOWN
* High with the supply and released from a 1 kOhm driver as the clock rises at 10 us, so the
* generator starts on a clock edge, where the breakpoints lie. A release between edges stalled the
* solver at tt.
vpd pd_src 0 pwl(0 0 0.1u {vdd} {pd_release} {vdd} {pd_release+2e-9} 0)
rpd pd_src pd 1k

* INPUT
* zero differential, at vcm from a 1 kOhm source
bsrcp src_p 0 v = v(vcm)
bsrcn src_n 0 v = v(vcm)
rsrcp src_p inp 1k
rsrcn src_n inn 1k

* TRIM CODE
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

* The power-down current is averaged over the five clocks before the release, once the supply
* ramp's charge has gone.
.control
set num_threads=1
save v(outp) v(outn) v(vcm) v(xdut.v1p) v(xdut.v1n) v(xdut.p1e) v(pd) v(ibias) i(vdd)
tran 5n 72u 0 5n uic
rusage all
meas tran idd_pd_avg avg i(vdd) from=4.9u to=9.9u
meas tran ibias_pd_v avg v(ibias) from=4.9u to=9.9u
let idd_pd_ua = -idd_pd_avg * 1e6
print idd_pd_ua
print ibias_pd_v
let pd = v(pd)
let p1e = v(xdut.p1e)
let v1p = v(xdut.v1p)
let v1n = v(xdut.v1n)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata wake.dat pd p1e v1p v1n outp outn vcm
.endc
.end
