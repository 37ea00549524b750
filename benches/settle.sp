vasbq integrator settling from reset on a full-scale input
.include ../netlists/capsizes.inc
.include ../netlists/integ1.sp
.include ../netlists/integ2.sp
.param vdd=3.3

* 1 TOhm from every node to ground, a few pA a node, for the floating switched-capacitor nodes.
* measure/clocked.py sets the solver method and tolerance, and repeats a stalled run with the next
* setting of its list; the breakpoints keep the first setting from stalling.
.option rshunt=1e12
.include breakpoints.inc

* 100 ns supply ramp
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.1u 10u)
* output capacitance and resistance of the bench source
cref ibias 0 1p
rref ibias 0 100meg

* CLOCK
* 1 MHz from a 1 kOhm driver with 2 ns edges, but for one long period: low from 17.5 to 23 us, which
* holds the p2 that the second integrator is measured in, and high from 23 to 28.5 us, which holds
* the first integrator's p1. The value at the end of each long phase is its final value. Every edge
* starts on the 500 ns grid of the normal clock.
vclk clk_src 0 pwl(0 0 0.002u {vdd} 0.5u {vdd} 0.502u 0 1u 0 1.002u {vdd} 1.5u {vdd} 1.502u 0 2u 0
+ 2.002u {vdd} 2.5u {vdd} 2.502u 0 3u 0 3.002u {vdd} 3.5u {vdd} 3.502u 0 4u 0 4.002u {vdd}
+ 4.5u {vdd} 4.502u 0 5u 0 5.002u {vdd} 5.5u {vdd} 5.502u 0 6u 0 6.002u {vdd} 6.5u {vdd} 6.502u 0
+ 7u 0 7.002u {vdd} 7.5u {vdd} 7.502u 0 8u 0 8.002u {vdd} 8.5u {vdd} 8.502u 0 9u 0 9.002u {vdd}
+ 9.5u {vdd} 9.502u 0 10u 0 10.002u {vdd} 10.5u {vdd} 10.502u 0 11u 0 11.002u {vdd} 11.5u {vdd}
+ 11.502u 0 12u 0 12.002u {vdd} 12.5u {vdd} 12.502u 0 13u 0 13.002u {vdd} 13.5u {vdd} 13.502u 0
+ 14u 0 14.002u {vdd} 14.5u {vdd} 14.502u 0 15u 0 15.002u {vdd} 15.5u {vdd} 15.502u 0 16u 0
+ 16.002u {vdd} 16.5u {vdd} 16.502u 0 17u 0 17.002u {vdd} 17.5u {vdd} 17.502u 0 23u 0 23.002u {vdd} 28.5u {vdd} 28.502u 0)
rclk clk_src clk 1k

* RESETS
* the first integrator is released at 2.2 us; the second at 17.2 us, once v1 has grown so its first step is near full scale
vrst1 rst1_src 0 pwl(0 {vdd} 2.2u {vdd} 2.202u 0)
vrst1b rst1b_src 0 pwl(0 0 2.2u 0 2.202u {vdd})
vrst2 rst2_src 0 pwl(0 {vdd} 17.2u {vdd} 17.202u 0)
vrst2b rst2b_src 0 pwl(0 0 17.2u 0 17.202u {vdd})
rrst1 rst1_src rst1 1k
rrst1b rst1b_src rst1b 1k
rrst2 rst2_src rst2 1k
rrst2b rst2b_src rst2b 1k

* INPUT
* 1 V differential full-scale step about vcm from a 1 kOhm source
bsrcp src_p 0 v = v(vcm) + 0.5
bsrcn src_n 0 v = v(vcm) - 0.5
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

* FILTER BLOCKS WITH RESET PINS AND PORT LOAD
* as in the filter top, with the integrators' resets brought out
xclk clk 0 p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias 0 vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd 0 bias
xint1 inp inn outp outn v1p v1n foldp foldn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst1 rst1b vdd 0 integ1
xint2 v1p v1n outp outn vcm cmref2 vbp2 vbcp vbcn vbn2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst2 rst2b vdd 0 integ2
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd 0 trimdac
cloadp outp 0 2p
cloadn outn 0 2p

.control
set num_threads=1
save v(outp) v(outn) v(v1p) v(v1n) v(p1e) v(p2e)
tran 1n 29u 0 1n uic
rusage all
* the early phases bound the integration, since the samples freeze when their switches open
let p1 = v(p1e)
let p2 = v(p2e)
let v1p = v(v1p)
let v1n = v(v1n)
let outp = v(outp)
let outn = v(outn)
set wr_singlescale
set wr_vecnames
wrdata settle.dat p1 p2 v1p v1n outp outn
.endc
.end
