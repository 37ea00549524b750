vasbq integrator settling from reset on a full-scale input
.include ../netlists/capsizes.inc
.include ../netlists/integ1.sp
.include ../netlists/integ2.sp
.param vdd=3.3

* 1 TOhm from every node to ground, a few pA a node, for the floating switched-capacitor nodes; gear and
* a reltol of 1e-4, since coarser settings stall the solver (timestep too small). measure/clocked.py
* overrides the solver setting and repeats a stalled run with the next one.
.option rshunt=1e12 reltol=1e-4 method=gear

* 100 ns supply ramp
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.1u 10u)
* output capacitance and resistance of the bench source
cref ibias 0 1p
rref ibias 0 100meg

* CLOCK
vclk clk_src 0 pulse(0 {vdd} 0 2n 2n 498n 1u)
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
xclk clk p1 p1b p1e p1eb p2 p2b p2e p2eb vdd 0 clkgen
xbias ibias vbn vbcn vbp vbcp cmref idac vcm vdd 0 bias
xint1 inp inn outp outn v1p v1n foldp foldn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst1 rst1b vdd 0 integ1
xint2 v1p v1n outp outn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb rst2 rst2b vdd 0 integ2
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd 0 trimdac
cloadp outp 0 2p
cloadn outn 0 2p

* WIRE LOADS AS IN THE FILTER TOP
xwp1 p1 0 cparasitic c=60f
xwp2 p2 0 cparasitic c=60f
xwp1e p1e 0 cparasitic c=60f
xwp2e p2e 0 cparasitic c=60f
xwp1b p1b 0 cparasitic c=60f
xwp2b p2b 0 cparasitic c=60f
xwp1eb p1eb 0 cparasitic c=60f
xwp2eb p2eb 0 cparasitic c=60f
xwfoldp foldp 0 cparasitic c=10f
xwfoldn foldn 0 cparasitic c=10f

.control
set num_threads=1
save v(outp) v(outn) v(v1p) v(v1n) v(p1e) v(p2e)
tran 1n 20u 0 1n uic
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
