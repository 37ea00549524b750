.subckt bias ibias pd vbn vbcn vbp vbcp cmref vbn2 vbp2 cmref2 idac vcm vdd vss
rib ibias vss 100k
vcasc vdd vbcp 1.03
isink idac vss 2u
.ends bias
