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
