.subckt vasbq inp inn outp outn clk pd ibias trim_s trim5 trim4 trim3 trim2 trim1 trim0 vcm vdd vss

xclk clk pd p1 p1b p1e p1eb p2 p2b p2e p2eb vdd vss clkgen
xbias ibias pd vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd vss bias

xint1 inp inn outp outn v1p v1n foldp foldn vcm cmref vbp vbcp vbcn vbn
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vss vdd vdd vss integ1
xint2 v1p v1n outp outn vcm cmref2 vbp2 vbcp vbcn vbn2
+ p1 p1b p1e p1eb p2 p2b p2e p2eb vss vdd vdd vss integ2
xdac trim_s trim5 trim4 trim3 trim2 trim1 trim0 foldp foldn idac vbcp vdd vss trimdac
.ends vasbq
