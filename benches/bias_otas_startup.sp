vasbq start-up of both OTAs and their CMFBs on the drawn bias cell, from a supply ramp
.param vdd=3.3

* The drawn cells only: the bias cell, the DAC on OTA1's fold nodes, both OTAs and both CMFBs. The
* clock generator and the integrators' switches are not part of this configuration, so the CMFBs'
* phases come from the bench and each OTA closes its differential loop through rppd resistors.
* The whole filter's own start-up row covers the generator and switches.

* SUPPLY RAMP AND BENCH CURRENT
* 100 ns supply ramp
vdd vdd 0 pwl(0 0 0.1u {vdd})
iref vdd ibias pwl(0 0 0.1u 10u)
* output capacitance and resistance of the bench source
cref ibias 0 1p
rref ibias 0 100meg

* PHASES
* 1 MHz, 2 ns edges from 1 kOhm, 10 ns apart; p1 high in the first half
vp1 p1_src 0 pulse(0 {vdd} 10n 2n 2n 476n 1u)
vp1b p1b_src 0 pulse({vdd} 0 10n 2n 2n 476n 1u)
vp2 p2_src 0 pulse(0 {vdd} 510n 2n 2n 476n 1u)
vp2b p2b_src 0 pulse({vdd} 0 510n 2n 2n 476n 1u)
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k

* POWER-DOWN AND TRIM CODE
* held low, code 0
rpd 0 pd 1k
rts trim_s 0 1k
rt5 trim5 0 1k
rt4 trim4 0 1k
rt3 trim3 0 1k
rt2 trim2 0 1k
rt1 trim1 0 1k
rt0 trim0 0 1k

* BIAS AND DAC
xbias ibias pd vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd 0 bias
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd 0 trimdac

* OTA1 AND CMFB1
xota1 g1p g1n v1p v1n cmc1 foldp foldn vbp vbcp vbcn vbn vdd 0 ota
xcmfb1 v1p v1n cmc1 vcm cmref p1 p1b p2 p2b vdd 0 cmfb

* OTA2 AND CMFB2
xota2 g2p g2n outp outn cmc2 fold2p fold2n vbp2 vbcp vbcn vbn2 vdd 0 ota
xcmfb2 outp outn cmc2 vcm cmref2 p1 p1b p2 p2b vdd 0 cmfb

* DIFFERENTIAL LOOPS
* 100 kOhm of rppd from each output to the opposite gate and from each gate to vcm, a gain of -1
xrf1p v1p g1n 0 rppd w=0.5u l=192u b=0
xrf1n v1n g1p 0 rppd w=0.5u l=192u b=0
xri1p g1p vcm 0 rppd w=0.5u l=192u b=0
xri1n g1n vcm 0 rppd w=0.5u l=192u b=0
xrf2p outp g2n 0 rppd w=0.5u l=192u b=0
xrf2n outn g2p 0 rppd w=0.5u l=192u b=0
xri2p g2p vcm 0 rppd w=0.5u l=192u b=0
xri2n g2n vcm 0 rppd w=0.5u l=192u b=0

* LOADS
* a sampling capacitor's 0.82 pF on every output, as C3 and C2 load them, and the port's 2 pF on OTA2
xc1p v1p 0 cap_cmim w=23.364u l=23.364u
xc1n v1n 0 cap_cmim w=23.364u l=23.364u
xc2p outp 0 cap_cmim w=23.364u l=23.364u
xc2n outn 0 cap_cmim w=23.364u l=23.364u
xcportp outp 0 cap_cmim w=36.5u l=36.5u
xcportn outn 0 cap_cmim w=36.5u l=36.5u

.option rshunt=1e12
.control
set num_threads=1
save v(v1p) v(v1n) v(outp) v(outn) v(vcm) v(p1)
tran 5n 40u 0 5n uic
let p1e = v(p1)
let v1p = v(v1p)
let v1n = v(v1n)
let outp = v(outp)
let outn = v(outn)
let vcm = v(vcm)
set wr_singlescale
set wr_vecnames
wrdata startup.dat p1e v1p v1n outp outn vcm
.endc
.end
