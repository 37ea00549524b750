vasbq in-band input noise, an estimate from .noise plus kT/C
.include ../netlists/capsizes.inc
.include ../netlists/integ1.sp
.include ../netlists/integ2.sp

* OTA1 STAGE
* OTA1 with its own bias and the DAC at code 0, the first integrator's network, and the second
* integrator's network as the load on v1 (C3). Every switch is a static tgate, so the phase pins
* pick the capacitors seen, and the early phases follow the main ones. Nodes that other stages
* drive in the filter (C2's feedback plate, OTA2's virtual ground and output) are tied to vcm, and
* the filter input comes from 1 kOhm at vcm.
.subckt stage1 gp gn vgp vgn v1p v1n cmc_gate cmc_sense foldp foldn vcm cmref
+ p1 p1b p2 p2b cp1 cp1b cp2 cp2b vdd vss

* BIAS AND DAC
iref vdd ibias 10u
xbias ibias vss vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd vss bias
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss trimdac
rts trim_s vss 1k
rt5 trim5 vss 1k
rt4 trim4 vss 1k
rt3 trim3 vss 1k
rt2 trim2 vss 1k
rt1 trim1 vss 1k
rt0 trim0 vss 1k

* OTA AND CMFB
xota gp gn v1p v1n cmc_gate foldp foldn vbp vbcp vbcn vbn vdd vss ota
xcmfb v1p v1n cmc_sense vcm cmref cp1 cp1b cp2 cp2b vdd vss cmfb

* VIRTUAL GROUND DC PATHS
* The switches leak up to 0.35 nA into each virtual ground at 125 C, which a 1 TOhm path would
* turn into hundreds of volts, so an inductor of 1e13 H sets the DC level. The off switches also
* shunt each virtual ground with about 10 GOhm at 125 C, which would drop the 1 Hz loop gain 6 dB
* below the OTA's own. The 100 MOhm across each inductor holds the feedback at unity below its
* corner with CA near 120 Hz, well under the OTA's dominant pole. It is made noiseless here,
* because the filter has no such resistor.
ldcp vgp v1n 1e13
ldcn vgn v1p 1e13
rdcp vgp v1n 1e8 noisy=0
rdcn vgn v1p 1e8 noisy=0

* FILTER INPUT
rsrcp inp vcm 1k
rsrcn inn vcm 1k

* INTEGRATOR NETWORKS
* resets held off; the load's fold and cmc wiring goes to ground, since it has no OTA here
xint1 inp inn vcm vcm vgp vgn v1p v1n foldp foldn cmc_sense vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ1_network
xint2 v1p v1n vcm vcm vcm vcm vss vss vss vcm
+ p1 p1b p1 p1b p2 p2b p2 p2b vss vdd vdd vss integ2_network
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
* copies of C1 to C4 and of one unit of CA on their own, so their values follow the corner
vc1 c1_top 0 dc 0 ac 0
xc1 c1_top 0 cap_cmim w={c1_um*1u} l={c1_um*1u}
vc2 c2_top 0 dc 0 ac 0
xc2 c2_top 0 cap_cmim w={c2_um*1u} l={c2_um*1u}
vc3 c3_top 0 dc 0 ac 0
xc3 c3_top 0 cap_cmim w={c3_um*1u} l={c3_um*1u}
vc4 c4_top 0 dc 0 ac 0
xc4 c4_top 0 cap_cmim w={c4_um*1u} l={c4_um*1u}
vcu cu_top 0 dc 0 ac 0
xcu cu_top 0 cap_cmim w={unit_um*1u} l={unit_um*1u}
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
* CA is 16 units, as in the integrators
let c1 = 0
let c2 = 0
let c3 = 0
let c4 = 0
let ca = 0
alter vcmc_ota1_p1 dc = xe_ota1_p1
alter vc1 acmag = 1
alter vc2 acmag = 1
alter vc3 acmag = 1
alter vc4 acmag = 1
alter vcu acmag = 1
ac lin 1 1k 1k
let c1 = abs(imag(i(vc1))) / (2 * pi * 1k)
let c2 = abs(imag(i(vc2))) / (2 * pi * 1k)
let c3 = abs(imag(i(vc3))) / (2 * pi * 1k)
let c4 = abs(imag(i(vc4))) / (2 * pi * 1k)
let ca = 16 * abs(imag(i(vcu))) / (2 * pi * 1k)
destroy all
alter vc1 acmag = 0
alter vc2 acmag = 0
alter vc3 acmag = 0
alter vc4 acmag = 0
alter vcu acmag = 0
echo C1 $&c1 F, C2 $&c2 F, C3 $&c3 F, C4 $&c4 F, CA $&ca F, $&kelvin K

* OTA NOISE
* inoise_total is the OTA's input noise from 10 Hz to 10 kHz. It reaches the filter input scaled by
* (C1 + C2) / C1, as OTA1's offset does, because C1 and C2 both sample the virtual ground. The
* OTA's wideband noise that C1 and C2 alias into the band is left out.
let vn_ota_uvrms = 0
noise v(outp_ota1_p1, outn_ota1_p1) vnin dec 20 10 10k
setplot noise2
let vn_ota_uvrms = 1e6 * inoise_total * (c1 + c2) / c1
destroy all

* SAMPLED OTA NOISE
* C1 and C2 leave the virtual ground at the end of p1 holding its noise over the loop's whole
* bandwidth, which folds evenly into 0 to fs/2. It reaches the input scaled by (C1 + C2) / C1.
let vg_uvrms = 0
noise v(vgp_ota1_p1, vgn_ota1_p1) vnin dec 20 10 1g
setplot noise2
let vg_uvrms = 1e6 * onoise_total
destroy all

* KT/C NOISE
* Each of C1 and C2 samples kT/C in both phases, so it carries 2kT/C a side and 4kT/C differentially,
* referred to the input by C/C1. The total, 4kT (C1 + C2) / C1^2, spreads evenly over 0 to fs/2,
* so the 10 kHz band keeps 2 fB / fs of it.
* C3 and C4 put their charge on OTA2's virtual ground, which the first integrator's gain stands
* in front of. Referred to the input that charge is (C3 + C4) / C3^2 times |1 - 1/z|^2 / k1^2, with
* k1 = C1 / CA. Over the band |1 - 1/z|^2 = 4 sin^2(pi f / fs) averages 2 - fs / (pi fB) sin(2 pi fB / fs).
let fs = 1e6
let fb = 10e3
let kt = 1.380649e-23 * kelvin
let band = 2 * fb / fs
let k1 = c1 / ca
let shaping = (2 - fs / (pi * fb) * sin(2 * pi * fb / fs)) / k1^2
let vn_ktc_uvrms = 1e6 * sqrt(4 * kt * (c1 + c2) / c1^2 * band)
let vn_ktc34_uvrms = 1e6 * sqrt(4 * kt * (c3 + c4) / c3^2 * shaping * band)
let vn_sampled_uvrms = vg_uvrms * (c1 + c2) / c1 * sqrt(band)
let vn_uvrms = sqrt(vn_ota_uvrms^2 + vn_ktc_uvrms^2 + vn_ktc34_uvrms^2 + vn_sampled_uvrms^2)
let noise_is_estimate = 1
print noise_is_estimate vn_ota_uvrms vn_ktc_uvrms vn_ktc34_uvrms vg_uvrms vn_sampled_uvrms vn_uvrms
.endc
.end
