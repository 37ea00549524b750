vasbq in-band input noise, an estimate from .noise plus kT/C
.include ../netlists/capsizes.inc

* OTA1 STAGE
* OTA1 with its own bias, the DAC at code 0, the first integrator's capacitors and the C3 that
* samples its output. Every switch is a static tgate, so the phase pins pick the capacitors seen.
* Nodes that other stages drive in the filter (C2's feedback plate, OTA2's virtual ground) are
* tied to vcm, and the filter input comes from 1 kOhm at vcm.
.subckt stage1 gp gn vgp vgn v1p v1n cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS AND DAC
iref vdd ibias 10u
xbias ibias vbn vbcn vbp vbcp cmref idac vcm vdd vss bias
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss trimdac
rts trim_s vss 1k
rt5 trim5 vss 1k
rt4 trim4 vss 1k
rt3 trim3 vss 1k
rt2 trim2 vss 1k
rt1 trim1 vss 1k
rt0 trim0 vss 1k
xwfoldp foldp vss cparasitic c=10f
xwfoldn foldn vss cparasitic c=10f

* OTA AND CMFB
xota gp gn v1p v1n cmc_gate foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb v1p v1n cmc_sense vcm cmref cp1 cp1b cp2 cp2b vdd vss cmfb

* VIRTUAL GROUND DC PATHS
* The switches leak up to 0.35 nA into each virtual ground at 125 C, which a 1 TOhm path would
* turn into hundreds of volts, so an inductor of 1e13 H sets the DC level. The off switches also
* shunt each virtual ground with about 10 GOhm at 125 C, which would drop the 1 Hz loop gain 6 dB
* below the OTA's own. The 100 MOhm across each inductor holds the feedback at unity below its
* corner with CA near 120 Hz, well under the OTA's dominant pole. It is
* made noiseless here, because the filter has no such resistor.
ldcp vgp v1n 1e13
ldcn vgn v1p 1e13
rdcp vgp v1n 1e8 noisy=0
rdcn vgn v1p 1e8 noisy=0

* FILTER INPUT
rsrcp inp vcm 1k
rsrcn inn vcm 1k

* INPUT BRANCH C1
xc1p a1p b1p cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1pa a1p inp p2 p2b vdd vss tgate
xs1pb a1p vcm p1 p1b vdd vss tgate
xs1pc b1p vcm p2 p2b vdd vss tgate
xs1pd b1p vgn p1 p1b vdd vss tgate
xc1n a1n b1n cap_cmim w={c1_um*1u} l={c1_um*1u}
xs1na a1n inn p2 p2b vdd vss tgate
xs1nb a1n vcm p1 p1b vdd vss tgate
xs1nc b1n vcm p2 p2b vdd vss tgate
xs1nd b1n vgp p1 p1b vdd vss tgate

* FEEDBACK BRANCH C2
xc2p a2p b2p cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2pa a2p vcm p2 p2b vdd vss tgate
xs2pb a2p vcm p1 p1b vdd vss tgate
xs2pc b2p vcm p2 p2b vdd vss tgate
xs2pd b2p vgp p1 p1b vdd vss tgate
xc2n a2n b2n cap_cmim w={c2_um*1u} l={c2_um*1u}
xs2na a2n vcm p2 p2b vdd vss tgate
xs2nb a2n vcm p1 p1b vdd vss tgate
xs2nc b2n vcm p2 p2b vdd vss tgate
xs2nd b2n vgn p1 p1b vdd vss tgate

* INTEGRATING CAPACITORS CA
xcap01 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap02 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap03 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap04 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap05 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap06 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap07 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap08 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap09 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap10 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap11 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap12 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap13 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap14 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap15 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcap16 vgp v1n cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan01 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan02 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan03 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan04 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan05 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan06 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan07 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan08 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan09 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan10 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan11 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan12 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan13 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan14 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan15 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}
xcan16 vgn v1p cap_cmim w={unit_um*1u} l={unit_um*1u}

* RESET
xrsp vgp v1n vss vdd vdd vss tgate
xrsn vgn v1p vss vdd vdd vss tgate

* SECOND INTEGRATOR INPUT C3
xc3p a3p b3p cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3pa a3p v1p p1 p1b vdd vss tgate
xs3pb a3p vcm p2 p2b vdd vss tgate
xs3pc b3p vcm p1 p1b vdd vss tgate
xs3pd b3p vcm p2 p2b vdd vss tgate
xc3n a3n b3n cap_cmim w={c3_um*1u} l={c3_um*1u}
xs3na a3n v1n p1 p1b vdd vss tgate
xs3nb a3n vcm p2 p2b vdd vss tgate
xs3nc b3n vcm p1 p1b vdd vss tgate
xs3nd b3n vcm p2 p2b vdd vss tgate

* WIRE LOADS
xwvgp vgp vss cparasitic c=25f
xwvgn vgn vss cparasitic c=25f
xwv1p v1p vss cparasitic c=40f
xwv1n v1n vss cparasitic c=40f
.ends stage1

* SUPPLY
vdd vdd 0 {vdd}

* OTA1 INTEGRATING
* ngspice has no periodic noise analysis, so this is an estimate. The OTA's noise comes from .noise
* on OTA1 in p1, its switches static, and the kT/C of C1 and C2 is added by formula below.
xota1_p1 gp_ota1_p1 vgn_ota1_p1 vgp_ota1_p1 vgn_ota1_p1 outp_ota1_p1 outn_ota1_p1
+ cmc_ota1_p1 cmc_ota1_p1 fp_ota1_p1 fn_ota1_p1 vcm_ota1_p1 cmref_ota1_p1
+ vdd 0 0 vdd vdd 0 0 vdd vdd 0 stage1
vnin gp_ota1_p1 vgp_ota1_p1 dc 0 ac 1
vcmc_ota1_p1 src_ota1_p1 0 2.3
lcmc_ota1_p1 src_ota1_p1 cmc_ota1_p1 1e13

* SWITCHED-CAPACITOR PATHS
* In the filter, C1 and C2 switched at 1 MHz tie each virtual ground to its drivers through
* 1 / (fs (C1 + C2)), about 608 kOhm. The static switches leave only CA there, which would turn
* the switches' junction noise at 125 C into tens of uVrms, so the resistors are put back,
* noiseless because their noise is the kT/C counted below.
rscp vgp_ota1_p1 vcm_ota1_p1 608k noisy=0
rscn vgn_ota1_p1 vcm_ota1_p1 608k noisy=0

* SAMPLING CAPACITORS AND TEMPERATURE
* copies of C1 and C2 on their own, so their values follow the corner
vc1 c1_top 0 dc 0 ac 0
xc1 c1_top 0 cap_cmim w={c1_um*1u} l={c1_um*1u}
vc2 c2_top 0 dc 0 ac 0
xc2 c2_top 0 cap_cmim w={c2_um*1u} l={c2_um*1u}
btemp temp_c 0 v=temper

.control
set num_threads=1
set configs = ( ota1_p1 )

* CMC SEARCH
* Illinois regula falsi on the CMFB's DC condition (outcm - cmc = vcm - cmref), bracketed by
* 1.5 V and 3.1 V. Raising cmc lowers the output, so the error falls with cmc. Every vector is
* made before the first analysis, so it stays in the const plot at full precision.
let iter = 0
let worst = 1
let err = 0
let cm_err_mv = 0
foreach name $configs
  let lo_$name = 1.5
  let hi_$name = 3.1
  let elo_$name = 1.6
  let ehi_$name = -1.6
  let side_$name = 0
  let x_$name = 2.3
  let err_$name = 0
  let xe_$name = 0
end
let kelvin = 0
while iter < 40 and worst > 1e-5
  foreach name $configs
    alter vcmc_$name dc = x_$name
  end
  op
  let worst = 0
  foreach name $configs
    let err = (v(outp_$name) + v(outn_$name)) / 2 - v(cmc_$name) - (v(vcm_$name) - v(cmref_$name))
    let err_$name = err
    let xe_$name = x_$name
    if abs(err) > worst
      let worst = abs(err)
    end
    if err > 0
      let lo_$name = x_$name
      let elo_$name = err
      if side_$name > 0
        let ehi_$name = ehi_$name / 2
      end
      let side_$name = 1
    else
      let hi_$name = x_$name
      let ehi_$name = err
      if side_$name < 0
        let elo_$name = elo_$name / 2
      end
      let side_$name = -1
    end
    if abs(err) > 1e-5
      let x_$name = lo_$name + elo_$name * (hi_$name - lo_$name) / (elo_$name - ehi_$name)
    end
  end
  let kelvin = v(temp_c) + 273.15
  destroy all
  let iter = iter + 1
end
echo cmc search: $&iter operating points

* COMMON-MODE CHECK
foreach name $configs
  let cm_err_mv_$name = 1e3 * abs(err_$name)
  if cm_err_mv_$name > cm_err_mv
    let cm_err_mv = cm_err_mv_$name
  end
  print cm_err_mv_$name
end
print cm_err_mv
if cm_err_mv > 20
  echo error: output common mode misses the CMFB condition by $&cm_err_mv mV
end

* CAPACITORS
let c1 = 0
let c2 = 0
alter vcmc_ota1_p1 dc = xe_ota1_p1
alter vc1 acmag = 1
alter vc2 acmag = 1
ac lin 1 1k 1k
let c1 = abs(imag(i(vc1))) / (2 * pi * 1k)
let c2 = abs(imag(i(vc2))) / (2 * pi * 1k)
destroy all
alter vc1 acmag = 0
alter vc2 acmag = 0
echo C1 $&c1 F, C2 $&c2 F, $&kelvin K

* OTA NOISE
* inoise_total is the OTA's input noise from 10 Hz to 10 kHz. It reaches the filter input scaled by
* (C1 + C2) / C1, as OTA1's offset does, because C1 and C2 both sample the virtual ground. The
* OTA's wideband noise that C1 and C2 alias into the band is left out.
let vn_ota_uvrms = 0
noise v(outp_ota1_p1, outn_ota1_p1) vnin dec 20 10 10k
setplot noise2
let vn_ota_uvrms = 1e6 * inoise_total * (c1 + c2) / c1
destroy all

* KT/C NOISE
* Each of C1 and C2 samples kT/C in both phases, so it carries 2kT/C a side and 4kT/C differentially,
* referred to the input by C/C1. The total, 4kT (C1 + C2) / C1^2, spreads evenly over 0 to fs/2,
* so the 10 kHz band keeps 2 fB / fs of it.
let fs = 1e6
let fb = 10e3
let vn_ktc_uvrms = 1e6 * sqrt(4 * 1.380649e-23 * kelvin * (c1 + c2) / c1^2 * 2 * fb / fs)
let vn_uvrms = sqrt(vn_ota_uvrms^2 + vn_ktc_uvrms^2)
let noise_is_estimate = 1
print noise_is_estimate vn_ota_uvrms vn_ktc_uvrms vn_uvrms
.endc
.end
