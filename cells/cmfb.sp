.subckt cmfb outp outn cmc vcm cmref p1 p1b p2 p2b vdd vss

* SENSE
* 0.5 pF a side against about 0.27 pF of load gates on cmc
xcsp outp cmc cap_cmim w=18.2u l=18.2u
xcsn outn cmc cap_cmim w=18.2u l=18.2u

* REFRESH
* 0.2 pF a side, charged to vcm - cmref in p1 and laid across the sense capacitors in p2
xcrp rtp rbp cap_cmim w=11.4u l=11.4u
xcrn rtn rbn cap_cmim w=11.4u l=11.4u

* SWITCHES AT VCM AND THE OUTPUTS
* small transmission gates, because a 0.2 pF capacitor needs only kilohms and charge injection sets
* the common-mode error
xn1p rtp p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp1p rtp p1b vcm vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xn3p rtp p2 outp vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp3p rtp p2b outp vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xn1n rtn p1 vcm vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp1n rtn p1b vcm vdd sg13_hv_pmos w=1.2u l=0.4u ng=1
xn3n rtn p2 outn vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp3n rtn p2b outn vdd sg13_hv_pmos w=1.2u l=0.4u ng=1

* SWITCHES AT CMREF AND CMC
* PMOS alone, since both nodes sit within 0.9 V of vdd where an NMOS barely conducts
xp2p rbp p1b cmref vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xp4p rbp p2b cmc vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xp2n rbn p1b cmref vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
xp4n rbn p2b cmc vdd sg13_hv_pmos w=0.6u l=0.4u ng=1
.ends cmfb
