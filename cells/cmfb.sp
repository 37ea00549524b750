* Switched-capacitor common-mode feedback
.subckt cmfb outp outn cmc vcm cmref p1 p1b p2 p2b vdd vss

* SENSE
* 0.5 pF a side against about 0.27 pF of load gates on cmc
xcsp outp cmc cap_cmim w=18.2u l=18.2u
xcsn outn cmc cap_cmim w=18.2u l=18.2u

* REFRESH
* 0.2 pF a side, charged to vcm - cmref in p1 and laid across the sense capacitors in p2
xcrp rtp rbp cap_cmim w=11.4u l=11.4u
xcrn rtn rbn cap_cmim w=11.4u l=11.4u
xs1p rtp vcm p1 p1b vdd vss tgate
xs2p rbp cmref p1 p1b vdd vss tgate
xs3p rtp outp p2 p2b vdd vss tgate
xs4p rbp cmc p2 p2b vdd vss tgate
xs1n rtn vcm p1 p1b vdd vss tgate
xs2n rbn cmref p1 p1b vdd vss tgate
xs3n rtn outn p2 p2b vdd vss tgate
xs4n rbn cmc p2 p2b vdd vss tgate

* WIRING
xwcmc cmc vss cparasitic c=10f
.ends cmfb
